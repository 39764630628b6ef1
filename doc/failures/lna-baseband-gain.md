# lna: gain at baseband frequencies

## Failure

The noise estimate at tt and 0.3 GHz LO (`signoff sim` of the noise bench, and again in the sign-off run recorded in the README) came out at 12.6 dB, with a static noise figure of 3.3 dB and a static gain 9.3 dB above the conversion gain. The plan expects that ratio to be 41/20, or 6.2 dB.

## Cause

The static noise run passes the 12 MHz input straight through the held switches, so it sees the LNA at 12 MHz, not at 312 MHz. R_L returns to a node held by about 220 pF of MOS capacitance, whose corner with 43 ohm is near 17 MHz. An AC run of the LNA block bench at tt, run by hand, gives 14.2 dB at 312 MHz, 18.0 dB at 12 MHz and 21.9 dB at 4 MHz. The extra 3.7 dB at 12 MHz lands in the static gain and the estimate pays it twice over, and the 0.1 GHz LO case at 4 MHz pays 7.7 dB.

## Fix

Open. The LNA load must return to a node that stays low in impedance down to 4 MHz, for example an active replica of the stage, before the estimate can approach the plan's figure. Even then the LNA's own 1.25 dB and the 6.2 dB gain ratio leave no room under 7 dB, so the back end must add almost nothing.
