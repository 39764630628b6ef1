# lna: reference current cut by a wider reference diode

## Failure

Widening the reference diode of the beta multiplier from 3.75 um to 5 um, to match the 5 um fingers of the gain PMOS, dropped the power at tt to 10.3 mW. At tt A_v fell to 12.13 and 12.40 dB and the noise figure rose to 1.33 dB. At ss_cold A_v was 11.42 and 11.81 dB, the noise figure 1.435 dB and S11 -9.4 dB.

## Cause

A beta multiplier's current scales as 1/(beta R_S^2), so the wider diode lowered the reference current, and the copy ratio to the stage fell by the same width ratio.

## Fix

The reference diode stays at 3.75 um, and the gain PMOS uses 3.75 um fingers (160 of them), so that the PMOS diode and the gain PMOS still share finger width and length.
