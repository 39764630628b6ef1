# phase_gen: random edge skew above its budget

## 1 Failure

The plan gives the random skew of each LO edge at the switch gates a budget of 0.15 ps sigma, which the two-stage median HR3 of about 67 dB needs. The model bench derives that skew from the kit's threshold mismatch and the simulated sensitivity of each edge to the devices that make it. At tt and 0.3 GHz LO it gave 0.34 ps for the rise and 0.45 ps for the fall, 0.56 and 0.67 ps at ss_cold and 0.22 and 0.32 ps at ff_hot (model bench in `make signoff` on commit 89d5b19).

## 2 Cause

The sensitivity run offsets the gate of one device of each of phases 0 to 5 by 50 mV and reads the moved edges against phases 6 and 7. The devices that move an edge most are the small ones at 0.13 um length, whose threshold sigma is 2 to 3 mV. The contributions at tt and 0.3 GHz LO are listed below.

| Device | Role | Rise (ps sigma) | Fall (ps sigma) |
|---|---|---|---|
| pg_dff xn4 | clocked qn pull-down, 8 um | 0.031 | 0.397 |
| pg_drv xn1 | first driver stage pull-down, 12 um | 0.294 | 0.011 |
| pg_dff xp4 | qn pull-up, 16 um | 0.164 | 0.003 |
| pg_drv xp1 | first driver stage pull-up, 20 um | 0.004 | 0.166 |
| pg_drv xn2 | last driver stage pull-down, 32 um | 0.009 | 0.113 |
| pg_drv xp2 | last driver stage pull-up, 64 um | 0.046 | 0.006 |

The devices inside the flip-flop ahead of qn (the precharged stage and the input latch) were not offset, so the figures are a lower bound on the random skew.

## 3 Fix

None yet. Longer or wider devices in the qn stage and the first driver stage lower the skew as the square root of their area, but they slow the edges and move the non-overlap gap, whose row is already missed at ss_cold (note on the phase_gen gap). The binding row hr_worst_db (45 dB) is met on all five seeds with the extracted core (57.7 dB worst), the stretch row (60 dB) is not, and the model's median HR3 of this design stays 29.6 to 34.0 dB above that of the single-stage mixer over the corners. The skew is listed as not covered in the design review.
