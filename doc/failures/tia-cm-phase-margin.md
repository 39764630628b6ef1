# tia: common-mode phase margin at ss_cold

With only a capacitor on the CMFB output node the common-mode phase margin was 40 degrees at ss_cold and 48 degrees at tt. The mid node that senses the first-stage common mode carries about 10 pF of load gate capacitance, so above a few hundred kHz the first-stage common mode no longer follows and the output common-mode impedance falls with added phase lag near the 5 MHz crossover. A 4.2 kohm resistor in series with the 5.4 pF compensation capacitor places a zero near 7 MHz. The margin is now 73 degrees at ss_cold, 75 degrees at tt and 76 degrees at ff_hot.
