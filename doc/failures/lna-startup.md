# lna: start-up limited by the board capacitor

With R_F alone, the 2.2 nF board capacitor charged through 420 ohm from an output near vdd, so the NMOS stayed nearly off for about 0.5 us after the ramp. The PMOS gate, released from its settle bypass while rf_in was still rising, then drifted with the 0.67 us time constant of its 42 kohm bias resistor, and the supply current entered its 1% band only 2.27 us after the ramp at ss_cold. A second settle switch (NMOS, 20 um by 0.5 um) now shorts R_F during the settle pulse, so the stage charges the board capacitor as a diode-connected inverter. Every LNA node and the LNA current settle within 1.33 us of the ramp end at ss_cold and within 0.85 us at tt. The switch is off when settle is low and leaves gain, S11 and noise unchanged.
