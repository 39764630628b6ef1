# tia: intercept short of +5 dBm with more output current alone

## 1 Failure

The two-tone run of tia_block (both TIAs behind the summing network, 50 mV a tone at the output) read the first cut at +0.49 dBm referred to the RF pin at ss_cold, +3.28 dBm at tt and +3.23 dBm at ff_hot, each on the upper product at 24 MHz. Output NMOS devices 1.5 times wider gave +4.22 dBm at ss_cold, with 1.74 mA in each output device and 4.04 mA a TIA at ff_hot. Devices 1.25 times wider with a 0.6 pF Miller capacitor gave +2.87 dBm at ss_cold, +5.37 dBm at tt and +4.16 dBm at ff_hot. These figures come from the first version of the run, whose window closed 0.33 ps late and leaked the tones into the product bins by about 0.1 uV. With the window corrected, the first cut reads +0.41, +3.24 and +3.38 dBm.

## 2 Cause

R_F alone draws about 100 uA of signal current from each output at two 50 mV tones, against 0.70 mA of output current at ss_cold, and the differential loop has little gain left at 24 MHz. The output current spreads by 1.65 from ss_cold to ff_hot, so a size that meets the row at ss_cold by current alone costs about 1 mA a TIA more at tt than the 7.5 mW budget of the TIAs and bias leaves.

## 3 Fix

The output devices are 1.25 times wider, which costs 0.54 mA a TIA at tt. The rest of the intercept comes from the loop gain at 24 MHz and from the two common-mode loops (failure note on the intercept floor at ff_hot).
