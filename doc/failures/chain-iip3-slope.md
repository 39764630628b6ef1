# chain: slope of the third-order products

## Failure

`make iip3` on commit 5e96aac, at tt and 0.3 GHz LO with the extracted core, gave product slopes on the outputs of 3.87 dB per dB (lower, 6 MHz) and 2.75 (upper, 24 MHz) from -46 to -40 dBm per tone, against 3 +/- 0.5, so iip3_slope_pass is 0.

## Cause

The lower product on the outputs is the sum of two parts that do not scale alike. A hand run on commit 0269da4 gave slopes of 2.8 and 3.0 on the capacitor nodes, so the excess rise of the lower product is added behind the nodes. The failure note on the chain IIP3 describes a partial cancellation between the slices' output conductance and the gate path in the lower product, which a change of tone level moves.

## Fix

None yet. The intercepts at -40 dBm are the figures that the rows judge, and the check stays in `make iip3`, outside the sign-off run, as the plan places it.
