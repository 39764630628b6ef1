# noise_check: noise samples stop the transient

## Failure

The first seeded-noise transients (noise_check deck, tt, 0.3 GHz LO, 1 ns records) stopped within 250 ps with 'Timestep too small ... timestep = 1.25e-23'. With samples of 50 ps starting at zero, the vcm case and the tone case, in which every noise source was zero, stopped at 250 ps. With the samples started 13 ps late, the source case ran through, but the slice_a and slice_b cases stopped at 213 ps, and again at 187.5 ps with the samples moved midway between clock edges.

## Cause

trrandom sets a breakpoint at every sample. The clock's edges fall on a 41.7 ps grid at 2.4 GHz, so with 50 ps samples from zero a sample step and a clock edge meet every 250 ps, and two breakpoints that differ only by rounding leave a step far below the minimum. The slice cases failed for another reason: a trrandom current source stops the transient at its third sample wherever that falls, while a trrandom voltage source of the same deck runs on.

## Fix

Samples last a whole number of the clock's edge grid (83 ps, and 1 ns for vcm) and start a quarter of a grid step late, so every sample step falls midway between clock breakpoints. The slice currents are driven by trrandom voltage sources through a 1 S transconductance.
