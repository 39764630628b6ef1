# phase_gen: double token after reset release

## 1 Failure

With the first version of the identical d gates, every LO line stayed high for two clocks at ss_cold with the 3 GHz clock (ring bench, lo_duty_pct 25.2, gap_ps -337). Two adjacent phases carried the token from the release of reset onwards.

## 2 Cause

While rstb is low, ff0 keeps the token through insert and ff1 to ff7 clear. At release, insert must fall and the d input of ff0 must rise within the same clock in which rstb enables ff1. rstb rose 145 ps after the clock edge through a 4u inverter driving seven c inputs, and insert and d0 took another 200 ps, so ff0 still took a token at the next edge while ff1 took the one of phase 0.

## 3 Fix

rstb is driven by a 16u/8u inverter, insert by a NAND2 of 4u devices, and the series PMOS pair of the d gate was widened. The ring now leaves reset one-hot at every corner and both clocks.
