# phase_gen: non-overlap gap between adjacent phases

## 1 Failure

The first driver had a first stage with a strong PMOS and a weak NMOS, to delay the lo rise, and the gap between adjacent phases came out at 75 ps at tt. With the driver trimmed, the first cut still let lo0 fall about 20 ps late at ss_cold and 3 GHz, so lo0 overlapped lo1 by 4.66 ps (ring bench, ss_cold, 3 GHz clock). Once every phase was driven alike, the gap at ss_cold and 2.4 GHz became the largest and the gap at ff_hot the smallest, and no driver trim puts both inside the 5 to 25 ps row.

## 2 Cause

The TSPC output makes the gap, because qn falls one stage after clk and rises two stages after it. The driver then takes off a part that hardly changes with the corner. The rising path runs through two PMOS stages (qn by xp4, lo by the driver output PMOS), which slow down most at ss_cold, so the gap grows about five times from ff_hot to ss_cold at 2.4 GHz, as wide as the ratio of the two limits. At 3 GHz and ss_cold the short clock low phase leaves y about 0.1 V below vdd at the edge, which slows the qn fall and gives a smaller gap than at 2.4 GHz.

The late fall of lo0 in the first cut came from its d input, which rose about four gate delays after the clock edge where the other d inputs rose after two, so x0 had not fallen at the next edge.

## 3 Fix

Every d input now comes from the same gate (see the note on systematic skew), which removed the overlap. The flip-flop and driver keep the sizes of the first cut (xp4 16u, driver first stage 20u and 12u). The ring bench gives the following least gaps.

| Corner | 2.4 GHz clock | 3.0 GHz clock |
|---|---|---|
| tt | 16.75 ps | 15.05 ps |
| ss_cold | 27.82 ps | 12.89 ps |
| ff_hot | 6.72 ps | 6.21 ps |

ss_cold at 2.4 GHz is still 2.8 ps over the row and open. Trims that were run did not close it. A 17u xp4 gave 25.59 ps at ss_cold and 2.4 GHz and 5.16 ps at ff_hot and 3 GHz. A 22.5u driver PMOS gave 32.17 and 8.30 ps. A rppd in series with the driver's first-stage NMOS, meant as a delay that does not scale with the corner, slowed the slope of mid instead, and in a shortened copy of the ring deck it added 1.85 times as much gap at ss_cold as at ff_hot. Closing the row needs a gap source whose delay tracks the corner less than the PMOS stages do.

## 4 Later

The fourth release's switches load each LO line 1.8 times as much. With the driver's last stage scaled to that load and xn4 at 10 um (note on the driver for the 72 um switches), the ring bench gives 26.88 ps at ss_cold and 2.4 GHz and 5.89 ps at ff_hot and 3 GHz, so the row stays open, 1.88 ps over. A qn stage of 26 um with 10 um NMOS gave 22.63 and 6.38 ps, inside both limits, but the ring then lost its token order at ss_cold and 3 GHz, because y missed its precharge.
