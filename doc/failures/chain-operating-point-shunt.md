# chain: operating point of one mismatch draw with the servo

## Failure

With the slice common-mode servo in the bias block, `signoff sim signoff/pocmix.toml hr --corner tt --at flo=300e6 --samples 5` on commit bc64588 failed on sample 4: dynamic and true gmin stepping failed at every operating point of the run, source stepping rescued three of them, and the transient's operating point failed with 'timestep too small', so row hr_worst_db would have read not measured. The nominal run and the other four draws converged.

## Cause

The hr deck put a 1 Tohm shunt on every node (rshunt), which the first cut needed at ss_cold. The servo's integrating node is driven by a 0.25 uA transconductor, and along the gmin steps the shunts and the gmin conductances decide where its loop sits. The same operating point, run alone, converged by dynamic gmin stepping in 6 s without the shunt, and in 16 s by source stepping with it. A 1 Gohm shunt converged too, but moved the servo node by 20 mV, and looser abstol and vntol converged at the cost of every analysis's accuracy.

## Fix

The hr deck has no shunt. Without it the operating point converged by dynamic gmin stepping or at once for the nominal run and the five draws at tt and for the nominal runs at ss_cold and ff_hot (operating point alone, run by hand from the run folders). The other decks keep their shunt, because they run no mismatch draws and converged at every corner. Every operating point for any draw is still to be shown (make seeds).
