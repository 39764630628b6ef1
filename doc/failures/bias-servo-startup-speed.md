# bias: servo too slow for the start-up row

## 1 Failure

With a 10 uA fast tail the servo crossed over at 305 kHz with settle high, and the startup bench at tt gave 2.32 us for the servo node and 2.14 us for the slice common mode against 2 us (before commit e8a3103).

## 2 Cause

At the ramp end trim starts near 0 V and must reach about 0.45 V. The 10 uA tail slews the 28 pF node at 0.36 V/us, and the last percent then takes about 5 time constants of a 305 kHz loop.

## 3 Fix

The fast stage was raised to 20 uA on a 15 pF cap_cmim, so the loop crosses over near 1 MHz with settle high, with 83 to 86 degrees of margin and about 10 dB of gain margin against the resonance of the bypassed gate networks near 5 MHz. On commit 18b955b the startup bench gave 1.30 us at tt, 1.82 us at ss_cold and 1.34 us at ff_hot.
