# tia: intercept floor at ff_hot from the common-mode loops

## 1 Failure

With 1.25 times wider output devices, smaller Miller capacitors lifted the two-tone figure of tia_block at ss_cold from +2.87 dBm (0.6 pF) to +6.10 dBm (0.2 pF), with 51 degrees of margin, but ff_hot stayed at +4.73 to +5.04 dBm on the upper product (1.57 uV at 24 MHz) from 0.4 pF down to 0.15 pF. C_F of 2.4 or 4 pF, output PMOS devices from 150 to 450 um, an ideal R_F, an ideal summing network or ideal node capacitors moved it by less than 0.5 dB. A 25 ps step or reltol 1e-5 in the two-tone run changed it by less than 0.01 dB. These figures come from the first version of the run, whose window closed 0.33 ps late and leaked the tones into the product bins by about 0.1 uV.

## 2 Cause

The output stage squares the differential swing into common mode, about 0.56 mV at the 6 MHz tone spacing on the outputs at ff_hot, and the first stage carries it on xa and xb. Both common-mode loops have little gain at 6 MHz and none at 24 to 36 MHz, and the common mode mixes with the tones back into the differential products. The first-stage sense capacitors moved the figures in opposite directions: 0.5 pF in place of 1 pF gave +6.82 dBm at ff_hot but +1.83 dBm at ss_cold, and 0.25 pF gave -3.39 dBm at ss_cold. A CMFB pair of 5 um in place of 20 um, tried for the headroom of xmp_cm_ref, lowered the gm of the pair and dropped ss_cold from +6.39 to +3.28 dBm.

## 3 Fix

The upper load devices are 0.7 um long (269 um wide), which lowers the gate capacitance on mid and lifts ss_cold. The CMFB tail carries 16 uA in place of 8 uA, which nearly doubles the gm of its pair and raises the margin of xmp_cm_ref at ff_hot from 19 mV to 0.14 V. With these, the sense capacitors of 0.5 pF, 400 kohm sense resistors for the open-loop gain at ff_hot, and 0.25 pF Miller capacitors for 51 degrees at ss_cold, the figure is +6.42 dBm at ss_cold, +10.32 dBm at tt and +6.79 dBm at ff_hot with the window corrected.
