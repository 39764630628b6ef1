# chain: CPU time with the extracted core

## Failure

With hr_core taken from Magic's extraction, the gain run at tt and 0.3 GHz LO took 9.9 minutes of one core against 4.7 minutes on the schematic (signoff sim, gain bench, on commit 3e10c4c and on a9def41, the first with seven other single-thread runs beside it). At that rate the sign-off run would have needed about 300 core-minutes and more than the 45 minutes on eight cores of the plan.

## Cause

Magic writes every finger as its own device. The 38 devices of the core became 276 fingers and 120 shorted dummy fingers, 396 PSP instances against about 450 in the rest of the chain, and each one is evaluated at every time step of the clocked transient.

## Fix

`make extract` runs the extraction and then `pocmix/fingers.py`, which merges the parallel fingers of each device into one instance with ng, the finger count, and the junction areas and perimeters of all its fingers added up, and leaves out the shorted dummies. Every wire capacitor of the extraction is kept. The chain benches simulate this netlist (the extracted key of hr_core in the sign-off configuration), and the same gain run took 6.2 minutes on commit 033076d.

The merged devices are modelled as the schematic's are, so the two netlists are not the same circuit to the kit's model. A single-finger instance carries the gate capacitance of its own two finger ends, so eight of them load the gate by 57 fF at 1.2 V where one instance with ng of 8 gives 43 fF (one switch, tt, .ac at 0.3 GHz). The channel resistance is the same, 43.5 ohm. At tt and 0.3 GHz LO the gain bench gave 25.60 dB of gain and 4.70 mA from vdd_lo with the fingers apart and 25.72 dB and 4.58 mA merged, and nf_db 4.70 and 4.64 dB. The ring bench loads each LO line with three switch gates and 60 fF of wire, against 10.7 fF extracted, which covers the larger of the two gate loads.
