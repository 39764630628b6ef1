# phase_gen: reset synchroniser glitch

## 1 Failure

With both synchroniser stages taking the true output of the stage before, the ring reset line showed a 0.24 V pulse at every rising clk outside reset.

## 2 Cause

The qn node of a TSPC flip-flop that holds a high level is pulled low for a moment at each rising clk, until the precharged node falls. That dip passed through the reset buffer.

## 3 Fix

The second stage takes the inverted output of the first, so its own qn holds a low level outside reset and never dips. The reset buffer inverts once more to give rstb.
