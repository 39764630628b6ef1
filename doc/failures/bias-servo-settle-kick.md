# bias: fast tail of the servo kicked vcm at the settle release

## 1 Failure

The startup bench at tt gave settle_us of 6.3 us against 2 us. At the settle release vcm moved by 1.6 %, the TIA output common mode by 1.8 % and the servo node by 1.8 % (before commit e8a3103).

## 2 Cause

An inverter inside the bias block cut the 40 uA fast tail at once when settle_soft crossed its threshold. The source of the PMOS pair fell by about 0.18 V, and the gate charge of the pair's vcm half went into vcm, which holds only 5 pF behind 8.9 kohm.

## 3 Fix

The fast tail is a mirror whose reference runs through an NMOS with its gate on settle_soft, so it fades while settle_soft falls through about 0.8 to 0.5 V, over about 1 us. The kick on vcm is now under 0.15 %.
