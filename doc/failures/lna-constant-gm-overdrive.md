# lna: constant-gm stage short of overdrive and noise at ss_cold

## Failure

The first constant-gm cut kept the old N/P balance and widened both devices (NMOS 750 um, PMOS 1000 um, L=0.2 um) behind a beta multiplier. A hand run of the LNA block testbench gave, at tt, 14.25 mW, A_v of 13.60 and 13.91 dB, a noise figure of 1.21 dB, S11 of -11.2 dB and an intercept of +2.85 dBm. At ss_cold it gave A_v of 12.97 and 13.42 dB, a noise figure of 1.28 dB, S11 of -10.3 dB at 312 MHz and +3.5 dBm, but the overdrive was 0.104 V (NMOS) plus 0.184 V (PMOS), 0.288 V against 0.3 V. The same balance with the old widths (600 um and 800 um) gave 1.41 dB at ss_cold.

## Cause

A constant-gm bias lowers the stage current where mobility is high, to 7.6 mA at ss_cold against 11.6 mA at tt, so the overdrive is smallest exactly where the row is judged. With both devices sharing the transconductance, the current needed for the noise figure leaves both near moderate inversion, and widening them to gain noise margin cost overdrive and S11 together.

## Fix

The NMOS now carries most of the transconductance in moderate inversion (1200 um) and the PMOS is narrow (600 um), so it holds the overdrive. At ss_cold the overdrive is 0.074 V plus 0.242 V (0.316 V), the noise figure 1.26 dB and S11 -10.5 dB, at 14.3 mW at tt.
