# tia: open-loop gain short of 50 dB with plain NMOS loads

With single NMOS first-stage loads the OTA gain with its real load was 41 to 48 dB at tt. The NMOS devices of the kit have an output resistance near 3 V divided by the drain current even at L = 2 to 3 um, and the output stage is loaded by R_F plus the source network (about 1.2 kohm) and the rated 10 kohm, so the second stage gives only 6 to 9. The first-stage loads are now self-cascoded (a wide 1 um device above a 2 um device, about 17 uS at 233 uA), the input pair uses L = 1 um, and the output NMOS uses L = 0.5 um at 0.93 mA. The gain is 50.7 dB at tt, 51.4 dB at ss_cold and 49.3 dB at ff_hot.
