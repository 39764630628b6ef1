# phase_gen: no defined DC state under lo_rst

## Failure

The noise and loop benches need phase 0 closed in DC, with lo_rst asserted. In the first cut every LO line sat high in the operating point, so all 24 switches shorted the eight nodes together, and the loop bench failed to converge once the output loads were removed.

## Cause

A TSPC flip-flop has nodes with no DC path. With the clock stopped, the operating point of those nodes is set by leakage, and lo_rst acted only through the synchroniser, which needs clock edges.

## Fix

lo_rst now acts at once. A small PMOS pulls the AC-coupled clock input node to vdd, so the clock net is held low, which precharges every y node and turns off both output devices of each flip-flop. A small PMOS or NMOS on each qn then sets qn0 high and qn1 to qn7 low. Every node of phase_gen is defined in DC, and the operating point converges at all three corners with lo0 high and the other seven lines low. The synchroniser still times the release of the ring.

A first version held the clock low with a NAND at the second clock stage. Its series NMOS slowed that stage, and at ss_cold and 3 GHz the ring bench then found the ring never one-hot after the clock stop, so the gate moved to the input node, where the clock path is unchanged.
