# chain: slope of the third-order products

## Failure

`make iip3` on commit 5e96aac, at tt and 0.3 GHz LO with the extracted core, gave product slopes on the outputs of 3.87 dB per dB (lower, 6 MHz) and 2.75 (upper, 24 MHz) from -46 to -40 dBm per tone, against 3 +/- 0.5, so iip3_slope_pass is 0.

## Cause

The lower product on the outputs is the sum of two parts that do not scale alike. A hand run on commit 0269da4 gave slopes of 2.8 and 3.0 on the capacitor nodes, so on that commit the excess rise of the lower product was added behind the nodes. The nodes were not read at -46 dBm on this commit, and the part that grows faster has not been found.

## Fix

None yet. The intercepts at -40 dBm are the figures that the rows judge, and the check stays in `make iip3`, outside the sign-off run, as the plan places it.
