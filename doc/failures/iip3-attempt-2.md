# iip3: attempt 2, slice PMOS in moderate inversion

## 1 Change

On attempt 1, the slice PMOS was made three times wider (144 um, ng 24) at the same current, with the vbp diode scaled alike, so that its second-order transconductance comes closer to that of the NMOS in moderate inversion and the slices make less current at the tone spacing. The LNA load went from 31 to 36 ohm to hold the conversion gain.

## 2 Figures

Model bench two-tone chain deck by hand, schematic core, intercept from the lower / upper product in dBm.

| Run | Corner | Gain (dB) | Outputs | Capacitor nodes | LNA output | Node common mode at 6 MHz (mV) |
|---|---|---|---|---|---|---|
| attempt 1 | ss_cold | 23.55 | -9.20 / -10.10 | -6.82 / -8.89 | +0.34 / +0.90 | 3.36 |
| attempt 2 | tt | 23.98 | -4.50 / -7.07 | +3.46 / -3.45 | +0.94 / -0.90 | 0.93 |
| attempt 2 | ss_cold | 23.68 | +0.45 / -12.34 | -7.24 / -11.18 | -3.90 / -5.07 | 1.14 |

## 3 Cause

The common mode at the spacing fell by a factor of three, and the lower product rose by 9.7 dB at ss_cold, but the upper product fell by 2.2 dB. The wider PMOS triples its gate capacitance on the LNA output, and the products at the LNA output fell by 4 to 6 dB, which the lower product does not show because there the two paths cancel. The common mode at the spacing is therefore not the mechanism of the upper product.

## 4 Fix

Not kept. The slice PMOS stays at 48 um, as in attempt 1.
