# phase_gen: systematic skew at phases 0, 1 and 7

## 1 Failure

The rising-edge spacing of lo0 and lo1 differed from one clock period by up to 3 ps in the first cut, against a limit of 0.1 ps. The ring bench gave 0.19 ps at tt and 2.81 ps at ss_cold with the 3 GHz clock.

## 2 Cause

d0 came from a ratioed OR of seven phases with a weak pull-down, while d1 to d7 came from NAND2 gates. d0 therefore rose and fell at other times than the other d inputs, and at ss_cold and 3 GHz x0 had not settled at the next clock edge. Two smaller asymmetries were found on the way. The restore logic loaded the tap inverter of phase 7 unlike the others, which moved lo7 by 0.08 ps at ss_cold (ring bench, ss_cold, 3 GHz clock). The clock delay was still settling in the bench window, which is described in its own note.

## 3 Fix

Every d input now comes from the same OAI21 gate, d = NOT((a OR b) AND c), with the phase before it on a. ff1 to ff7 take b from vss and c from rstb. ff0 takes b from insert and c from keep, both static while the ring runs one-hot, so all eight gates and their loads switch alike. The restore logic hangs behind a second row of tap inverters, so its uneven load sits two stages away from every qn.

The ring bench gives these figures for the largest spacing error.

| Corner | 2.4 GHz clock | 3.0 GHz clock |
|---|---|---|
| tt | 0.007 ps | 0.007 ps |
| ss_cold | 0.007 ps | 0.013 ps |
| ff_hot | 0.007 ps | 0.013 ps |

The bench reads each edge once, from a transient whose step follows its truncation error. A copy of the ring deck run by hand at 3 GHz gave 0.007 ps with the ff models at 1.14 V and 85 C, and 0.153 ps with the ss models at 1.26 V and -20 C. In that run the spacing errors change from one LO period to the next (the pair 4 to 5 reads -0.000, +0.112 and +0.110 ps in three periods, the pair 7 to 0 reads -0.024, -0.115 and -0.111 ps), so at least part of the figure is the resolution of the bench. A check with reltol 1e-5 was stopped unfinished, and this case is open.
