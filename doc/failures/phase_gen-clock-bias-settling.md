# phase_gen: clock delay drift in the ring bench window

## 1 Failure

With identical d gates the spacing error at ss_cold and 3 GHz was still 0.29 ps (ring bench, ss_cold, 3 GHz clock). The eight spacing errors of one LO period added up to -0.34 ps, where a settled ring gives zero.

## 2 Cause

lo_rst pulls the AC-coupled input node g1 to vdd. After release g1 returns to its self-bias point through the 5 kohm and 25 kohm divider and the 0.49 pF coupling capacitor, and the clock net edges moved by 31 ps in all, with the last 0.04 ps per clock still inside the bench window 26 clocks after release.

## 3 Fix

Both bias resistors were halved to 2.5 kohm and 12 kohm, with the ratio of the first cut, so the idle level of s1 is unchanged. The clock delay now settles within about 20 clocks of release, and the spacing errors of one period add up to less than 0.01 ps. The pull-up that holds g1 in reset was widened to 8u to carry the 0.6 mA that the divider now draws.
