# phase_gen: non-overlap gap too wide

## 1 Failure

The first driver had a first stage with a strong PMOS and a weak NMOS, to delay the lo rise. The gap between adjacent phases came out at 75 ps at tt against a limit of 25 ps.

## 2 Cause

The TSPC output already makes a gap, because qn falls one stage after clk and rises two stages after it. That alone was 65 ps with the first flip-flop sizes, and the driver skew added to it.

## 3 Fix

The precharged stage and the qn pull-up were made faster (xn2 and xn3 8u, xp4 16u), which brought the gap at qn to about 32 ps at tt. The driver first stage is now close to balanced (20u PMOS, 12u NMOS) and takes the gap at the line down to about 15 ps at tt and 6 ps at ff_hot.
