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

The runs point to the model's slice part at ss_cold. It is taken from the held front deck, whose slice drains swing less than in the clocked chain, and no run has yet shown that this accounts for the whole 2.7 dB. The same runs, and the chain and front decks of the ss_cold and ff_hot run folders run again by hand with the group output nodes sa, sb and sc saved, give the following.

- The tones' second-order product at their spacing reaches the slice gates at 0.02 to 0.09 mV, and through the slices' gm slopes (+2.4 and -2.0 per volt at ss_cold on the NMOS and PMOS gates) it makes under 1 % of each product at the nodes, because the complementary slice cancels it.
- The held deck and the clocked chain share their operating point (LNA output within 1 mV), and the LO on the LNA output is under 0.2 mV.
- In the held deck the node capacitors hold the drains at the RF. Clocked, the drains follow the baseband node voltage and step between nodes at each LO edge. At ss_cold the drains swing 42 to 65 mV at LO + 12 MHz against 25 to 37 mV held, and reach 0.198 V against 0.318 V held, at the slice NMOS saturation voltage of about 0.2 V. The clocked nodes read -19.0 and -19.1 dBm against -9.8 and -16.1 dBm held.
- At ff_hot the drains keep more than 0.3 V, and the two products on the outputs differ by 3.5 dB (-5.59 and -9.14 dBm), so two mechanisms partly cancel there, while the model's cascade adds every part in phase. This has not been tested by a run.

## Fix

None yet, and the model was not changed to follow the transistors. A slice part taken from a deck in which the drains carry the clocked chain's swing would follow the transistors for a physical reason. Until then row model_iip3_agreement_db is not met at ss_cold and ff_hot, and the slices' drain headroom at ss_cold, which the plan's linearity budget asks for, is also what the transistor intercept needs there.
