# lna: S11 above -10 dB from about 0.41 GHz

With gm of 240 mS the first sizing (NMOS 800 um, PMOS 1600 um at L=0.2 um) gave S11 of -2.6 dB at 1.5 GHz and only reached -10 dB up to 0.34 GHz. The cause is gate-drain overlap capacitance, about 0.7 fF per um of width in this kit, multiplied by 1 + A_v (about 6) in the feedback stage. The input capacitance was near 6 pF, and -10 dB at 1.5 GHz would need less than 1.4 pF, which no gm near 240 mS at L of 0.2 um or more can give without an inductor. The widths were cut to 600 um and 800 um (198 mS). S11 is now below -11.7 dB from 50 to 312 MHz at every corner, crosses -10 dB at 0.41 GHz at tt and is about -4 dB at 1.5 GHz. The 1.5 GHz target is not met.
