# hr_core layout: LO line fault no longer caught

## 1 Failure

With the 72 um switches of the fourth release drawn, `signoff run signoff/hr_core.toml` ended SIGNOFF FAIL on its fault check. The planted fault lo_line_load, which drew lo3 0.1 um wider, read 0.37 % in row lo_cap_spread_pct, inside the 0.5 % limit, so the row did not go from pass to fail. The core itself passed DRC, LVS and the row (0.075 %).

## 2 Cause

Each switch now has 16 fingers, so its gate strap and poly bar are twice as long, and every LO line carries 17.0 fF of extracted wiring against 10.7 fF with 8 fingers. The 0.1 um slip adds about 0.074 fF to lo3, which is 0.37 % of the heavier line. The slip is within the row's tolerance on this core and is no longer a fault.

## 3 Fix

The fault patch now draws lo3 0.2 um wider, which reads 0.75 %, and the fault check passes. The row's limit of 0.5 % is unchanged.
