# lna: mirror ratio error from a narrow reference device

The first current reference used a 1.33 um NMOS at ib and a 6.67 um copy. The narrow device has a 25 mV higher threshold than the wide one, so the copy carried 143 uA instead of 100 uA and the stage drew 17.6 mA instead of 12 mA. Every mirror device now uses the same finger width as its partner (1 um fingers at L=1 um for the NMOS pair, 5 um fingers at L=0.2 um for the PMOS diode and the gain PMOS).
