# tia: doubled input stage rings at start-up

## 1 Failure

To hold the TIA's noise while the node resistance was lowered for IIP3, the input pair, tail, steering devices and first-stage loads were doubled, with the Miller capacitors doubled and the first-stage common-mode sensing scaled (100 kohm and 2 pF). The startup bench at ss_cold then read 2.44 us against the 2 us row, where the same bench gave 1.83 us with the first-cut TIA. The loop bench still met its row (52.4 deg at tt and 48.9 deg at ss_cold, the latter on the bias servo).

## 2 Cause

In the supply-ramp run both TIA outputs swing between about 0.1 V and 1.0 V in a common-mode limit cycle of about 0.6 us period from 1.2 to 2.8 us after the ramp. While the slice bias servo settles, the slices push a common-mode current through the held switches into the TIA inputs, the input pairs turn off and the tail current passes to the steering devices, whose gates hang on vcm. vcm moves by up to 40 mV, and it is the reference of both common-mode loops. A stiffer vcm divider (8.9 kohm, 45 ns) took the figure only to 2.34 us, and steering devices of half the width made it 2.81 us.

## 3 Fix

The doubled stage was taken back out, and the first-cut TIA stands. The stiffer vcm divider stays, because it costs 70 uW and shortens the recovery. The node resistance stays at the first cut's 200 ohm, since with the first-cut TIA a lower one raises the TIA's share of the noise figure.
