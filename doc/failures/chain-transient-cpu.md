# chain: transient CPU time

## Failure

The first whole-chain transients ran far beyond the plan's 8 CPU minutes. In scratch copies of the gain deck cut to 20 ns at 0.3 GHz LO and tt, run by hand on one core, gear at reltol 1e-4 took 101 to 115 s, so the 363 ns harmonic-rejection run would have needed about 35 minutes.

## Cause

Every clock edge of phase_gen, about 450 PSP devices in all, and the TSPC internal nodes hold the time step near 4 ps, and each step costs three to four Newton iterations of the whole netlist. The same 20 ns took 53 s with gear at reltol 1e-3 and 36 s with the trapezoidal method at reltol 1e-3.

## Fix

The whole-chain transient decks set the trapezoidal method at reltol 1e-3, and the first 50 ns of settling in the hr run was cut to 30 ns. In the sign-off run recorded in the README the hr run at tt still took 16.3 minutes of one core, so the 8-minute budget is not met for that run, and the gain run at 0.3 GHz LO took 5.6 minutes.
