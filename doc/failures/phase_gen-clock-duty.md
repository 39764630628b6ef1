# phase_gen: clock buffer duty and swing

## 1 Failure

The first clock buffer used a weak, skewed second inverter so that a stopped clock would leave clk high. At 2.4 GHz and tt the shared clk net then fell only to about 0.2 V, stayed high for 70% of the period, and the TSPC flip-flops lost the token.

## 2 Cause

The 3u PMOS of the second inverter, at L of 0.2 um, could not charge the input of the clock driver within half a period, so every clk low phase was cut short.

## 3 Fix

The second inverter now has the same P/N ratio and length as the first, and the idle level comes from a 25 kohm rppd from g1 to vss. It holds g1 a few mV below the trip point, so s1 idles about 0.1 V above the trip point of the second inverter at every corner (0.10, 0.095 and 0.104 V at tt, ss_cold and ff_hot). clk is now high for 55% of the period at tt.

## Later change

Both bias resistors were halved to 2.5 kohm and 12 kohm, with the same ratio, so that the clock delay settles faster after reset (see the note on clock delay drift). The idle level of s1 is unchanged.
