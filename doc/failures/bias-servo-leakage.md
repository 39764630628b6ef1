# bias: leakage into the servo's integrating node at ff_hot

## 1 Failure

With two transconductors the supply bench still put the slice common mode 36 to 53 mV under vcm at ff_hot, and 11 mV under it after the first fix below (before commit e8a3103).

## 2 Cause

The slow transconductor runs on about 0.1 uA a side, so any leakage into trim of that order is an offset. The fast transconductor, off with settle low, still leaked about 0.18 uA at ff_hot through its 40 um output mirror and tail. The 28 pF NMOS capacitor on trim then drew about 45 nA of gate current at 85 C, which the operating point showed as a 46 nA difference between the two sides of the pair.

## 3 Fix

The fast stage's output reaches trim through an NMOS switch on settle, whose gate sits 0.4 V under its source with settle low. The integrating capacitor is a 15 pF cap_cmim, which draws no current. The supply bench then gave 3.4 mV at ff_hot, 0.9 mV at tt and 0.1 mV at ss_cold.
