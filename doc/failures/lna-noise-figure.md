# lna: noise figure above 1 dB

The static noise figure is 1.22 to 1.38 dB at 100 MHz over the corners, against an aim of less than 1 dB. At tt the excess noise factor of 0.34 splits into 0.165 from R_F, 0.105 from the PMOS, 0.084 from the NMOS, 0.018 from R_L and under 0.005 from the bias path. In a matched shunt-feedback stage R_F is set near 50 ohm times (1 + A_v), so its share is about Rs/R_F and cannot fall much below 0.12 at A_v of 5 without giving up S11. R_F was raised from the matched 310 ohm to 420 ohm, which still leaves S11 below -11.7 dB in band. At 480 ohm the noise figure falls by only 0.07 dB and S11 reaches -10.5 dB at ss_cold, so that step was not taken. A noise figure below 1 dB needs a larger A_v or a noise-cancelling stage.
