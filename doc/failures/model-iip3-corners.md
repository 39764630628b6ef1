# model: intercept agreement at ss_cold and ff_hot

## Failure

With the two-tone transient in the model bench at every corner, `signoff sim signoff/pocmix.toml model --corner C --at flo=300e6 --samples 0` on commit e365a18 gave the model's IIP3 against the transistor chain's as follows, against row model_iip3_agreement_db of at most 2 dB.

| Corner | Model (dBm) | Transistors (dBm) | iip3_error_db (dB) |
|---|---|---|---|
| tt | -13.08 | -12.55 | 0.53 |
| ss_cold | -16.27 | -18.99 | 2.72 |
| ff_hot | -11.65 | -9.14 | 2.51 |

The model reads high at ss_cold and low at ff_hot, so no single factor on one part would bring both within 2 dB.

## Cause

Not yet found. The same runs rule out one candidate and narrow the others.

- The tones' second-order product at their spacing reaches the slice gates at 0.02 to 0.09 mV, and through the slices' gm slopes (+2.2 and -2.1 per volt at tt on the NMOS and PMOS gates) it makes under 1 % of each product at the nodes, because the complementary slice cancels it.
- The held front deck, from which the model takes its LNA and slice parts, sees the same operating point as the clocked chain (LNA output within 1 mV), and the LO on the LNA output is under 0.2 mV.
- At ss_cold the clocked chain reads the nodes at -19.0 and -19.1 dBm and the LNA output at -6.5 and -6.7 dBm, where the held deck reads -9.8 and -16.1 dBm and -2.2 and -3.3 dBm. In the held deck the node capacitor holds the slice drains at the RF, while clocked they follow the baseband node voltage, which the node and switch resistance set. The nodes' products may also return to the LNA output through the slices' gate-drain capacitance.
- At ff_hot the two products on the outputs differ by 3.5 dB (-5.59 and -9.14 dBm), so two mechanisms partly cancel there, while the model's cascade adds every part in phase.

## Fix

None yet, and the model was not changed to follow the transistors. A slice part taken from a held deck whose nodes carry the swing that the clocked chain puts on them at baseband would test the drain-swing mechanism. Until then row model_iip3_agreement_db is not met at ss_cold and ff_hot.
