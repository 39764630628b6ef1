* ---------------------------------------------------------------------------
* lo_equal.spice  eight LO lines, 10 fF each to vss
* ---------------------------------------------------------------------------

.subckt equal lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vss
C0 lo0 vss 10f
C1 lo1 vss 10f
C2 lo2 vss 10f
C3 lo3 vss 10f
C4 lo4 vss 10f
C5 lo5 vss 10f
C6 lo6 vss 10f
C7 lo7 vss 10f
.ends equal
