# noise_check: coinciding breakpoints stop the transient

## Failure

The first seeded-noise transients (noise_check deck, tt, 0.3 GHz LO, 1 ns record, cases vcm and tone) stopped at 250 ps with 'Timestep too small; time = 2.5e-10, timestep = 1.25e-23'. The tone case failed the same way with every noise source at zero, and a copy of the deck without the trrandom sources ran on.

## Cause

trrandom sets a breakpoint at every sample, here every 50 ps. The clock's edges fall on a 41.7 ps grid at 2.4 GHz, so a sample step and a clock edge meet every 250 ps. The two breakpoints differ only by rounding, and the step between them is far below the minimum time step.

## Fix

The noise samples start 13 ps late (tdelay in the deck), which keeps every sample step at least 3.7 ps from a clock edge. The vcm case uses 1 ns samples with the same delay.
