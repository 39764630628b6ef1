# chain: in-band IIP3 short of -10 dBm

## 1 Failure

The iip3 bench at tt and 0.3 GHz LO, with two tones of -40 dBm at LO + 12 and LO + 18 MHz, gave -11.2 dBm on the lower product (6 MHz) and -12.9 dBm on the upper one (24 MHz) on the first cut, against the own row of at least -10 dBm and the plan's -8 dBm. Read inside the chain, the LNA output holds about 0 dBm, so the slices, switches, nodes and TIAs set the figure.

## 2 Cause

Each attempt below changed one part of the chain and ran the iip3 deck by hand at tt, 0.3 GHz LO and -40 dBm, with the first cut's phase_gen. The table gives the intercept from the lower and the upper product.

| Run | Change against the first cut | Lower, dBm | Upper, dBm |
|---|---|---|---|
| 0 | none | -11.23 | -12.93 |
| 1 | node resistance halved (rnet widths doubled) | -8.82 | -12.12 |
| 2 | LNA gain halved (R_L 19 ohm, R_F 220 ohm), slice current doubled, with 1 and the TIA input stage doubled | -9.53 | -12.04 |
| 3 | 1 with the TIA input stage doubled and the switches 1.5 times wider | -1.83 | -12.32 |
| 4 | LNA gain halved alone, so the conversion gain falls by 5.7 dB | -4.22 | -8.05 |
| 5 | gate coupling 2.5 pF behind 2.2 kohm, a high-pass near 29 MHz | -12.00 | -9.97 |
| 6 | 5 with the switches 1.5 times wider | -10.79 | -7.66 |
| 7 | 6 with the LNA load capacitor tripled | -10.51 | -8.10 |
| 8 | 6 with the LNA gain 3 dB lower (R_L 29 ohm, R_F 315 ohm) and the slice current 1.5 times higher, the plan's trade | -11.23 | -8.60 |
| 9 | 3 with the gate high-pass of 5 | -10.41 | -9.09 |
| 10 | node resistance down by 1.5, TIA input stage doubled, switches 1.5 times wider, gate high-pass of 5 | -10.43 | -8.71 |
| 11 | TIA input stage doubled, gate coupling 4 pF behind 1.4 kohm, 10 pF across the TIA inputs | -11.21 | -13.16 |
| 12 | 11 with 20 pF across the TIA inputs | -21.77 | -22.41 |
| 13 | node resistance down by 1.5, TIA input stage doubled, gate coupling 4 pF behind 1.4 kohm | -11.11 | -9.74 |
| 14 | 13 with node capacitors of 15 pF | -10.47 | -9.89 |
| 15 | 13 with the switches 1.5 times wider | -10.20 | -8.14 |
| 16 | gate coupling 4 pF behind 1.4 kohm alone, through `signoff sim` with the new phase_gen; gain 24.3 dB against 25.9 dB | -11.70 | -9.95 |

Three mechanisms show in these runs, and the two products weigh them differently:

- The slice output follows the node voltage through its switch. A DC sweep of one slice unit at tt gives an input IIP3 of 4 V with its output held and 0.77 V behind 195 ohm, so the slice's output conductance, not its transconductance, sets its linearity. For that reason the plan's trade of LNA gain for slice current (run 8) leaves the swing at the slice outputs where it was, and both products slightly worse. Only less LNA gain at the cost of conversion gain (run 4), or a lower node or switch resistance (runs 1, 3, 15), lowers that swing.
- The tones' second-order product at their spacing reaches the slice gates through the 10 pF coupling and mixes with the tones again. A gate high-pass near 28 MHz lifts the upper product by about 3 dB (runs 5, 9 and 13). A larger LNA load capacitor does not help (run 7).
- The nodes carry the sum-frequency product at 2 LO + 12 MHz, only 13 dB under the wanted tone in the I sum of the nodes (run 9), and the rnet passes it to the TIA inputs, whose loop has no gain there. In run 9 the nodes themselves hold -8.8 and -5.6 dBm, while the outputs read -10.4 and -9.1 dBm. A capacitor across the TIA inputs (runs 11 and 12) makes the TIA peak at 18 MHz and is worse.

The lower figure of run 3 is a cancellation between the first two mechanisms, which the gate high-pass undoes (run 9), so it is not a design point.

## 3 Fix

None of the attempts reaches -10 dBm on both products, so the row iip3_transistor_dbm stays open, and these runs are its record. The design keeps the first cut's front end. The gate high-pass of run 16 lifts the upper product but costs 1.6 dB of gain, because the fourteen 1.4 kohm bias resistors together load the LNA output with about 100 ohm, and that gain loss raises the noise behind the switches by about 40 %, which ff_hot cannot afford. The doubled TIA of runs 2, 3 and 9 to 15 rings at start-up (failure note on the doubled TIA stage). The runs point to three next steps: wider switches with a stronger phase_gen (run 15, 0.9 dB), a TIA that holds its virtual ground at 2 LO, and a gate high-pass whose resistors do not load the LNA, for example one resistor per slice group to a buffered bias.
