# lna: two-tone products below the numerical floor

## Failure

The first two-tone run of the LNA block testbench, on today's LNA at tt, read the products from interpolated points of a variable-step transient in a window opening 41.7 ns in. It gave an intercept of 0.27 dBm that moved by 6.9 dB when the window moved by 1 ns, and product slopes of -0.45 and 0.90 dB per dB. Tighter tolerances (reltol 1e-6, vntol 0.1 nV) still left a 3.2 dB move and slopes of 0.30 and 1.52. A straight line fitted and removed from the window, with the window at 0.25 us, then gave 0.34 dB of move at ss_cold on the constant-gm stage, and 4.9 dB with the window at 0.5 us.

## Cause

The products lie about 85 dB under the tones, near 1 uV at rf_out. Three errors were each of that size. Interpolating between unaligned time points spread a floor of about 0.8 uV over every bin. A window length rounded to six digits leaked the 0.5 V output level into the bins. The 6 MHz second-order product (0.1 mV) changed the fitted line with the window's phase, and removing that line put a sawtooth into the product bins. Separately, the tones' own DC shift settles through the PMOS gate bias (0.6 us), and a gain change of 1e-4 across the window leaks as much into the bins next to the tones as the products themselves.

## Fix

The transient now steps at exactly 1/4000 of the 6 MHz period (41.6666666666667 ps, trtol 1000), the DFT runs on the simulator's own points with only the window mean removed, and the testbench prints the largest step error and point count as lna_tone_step_error. The window opens 1.5 us in. On today's LNA the intercept then moves by less than 0.002 dB with the window at every corner and the slopes lie between 2.98 and 3.02.
