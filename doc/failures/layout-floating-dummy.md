# hr_core layout: extraction stalled on a dummy switch

## Failure

`signoff extract signoff/hr_core.toml hr_core` did not finish. Magic's ext2spice was still running after 15 minutes on the first drawing of the switch array, and the partial netlist held a node with resistance "inf".

## Cause

In the dummy tiles at both ends of the switch array, the diffusion stripes between the gates of each dummy switch were left unconnected. Every stripe became a floating node, which the extraction could not resolve.

## Fix

The gate strap of every switch runs past its last stripe, and in a dummy tile short Metal1 bridges tie each stripe to that strap, which sits on vss. Every terminal of a dummy finger is then on vss, LVS drops the dummies as shorted devices, and the extraction takes seconds. The command gave no error or time-out for the stalled case, so the stall was found by watching the process.
