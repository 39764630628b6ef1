* ---------------------------------------------------------------------------
* lo_missing.spice  lo7 is not in this netlist
* ---------------------------------------------------------------------------

.subckt missing lo0 lo1 lo2 lo3 lo4 lo5 lo6 vss
C0 lo0 vss 10f
C1 lo1 vss 10f
C2 lo2 vss 10f
C3 lo3 vss 10f
C4 lo4 vss 10f
C5 lo5 vss 10f
C6 lo6 vss 10f
.ends missing
