# phase_gen: tokens spread during a clock stop

## 1 Failure

After the 1 us clock stop at ff_hot the ring needed 8 clocks to be one-hot again, which is the limit of the ring_onehot_cycles row (ring bench, ff_hot, 3 GHz clock). Phases 0 to 4 were all high at the restart.

## 2 Cause

A stopped clock leaves clk high, and the latch node x of each flip-flop whose d is low then floats. Leakage through the clocked PMOS pair lifted x by 0.2 V within 0.5 us at ff_hot, y leaked away through its NMOS and qn rose, one flip-flop after the other. The restore logic drops one token per clock at phase 7, so the last token needed seven clocks to get there.

A restore that reset the ring to phase 0 whenever phase 7 met another token was tried first. Its release took eight gate delays, and at ff_hot it left two adjacent tokens after every release, which met the same condition again one turn later, so the ring never became one-hot (ring bench, ff_hot, 3 GHz clock).

## 3 Fix

Each flip-flop has a 0.15u/10u NMOS from x to vss with its gate on vdd, about 200 kohm. x now stays within 6 mV of vss through the whole stop and the ring keeps its state. The ring bench counts 0 clocks at ff_hot, and at most 2 at the other corners, where the first clock pulses after the restart are short. The device draws 1 to 2 uA against the x rise, which every flip-flop sees alike.
