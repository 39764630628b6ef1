# phase_gen: restore logic too slow at ss_cold and 3 GHz

## 1 Failure

At ss_cold and 3 GHz every phase stayed high for two clock periods, and later the token in ff0 was held into the next period. With a delay chain in the d path the token was lost.

## 2 Cause

The path from qn0 to d0 through a tap inverter, NAND4, NOR2 and the d gate took about 270 ps at ss_cold, which with the two-stage qn rise does not fit in a 333 ps period. ff0 then evaluated with x still high.

## 3 Fix

The CMOS tree was replaced by a ratioed OR with one PMOS per phase, and the delay chain was removed. The ring now shifts one phase per clock at ss_cold and 3 GHz. ff0 is still marginal there. lo0 falls about 20 ps later than the other phases, so lo0 and lo1 overlap by 3 to 5 ps, and the spacing error reaches 2.7 ps. This is open.

## Later fix

The ratioed OR is gone. Every flip-flop now takes d from the same OAI21 gate fed by the phase before it, and the restore terms enter ff0 on inputs that stay static while the ring runs one-hot (see the note on systematic skew). lo0 now falls with the other phases at ss_cold and 3 GHz.
