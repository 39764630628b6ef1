# phase_gen: operating point at ss_cold

## 1 Failure

The operating point of phase_gen did not converge at ss_cold. Gmin stepping, source stepping and the transient operating point all failed, and gmin of 1e-10 or rshunt did not help. A single flip-flop converged on its own.

## 2 Cause

Several dynamic flip-flop nodes have no DC path while clk is high, and at -20 C their leakage is too small to define them.

## 3 Fix

The ring testbench ramps vdd and lo_rst from zero in 200 ps, so the operating point is the trivial all-zero state, and reset sets the ring state. Any bench that holds phase_gen with vdd present at t = 0 will meet the same failure at ss_cold.

## Later fix

The static reset described in the note on the DC state under lo_rst now defines every node while lo_rst is high. The operating point then converges at all three corners with vdd present from the start, and the whole-chain benches start from it. The ring bench still ramps its supply.
