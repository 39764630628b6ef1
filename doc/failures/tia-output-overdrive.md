# tia: output stage at higher overdrive

Halving the output NMOS devices and the first-stage loads raised the overdrive of the output devices, whose gate sits at the load gate voltage. The two-tone run of tia_block gave +2.72 dBm at ss_cold against +0.49 dBm for the first cut, but the open-loop gain fell to 49.9 dB there. With 80 um output devices and a 0.6 pF Miller capacitor the figure reached +5.02 dBm at ss_cold, but fell to -0.30 dBm at ff_hot, where the output current rose to 1.58 mA and the gain to 48.7 dB. A 1 um long output device (300 um wide) gave +3.06 dBm at ss_cold and +1.60 dBm at ff_hot at 1.5 to 1.9 mA.

The higher overdrive lowers the output transconductance at a given current, and with it the output stage gain against the 500 ohm feedback load, so the loop gain at 24 MHz falls. The long device puts five times the gate area on xa and does the same. These figures come from the first version of the run, whose window closed 0.33 ps late and leaked the tones into the product bins by about 0.1 uV. The output devices stay at 0.5 um and the overdrive of the first cut.
