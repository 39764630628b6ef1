* ---------------------------------------------------------------------------
* lo_loaded.spice  lo3 loaded by 0.8 fF more
* ---------------------------------------------------------------------------

.subckt loaded lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vss
C0 lo0 vss 1e-14
C1 lo1 vss 1e-14
C2 lo2 vss 1e-14
C3 lo3 vss 1e-14
C4 lo4 vss 1e-14
C5 lo5 vss 1e-14
C6 lo6 vss 1e-14
C7 lo7 vss 1e-14
Cstub lo3 vss 0.8f
.ends loaded
