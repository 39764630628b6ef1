# bias: servo offset over mismatch draws

## 1 Failure

`signoff sim signoff/pocmix.toml supply --corner tt --samples 5` on commit de7ef38 gave cm_error_mv from 1.2 to 8.7 mV over the five draws, against at most 10 mV, with the tie nodes themselves 2.7 mV from vcm in one sigma.

## 2 Cause

The slow transconductor's NMOS mirror was 2 by 4 um and runs in weak inversion, where a threshold step of 1.4 mV (one sigma for 8 um2 at 3.9 mV um) moves its current by about 4 %. That is about 2 mV at the input, against 0.35 mV for the PMOS pair.

## 3 Fix

The four devices of the slow mirror are now 4 by 16 um. The same five draws gave 1.6 to 5.7 mV, with the tie nodes 1.1 mV from vcm in one sigma. A mirror of 8 by 16 um gave 1.0 mV in one sigma, but its lower threshold left it 40 mV under its saturation voltage at ff_hot and moved the nominal figure there from 3.4 to 3.9 mV.
