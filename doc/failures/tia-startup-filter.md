# tia: tail-bias filter slows the start-up

## 1 Failure

A scratch copy of the startup run at ss_cold, with both TIAs' settle inputs tied low and the top-level settle buffer in place, gave settle_us of 2.07 us against 2 us. The filtered tail bias of each TIA entered its 1 % band 0.95 us after the ramp end, and the CMFB control followed at 2.07 us.

## 2 Cause

The tail and CMFB tail gates take their bias through 50 kohm and about 5 pF (wcs at ss_cold), which was added for the one-phase noise run. The whole TIA current follows that filter, so the common-mode loop settles only after it.

## 3 Fix

A transmission gate (NMOS and PMOS, 4 um by 0.13 um each) shorts the filter resistor while settle is high, as the slice gate bias and the LNA already do. In the startup bench at ss_cold the filtered tail bias now settles within 0.16 us and the slowest node, the CMFB control, within 1.91 us. Released on its own with a 50 ps edge at tt, the gate moved the tail bias by 0.06 %. It is off whenever settle is low, so the noise filter is unchanged.
