# bias: operating point with two beta multipliers

## 1 Failure

With the slice NMOS bias taken from a beta multiplier in bias and the LNA's own beta multiplier, the startup bench's operating point at ss_cold (full supply, settle low, lo_rst high, extracted core) fell back to a transient operating point after gmin and source stepping failed, which the bench reports as an error. With either multiplier alone, the same deck converged directly.

## 2 Cause

Each multiplier has two solutions, the running one and zero current, and the first one carried a start-up inverter (xnst1, xpst1, xnst2) that pulls the PMOS diode down while vbn sits under threshold. Two such loops in one Newton solve left gmin stepping without a path, although each converged alone. The start-up ran from ngspice's initial guess of zero on every node, where both loops and the start-up inverter switch at once.

## 3 Fix

The start-up inverter was replaced by a fixed 1.2 uA from ibias (xnkick, 1/16 of the ibias diode) through the PMOS diode of the slice multiplier, so that zero current is no solution and the loop has one operating point. It raises the reference current by about 1 %. The startup bench's operating point then converged directly at ss_cold, and the held operating points of the gain, match, supply and loop decks at the three corners converged without stepping.
