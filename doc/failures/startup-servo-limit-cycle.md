# startup: slice common-mode servo in a limit cycle with the TIAs

## 1 Failure

With the slices in moderate inversion on the constant-gm bias, the new LNA and the new TIA, the startup bench at ss_cold no longer settles within its 2 us row. Either the slice common mode, the servo node trim and both TIA output common modes swing between the rails in a limit cycle of about 0.5 us period while settle is high, which ends only when settle falls at 5.2 us, or, where the servo is slowed enough to avoid it, the TIA common-mode feedback node settles last at 2.55 us. The loop bench reads the same loops as stable at ss_cold (slice_cm_settle 77 to 81 deg), so the cycle is large-signal: the slices' common-mode current exceeds what the TIA output stages can take, both TIA outputs go to a rail, and the servo's integrator slews across its range before the node common mode returns.

## 2 Cause

Every run below is the startup bench at ss_cold (`signoff sim signoff/pocmix.toml startup --corner ss_cold`) on the cells named, with the extracted core. The fast transconductor's tail current, the trim device and the slice current are the three settings that moved the result.

| Case | Fast tail | Trim device | Result |
|---|---|---|---|
| sink of the vbp diode gated by vbn | 20 uA | 3 um | limit cycle |
| sink from its own mirror diode, slices at K = 4 | 10 uA | 6 um | 2.09 us |
| same | 15 uA | 6 um | limit cycle |
| same, sink 1/2 of the reference current | 20 uA | 3 um | limit cycle |
| same, slices at K = 16 | 10 uA | 3 um | 2.58 us |
| TIA of commit 287f164 | 20 uA | 3 um | limit cycle |
| TIA CMFB tail back at 8 uA | 20 uA | 3 um | TIA outputs held near 0.03 V |
| TIA CMFB capacitor doubled | 20 uA | 3 um | limit cycle |
| 30 or 60 kohm in series with the trim capacitor | 20 uA | 3 um | limit cycle |
| RC filter at the sink's gate | 20 uA | 3 um | limit cycle |
| sink fixed from ibias | 10 uA | 6 um | TIA outputs held near 0.03 V |
| slices at K = 16, the final cells | 10 uA | 6 um | 2.55 us (tt 1.50 us, ff_hot 1.33 us) |
| same | 12.5 or 15 uA | 6 um | limit cycle |
| slices at K = 4 | 10 or 12 uA | 6 um | 2.07 to 2.10 us, with a rail-to-rail excursion before it |
| trim capacitor split 5 pF to vdd, 10 pF to vss | 10 uA | 6 um | limit cycle |

## 3 Fix

None yet. The design keeps the fast transconductor at 10 uA, which gave no limit cycle in any run, and row startup_us stays unmet at ss_cold (2.55 us) on the pending list. The cycle starts from the start-up transient of the constant-gm reference (vbn overshoots by 12 % at 0.9 us while trim still sits near zero), so a servo whose trim starts near its final value, or a fast path whose full-scale current the TIA output stages can take, are the next steps.
