# phase_gen: systematic skew at phases 0, 1 and 7

## 1 Failure

The rising-edge spacing of lo0 and lo1 differed from one clock period by up to 3 ps at tt, against a limit of 0.1 ps.

## 2 Cause

Three asymmetries were found. The restore logic was too slow, so ff0 began its clk low with x still high. A clocked dummy flip-flop on q7 took the token after phase 7 and loaded the two following clk edges. The d input of ff0 was driven by a different gate than the d inputs of the other flip-flops, and x couples into the precharged node through the d source impedance.

## 3 Fix

The dummy flip-flop now has its clk tied high. d1 to d7 come from equal NAND2 gates, every qn drives one equal inverter into the restore logic, and the restore logic is a ratioed OR that raises d0 within two gate delays. The largest spacing error is now 0.15 ps at tt and 0.20 ps at ff_hot. It is still above the limit and open. The most likely cause is that d0 is still driven by a different gate than d1 to d7.
