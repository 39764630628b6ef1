# iip3: attempt 1, slices in moderate inversion on a constant-gm bias

## 1 Change

The front end of commit 287f164 was changed in its operating point, with the LNA and the TIAs of that commit:

- slice NMOS four times wider (64 um, ng 16) at half the current or less, so the slices run in moderate inversion;
- switches 72 um wide (ng 16), for 38 ohm of R_on at ss_cold against 68 ohm;
- the slice NMOS bias from a beta multiplier with an rppd resistor (K = 4), so the slice gm follows 1/R like the TIAs' R_F, instead of a fixed mirror of ibias;
- the LNA load lowered from 43 to 31 ohm, so the conversion gain is traded from the LNA to the slices.

## 2 Figures

Every figure below comes from the model bench's two-tone chain deck (two tones of -40 dBm at LO + 12 and LO + 18 MHz, 0.3 GHz LO, the chain setting) run by hand on the schematic core, and gives the intercept from the lower (6 MHz) and upper (24 MHz) product in dBm.

| Run | Corner | Gain (dB) | Outputs | Capacitor nodes | LNA output | Least slice drain (V) |
|---|---|---|---|---|---|---|
| commit 287f164 | tt | 25.60 | -10.96 / -12.82 | -11.76 / -12.20 | +0.76 / -0.68 | 0.238 |
| commit 287f164 | ss_cold | 26.79 | -19.37 / -19.27 | -19.36 / -19.38 | -7.80 / -7.99 | 0.176 |
| NMOS x4, switches 64 um, current unchanged | ss_cold | 29.03 | -17.93 / -15.81 | -17.58 / -16.35 | | 0.190 |
| same, half the current | ss_cold | 26.12 | -12.65 / -12.53 | -10.93 / -10.77 | | 0.224 |
| same, a third of the current | ss_cold | 24.25 | -11.29 / -13.77 | -7.68 / -12.83 | | 0.243 |
| constant gm, LNA load 28 ohm | ss_cold | 24.14 | -10.77 / -10.93 | -8.91 / -9.62 | -1.27 / +1.46 | |
| attempt 1 | tt | 23.88 | -4.75 / -7.02 | -4.24 / -6.45 | +4.59 / +1.11 | 0.283 |
| attempt 1 | ss_cold | 23.55 | -9.20 / -10.10 | -6.82 / -8.89 | +0.34 / +0.90 | 0.254 |
| attempt 1 | ff_hot | 23.48 | -2.84 / -5.31 | -5.00 / -4.79 | | 0.310 |

The gain bench on the same cells gave 23.55 dB and 4.82 dB of noise figure at ss_cold and 23.53 dB and 5.99 dB at ff_hot, with the slice NMOS 0.264 V above its saturation voltage at ss_cold.

## 3 Cause

The slice drains of commit 287f164 swung from 0.18 to 0.66 V at ss_cold at -40 dBm, because the drain follows the RF current through the switch and the node, against a saturation voltage of 0.20 V. Four times the width and a lower current put the saturation voltage at 0.12 V, and the drains stay above 0.25 V. A lower current alone loses linearity in the slices' own transconductance (the third of the current is worse than half on the upper product at equal gain), so the gain is moved from the LNA to the slices.

The upper product at ss_cold stays 0.1 dB short. Two runs by hand show where it is made:

- With the LNA replaced by an ideal amplifier of the same gain and 20 ohm of output resistance, the outputs read -7.95 / -10.18 dBm and the nodes -6.19 / -8.41 dBm, so the LNA's own products do not set the upper figure.
- With the node resistance lowered to 150 ohm as well, the nodes read -5.62 / -8.92 dBm and the outputs -8.33 / -10.79 dBm, so the node swing does not set it either.

The node common mode carries 3.4 mV at the tone spacing (6 MHz), from the slices' second-order current, which passes every switch alike. The TIAs lose about 1.2 dB between the nodes and the outputs on the upper product.

## 4 Fix

Kept as the operating point of the slices, switches and bias. The upper product is taken up in attempts 2 and 3 (the slice PMOS, then the LNA and the TIA).
