# iip3: attempt 3, LNA and TIA for the upper product

## 1 Change

On attempt 1 (slices, switches and slice bias kept), two blocks were redesigned for the upper product (24 MHz) at ss_cold:

- LNA: an NMOS-heavy inverter (NMOS 1200 um, PMOS 600 um) on a beta-multiplier bias of its own with an rppd resistor, so its gain follows gm x R_L over the corners, with R_F 410 ohm, R_L 35 ohm and a 440 pF load return (LNA block bench: own intercept +2.4 dBm at ss_cold and tt, +0.5 dBm at ff_hot; failure note on the LNA intercept at ff_hot);
- TIA: a wider output NMOS (150 um) and a smaller Miller capacitor, for loop gain at 24 MHz, and a CMFB tail of 16 uA (TIA block bench: own intercept referred to the RF pin +5.1 dBm at ss_cold, +9.2 at tt, +7.0 at ff_hot, with the 0.4 pF Miller capacitor that the whole-chain phase margin needs);
- both beta multipliers at K = 16, which moves their gm x R less over the corners than K = 4, and the slice current 10 % lower, for a conversion gain of 22 to 25 dB at ss_cold and tt.

## 2 Figures

Model bench two-tone chain deck by hand, schematic core, intercept from the lower / upper product in dBm.

| Run | Corner | Gain (dB) | Outputs | Capacitor nodes | LNA output |
|---|---|---|---|---|---|
| attempt 1 | tt | 23.88 | -4.75 / -7.02 | -4.24 / -6.45 | +4.59 / +1.11 |
| attempt 1 | ss_cold | 23.55 | -9.20 / -10.10 | -6.82 / -8.89 | +0.34 / +0.90 |
| new LNA, K = 4, old TIA | ss_cold | 24.08 | -7.59 / -10.13 | -5.99 / -8.55 | +4.41 / -0.65 |
| new LNA and TIA (0.25 pF), K = 4 | tt | 25.83 | -0.88 / -5.63 | -2.61 / -4.98 | +7.28 / +0.14 |
| new LNA and TIA (0.25 pF), K = 4 | ss_cold | 24.18 | -6.48 / -9.55 | -5.66 / -8.55 | +5.07 / -1.24 |
| new LNA and TIA (0.25 pF), K = 4 | ff_hot | 26.80 | -6.25 / -6.89 | -6.05 / -7.12 | +1.98 / -0.47 |
| attempt 3, K = 16 | tt | 25.19 | +9.39 / -5.21 | -0.23 / -4.11 | +7.65 / +0.09 |
| attempt 3, K = 16 | ss_cold | 23.75 | -5.60 / -9.31 | -3.43 / -8.18 | +6.57 / -1.24 |
| attempt 3, K = 16 | ff_hot | 26.03 | -4.63 / -5.94 | -4.35 / -6.10 | +2.36 / -0.44 |

## 3 Cause

The LNA and TIA each took about 0.5 dB off the upper product at ss_cold. The capacitor nodes still set it there (-8.2 dBm), and the TIAs take about 1.1 dB more between the nodes and the outputs. The lower LNA load that attempt 1 used (31 ohm) cannot stay with this LNA, because S11 at ss_cold then reads -9.7 dB at 312 MHz, so the gain stands higher than attempt 1's at tt and ff_hot: the LNA rises 0.8 dB and the slices 1.2 dB from ss_cold to ff_hot, and ff_hot reads 26.0 dB against the plan's 25 dB.

## 4 Fix

Kept. The upper product at ss_cold meets the row in the model bench's window (-9.76 dBm in the clean-clone run of commit 2ec3271) but not in a window 1.5 or 3 LO periods later on a record 10 ns longer (-10.13 and -10.09 dBm, the chain deck of that run folder by hand), and from 120 ns on a 287 ns record it reads -10.67 dBm (the model bench's chain deck on commit 4470f42 by hand), so the chain fails the row at ss_cold once settled. The 0.25 pF Miller capacitor of the TIA block gave 41 deg of phase margin in the whole chain at ss_cold, so 0.4 pF stands, with 52 deg.
