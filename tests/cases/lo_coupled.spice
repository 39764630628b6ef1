* ---------------------------------------------------------------------------
* lo_coupled.spice  lo0 and lo1 coupled by 2 fF
* ---------------------------------------------------------------------------

.subckt coupled lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vss
C0 lo0 vss 8f
C1 lo1 vss 8f
C2 lo2 vss 8f
C3 lo3 vss 8f
C4 lo4 vss 8f
C5 lo5 vss 8f
C6 lo6 vss 8f
C7 lo7 vss 8f
Cw0 lo0
+ lo1 2f
.ends coupled
