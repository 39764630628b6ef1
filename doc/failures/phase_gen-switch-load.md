# phase_gen: driver for the 72 um switches

## 1 Failure

The fourth release widens every switch from 40 um in 8 fingers to 72 um in 16 fingers, so each LO line carries 1.8 times the gate load of the third release, besides its 60 fF of wiring. On this load the unchanged phase_gen gave a least gap of 4.37 ps at ff_hot and 3 GHz, under the 5 ps limit, and its edges slowed to 36.7 ps at ss_cold. Scaling the whole driver by 1.75 brought the edges back (28.9 ps at ss_cold) but closed the gap at ff_hot to 0.64 ps.

The attempts are listed in the following table. Unless the last column says otherwise, each figure comes from a shortened copy of the ring deck (44 clocks, a 2 ns stop, 12 clocks after it), which reproduced the full bench's gap at ss_cold and 2.4 GHz to 0.01 ps. Sizes are widths in um, and the gap is in ps.

| Driver first stage | Driver last stage | xp4 | xn4 | xn5 | xp3 | Gap ss_cold 2.4 GHz | Gap ff_hot 3 GHz | ss_cold 3 GHz |
|---|---|---|---|---|---|---|---|---|
| 20, 12 | 64, 32 | 16 | 8 | 8 | 4 | 26.43 | 4.37 | |
| 20, 12 | 112, 56 | 16 | 8 | 8 | 4 | 18.24 | 0.91 | |
| 35, 21 | 112, 56 | 16 | 8 | 8 | 4 | 22.43 | 0.64 | |
| 35, 21 | 112, 56 | 16 | 14 | 14 | 4 | 73.52 | 32.75 | |
| 35, 21 | 112, 56 | 24 | 10 | 10 | 4 | 27.00 | 7.41 | |
| 35, 21 | 112, 56 | 28 | 10 | 10 | 4 | 17.62 | 5.18 | |
| 35, 21 | 112, 56 | 26 | 10 | 10 | 4 | 22.63 (full bench) | 6.38 | not one-hot (full bench) |
| 35, 21 | 112, 56 | 26 | 10 | 10 | 6 | 37.70 | 8.28 | gap 24.67 |
| 35, 21 | 112, 56 | 28 | 10 | 10 | 5 | 30.60 | | overlap of 49 ps |
| 20, 12 | 112, 56 | 20 | 12 | 8 | 4 | 20.92 | | overlap of 41 ps |
| 20, 12 | 112, 56 | 16 | 12 | 8 | 4 | | 8.39 | gap 12.88 |
| 20, 16 | 112, 56 | 16 | 10 | 8 | 4 | 7.39 | overlap of 6.12 ps | |
| 20, 12 | 128, 56 | 16 | 10 | 8 | 4 | 21.10 | 1.98 | |

## 2 Cause

The driver's first stage and the flip-flop's output stage cannot grow with the last stage. A larger first stage loads qn, whose fall through xn4 and xn5 then comes late, so the gap at ff_hot closes. A wider qn stage loads y. At ss_cold and 3 GHz the clock's low phase is too short for xp3 to precharge the heavier y, the next qn fall starts from a partly discharged y, and a phase stays high for a second clock. A wider xp3 fixes the precharge but fights the y fall in every evaluation, which added 15 ps of gap at ss_cold and 2.4 GHz for 2 um.

From the final sizes below, the gap at ss_cold and 2.4 GHz must fall by 1.88 ps while the gap at ff_hot and 3 GHz may lose only 0.89 ps, so a trim must move the first at least 2.1 times as much as the second, and more to leave any margin. Only xp4 does so (about 4 to 1 between 24 and 28 um). The driver's first-stage NMOS and last-stage PMOS moved the two 1.6 and 1.5 to 1, xn4 about 1.7 to 1, and the driver's first-stage PMOS 2.1 to 1 in the third release (note on the phase_gen gap). With 26 um for xp4 and 10 um for xn4 and xn5, the gap lay within 5 to 25 ps at both ends (22.63 and 6.38 ps), which would have closed the open gap row, but the ring then failed at ss_cold and 3 GHz.

## 3 Fix

Only the driver's last stage follows the load (xp2 112 um, xn2 56 um, 1.75 times the third release), and its first stage keeps 20 and 12 um, so qn sees the load it had. xn4, the clocked half of the qn pull-down, grows from 8 to 10 um, which brings the gap at ff_hot back above 5 ps and loads the clock, not y. xp4, xn5 and xp3 keep their sizes. The ring bench (`signoff sim signoff/pocmix.toml ring --corner C`) gives the following figures on the new load, with those of the third release on its own load.

| Corner | Clock (GHz) | Gap (ps) | Edge (ps) | Skew (ps) | Clocks to one-hot | Power (mW) | Third release: gap, edge (ps) |
|---|---|---|---|---|---|---|---|
| tt | 2.4 | 15.10 | 29.30 | 0.0042 | 0 | 6.85 | 16.75, 24.39 |
| tt | 3.0 | 13.40 | 29.31 | 0.0033 | 1 | 8.46 | 15.05, 24.50 |
| ss_cold | 2.4 | 26.88 | 36.57 | 0.0042 | 1 | 5.93 | 27.82, 30.54 |
| ss_cold | 3.0 | 10.95 | 36.44 | 0.0042 | 2 | 7.21 | 12.89, 30.46 |
| ff_hot | 2.4 | 6.39 | 24.91 | 0.0017 | 0 | 8.08 | 6.72, 21.09 |
| ff_hot | 3.0 | 5.89 | 24.95 | 0.0258 | 0 | 9.99 | 6.21, 21.16 |

Every row holds but the gap's upper limit at ss_cold and 2.4 GHz, which improves by 0.94 ps and stays open. The margin at ff_hot and 3 GHz falls from 1.21 to 0.89 ps, and the slowest edge rises from 30.5 to 36.6 ps, because the first stage now drives the last with a fanout of about 5.
