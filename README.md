<!-- ----------------------------------------------------------------------
     README.md  pocmix harmonic-rejection downconverter IP
     ---------------------------------------------------------------------- -->

# pocmix

pocmix is a wideband harmonic-rejection downconverter for the IHP SG13G2 receiver of a software-defined radio. It takes an RF input between 0.1 and 0.3 GHz LO, delivers differential I and Q baseband voltages, and rejects the 3rd and 5th LO harmonics in two polyphase stages. Seven unit slices weighted 2:3:2 at RF and two TIAs summing 5:7:5 at baseband multiply to 29:41:29, close to 1:√2:1. Every block is transistor-level SPICE on sg13_lv devices, rppd resistors and cap_cmim capacitors.

```
 rf_in -> lna -> 7 slices (A=2, B=3, C=2) -> 3 x 8 switches -> bb0..bb7 (8 x 10 pF)
                                   ^ lo0..lo7                     |
 clk_in (8 f_LO) -> phase_gen -----+                   rnet 5:7:5 (8 groups, 17 units a node)
 lo_rst ---------/                                         |                |
 ibias, settle -> bias (vcm, vbn, vbp, block currents)  tia (I) -> i_p i_n  tia (Q) -> q_p q_n
```

## 1 Results

The table below gives the figures of `.ci/run` on a clean clone of commit a670e36, which ran `signoff run signoff/pocmix.toml` on 2026-12-20 and ended SIGNOFF OPEN. Every figure is from a transistor simulation of the schematic netlists with estimated wire loads, since no block is drawn yet. No figure comes from a model, because the model is not built yet. Where a row runs at several corners or frequencies, the worst figure is given with the range of all of them.

| Row | Limit | Worst | Unit | At | Status |
|---|---|---|---|---|---|
| Conversion gain, RF pin to differential I, tone at LO + LO/25 | at least 18 | 23.951 (23.951 to 27.832) | dB | ff_hot 0.3 GHz LO | met |
| Worst of HR3 and HR5 at 0.3 GHz LO, five mismatch seeds, extracted core | at least 45 | - | dB | - | not measured |
| Worst of HR3 and HR5 at 0.3 GHz LO, five mismatch seeds, stretch | at least 60 | - | dB | - | not measured (stretch) |
| Worst of HR3 and HR5 at 0.3 GHz LO, nominal devices | at least 45 | 72.531 | dB | tt 0.3 GHz LO | met |
| Worst of HR3 and HR5 at 0.3 GHz LO, nominal devices, every corner | at least 45 | 66.01 (66.01 to 74.126) | dB | ss_cold 0.3 GHz LO | met |
| Noise figure from 50 ohm, static .noise scaled by conversion over static gain | at most 7 | 17.422 (12.216 to 17.422) | dB | ff_hot 0.1 GHz LO | missed |
| Supply power at 0.3 GHz LO | at most 40 | 31.328 | mW | tt 0.3 GHz LO | met |
| In-band IIP3 at 0.3 GHz LO, model | at least -10 | - | dBm | - | not measured |
| Median HR3 over 200 draws, two-stage less single-stage of equal unit area, model | at least 15 | - | dB | - | not measured |
| Model against transistor conversion gain, magnitude of the difference | at most 1 | - | dB | - | not measured |
| Least phase margin of every feedback loop, with its real loads | at least 45 | 58.84 (58.84 to 61.51) | deg | ss_cold | met |
| Supply ramp end to every bias node within 1% of its final value | at most 2 | - | us | - | not measured |
| Self-checking and reset benches of the control logic, failed checks | at most 0 | - |  | - | not measured |
| Worst setup slack of the routed control logic, slow and fast, 5% derate | at least 0 | - | ns | - | not measured |
| Worst hold slack of the routed control logic, slow and fast, 5% derate | at least 0 | - | ns | - | not measured |
| Violations left by the router in the control logic | at most 0 | - |  | - | not measured |
| Worst S11 at the RF pin, 0.1 to 0.312 GHz | at most -10 | -12.065 (-12.441 to -12.065) | dB | ss_cold | met |
| Worst S11 at the RF pin, 0.05 to 1.5 GHz, the plan's LNA budget | at most -10 | -4.4487 (-4.6117 to -4.4487) | dB | ff_hot | missed (stretch) |
| Clock cycles to one-hot after a 1 us clock stop | at most 8 | 8 (1 to 8) |  | ff_hot 3 GHz clock | met |
| Least non-overlap gap between adjacent phases | at least 5, at most 25 | -4.66 (-4.66 to 24.84) | ps | ss_cold 3 GHz clock | missed |
| Slowest 20 to 80 % edge at the switch gates | at most 40 | 32.171 (21.137 to 32.171) | ps | ss_cold 3 GHz clock | met |
| Largest systematic deviation of the phase spacing | at most 0.1 | 2.8133 (0.18667 to 2.8133) | ps | ss_cold 3 GHz clock | missed |
| TIA returns to its operating point from outputs at vdd | at least 1 | 1 |  | tt | met |
| In-band IIP3 of the transistor chain at 0.3 GHz LO, two-tone transient | at least -10 | -15.197 | dBm | tt 0.3 GHz LO | missed (stretch) |

The five mismatch seeds of the hr row ran on the schematic core and gave 55.5 to 66.7 dB, which the bench prints as hr_worst_schematic_db and not as the row's figure. The noise figure is an estimate from .noise with phase 0 held, scaled by the ratio of the static gain to the conversion gain, because ngspice has no periodic noise analysis.

The rows still open, with their reasons, are in `signoff/pending`, which CI prints after every run. That run took 41 minutes on eight cores, 38 of them in the specification rows, against the 30 minutes that CI aims at.


## 2 Pins

The pins of the analog macro are listed in the following table.

| Pin | Direction | Level |
|---|---|---|
| rf_in | input | LNA self-bias, about 0.52 V at tt, AC-coupled on the board (2.2 nF in every testbench) |
| clk_in | input | 0.8 to 2.4 GHz at 8 f_LO, about 0.6 V peak from 50 ohm, AC-coupled inside phase_gen |
| lo_rst | input | active high, CMOS level; while high, lo0 is held on and the clock net is held low |
| settle | input | active high, CMOS level. While high it shorts the bias resistors of the slice gates, the LNA and the TIA tails, and its fall reaches them through a slow-release buffer (about 2 us) |
| ibias | input | 20 uA sunk by the IP |
| i_p i_n q_p q_n | output | common mode vcm (vdd/3); rated load at most 2 pF to ground and at least 10 kohm to the common mode on each pin |
| vdd_rf | supply | LNA, 1.14 to 1.26 V |
| vdd_mix | supply | slices, 1.14 to 1.26 V |
| vdd_bb | supply | TIAs and bias, 1.14 to 1.26 V |
| vdd_lo | supply | phase generator, 1.14 to 1.26 V |
| vss | ground | |

The plan had one vdd pin. It was split into four so that the testbenches can read each block's supply current, and so that the LO generator's switching current does not share a pin with the RF and baseband blocks.

## 3 Use

On a new machine, with the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 and the `signoff` command installed, the whole chain at tt runs with

```
make chain
```

which prints the conversion gain, power and block currents at both LO ends and the harmonic rejection at 0.3 GHz LO, as three runs that took 5.6, 8.8 and 16.3 minutes of one core each in the sign-off run of section 1. The tests and the sign-off run with

```
make check
```

which is the command that CI runs (`.ci/run` installs the Python packages first and prints `signoff/pending` at the end).

`signoff` is a tool that the project needs and does not contain. It runs the benches at the typical, slow and fast corners, with fixed-seed mismatch where a row asks for it, and holds every figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list. Python 3.11 with numpy, scipy and pytest serves the measurement package in `pocmix/`.

## 4 Testbenches

Each whole-chain bench includes `benches/chain.spice`, which feeds the RF through 50 ohm and 2.2 nF, the clock through 50 ohm with 10 % edges, and loads every output pin with its rated load. lo_rst and settle are driven with 50 ps edges in place of pocmix_ctrl. The following table lists the benches with the time of one run at tt on one core, read from the same run, where eight single-thread runs shared eight cores.

| Bench | Kind | What it prints | Minutes at tt |
|---|---|---|---|
| gain | deck, .noise and .ac with phase 0 held, then a transient at LO + LO/25 | gain_db on I, Q gain, I/Q phase, power_mw, each supply current, least switch overdrive, nf_db and its parts (section 4.1) | 5.6 at 0.3 GHz LO, 8.8 at 0.1 GHz LO, before the held runs were added (about 0.3 more) |
| hr | deck, transient with tones at LO + 12, 3 LO + 9 and 5 LO + 6 MHz | hr3 and hr5 on I and Q, hr_worst_db | 16.3 |
| loop | command, Tian's two injections at a cut inside each loop | phase margin and crossover of every loop, loaded and unloaded, pm_worst_deg | 2.9 |
| ring | deck, phase_gen alone with a 1 us clock stop | onehot_cycles, gap_ps, edge_ps, skew_ps, phase_gen current | 2.6 |
| match | deck, .ac with phase 0 held | worst S11 in band and to 1.5 GHz | 0.1 |
| iip3 | deck, two tones at LO + 12 and LO + 18 MHz, -25 dBm each | iip3_dbm from the products at 6 and 24 MHz | 8.0 |
| tia_block | deck, one TIA with its equivalent source and rated load | open-loop gain, bandwidth, margins, latch recovery from outputs at vdd | 0.1 |
| startup | deck, 1 us ramp of every supply and ibias, settle released 5.12 us after it, clock stopped, a second run from outputs at vdd | settle_us, each bias node's settling, final value and operating point | 1.1 of CPU, both runs, from `signoff sim` at tt |

The hr run exceeds the 8 CPU minutes budgeted for one whole-chain transient, because every clock edge of phase_gen holds the time step near 4 ps. The block benches `lna_block` and `bias_block` run by hand with `make block DECK=lna_block`.

### 4.1 Noise estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise figure is an estimate. Ahead of its transient the gain bench holds lo_rst high with the clock stopped, which closes the three switches of phase 0, and runs .noise on differential I at the RF (LO + LO/25) and on differential Q at LO/25. Each contributor is counted where it acts. Noise ahead of the switches is translated with the signal, so its ratio to the source's own noise at the RF carries over, folded by the LO harmonics of the 29:41:29 staircase. Noise behind the switches is not translated. It is read on Q, where the held network cancels common mode, and referred to the input through the conversion gain G_conv from the source EMF to I, measured in the same bench's transient.

F = k N_ahead(RF, I) / N_source(RF, I) + N_behind(LO/25, Q) / (2 G_conv^2 4kT0 R_s)

The folding k = mean(w^2) / (2 |c1|^2) of the eight 12.5 % slots weighted 29:41:29 is 1.0530, computed in `pocmix/noise.py` from the weights. A and C slices sit on weight-5 nodes in phase 0, while in the clocked circuit every slice sees its own set's 5:7:5 waveform, so their contributions, with their gate networks, count 49/25 times their held value. The source resistor is held at 290 K, so both terms refer to T0. The figure is double-sideband, and the bench prints the single-sideband figure beside it.

Every contributor of both listings is placed by its instance path, as the following table gives. A name that no rule or two rules match fails the run, as do a missing listing, a line that does not read as a number and a listing whose devices do not add up to its own total.

| Place | Instances | Counted in |
|---|---|---|
| source | rsource | N_source, and in N_ahead |
| ahead | LNA, slice gate networks and settle inverter, slices (A and C times 49/25) | N_ahead |
| behind | switches, node capacitors, rnet, both TIAs, output load resistors | N_behind |
| both | bias block, phase_gen, clock source resistor | N_ahead and N_behind |
| outside | the bench's switch-threshold replica | nowhere, and it must add less than 1e-6 of the output noise |

The bench prints nf_db (10 log10 F), nf_ssb_db (10 log10 2F), nf_ahead and nf_behind (the two terms as factors) and the five largest contributors of each term. It also prints nf_first_cut_db, the first cut's estimate, which scales the whole held figure on I at LO/25 by the measured static over conversion gain from the RF pin, and that ratio as static_over_conv_db. The first-cut figure charges the source's own noise the gain ratio, so it is printed and not judged.

The table below gives the figures of `signoff sim signoff/pocmix.toml gain` on the schematic netlists of commit 259c19c, one run for each corner and LO given.

| Corner | LO (GHz) | nf_db | nf_ssb_db | nf_ahead | nf_behind | nf_first_cut_db | static_over_conv_db | gain_db |
|---|---|---|---|---|---|---|---|---|
| tt | 0.3 | 4.51 | 7.52 | 1.462 | 1.366 | 12.76 | 9.26 | 25.93 |
| tt | 0.1 | 4.25 | 7.26 | 1.469 | 1.191 | 14.66 | 6.13 | 26.33 |
| ff_hot | 0.3 | 6.21 | 9.22 | 1.605 | 2.570 | 13.97 | 9.21 | 23.95 |
| ff_hot | 0.1 | 5.96 | 8.97 | 1.613 | 2.332 | 17.46 | 7.07 | 24.20 |
| ss_cold | 0.3 | 3.46 | 6.47 | 1.371 | 0.848 | 12.46 | 9.77 | 27.23 |

The source resistor gives 65 to 72 % of the ahead term and the LNA most of the rest. The input pair and first-stage loads of the Q TIA give 76 to 78 % of the behind term, which reaches 2.57 times the source's converted noise at ff_hot and 0.3 GHz LO. At ss_cold the held operating point converges with the 1 Tohm shunt of the bench, and ss_cold at 0.1 GHz LO was not run.

### 4.2 Seeded-noise check

`make noise-check` holds the estimate against transients of the clocked chain at tt and 0.3 GHz LO. Each case injects one seeded white-noise source (trrandom with a fixed seed, samples held for 83 ps, twice the clock's edge grid, or 1 ns for vcm) into the deck `benches/noise_check.sp`, whose top level is pocmix with a source placed between the bias block's vcm and the TIAs' vcm inputs. A test holds that top level equal to `cells/pocmix.spice` apart from that source. The same deck gives the held transfer of every source with an .ac run before its transient. The cases are listed in the following table.

| Case | Source | Density | Prediction |
|---|---|---|---|
| tone | -40 dBm at LO + LO/25 from the source | | G_conv from the source EMF to I |
| source | voltage in series with the 50 ohm source | 1000 x 4kT0 x 50 ohm | 2 k G_conv^2 S |
| slice_a, slice_b, slice_c | current into hr_core node sa, sb or sc | 2, 3 and 2 x 1e-18 A^2/Hz | 2 k w G_conv^2 S H^2 / H_s^2, w = 49/25 for A and C |
| vcm | voltage between the bias block's vcm and the TIAs | 4e-13 V^2/Hz | S H_Q^2, and at least 20 dB under the held figure on I |

H and H_s are the held transfers of the injected source and of the source EMF to I at the RF, and H_Q that of vcm to Q at LO/25. Each output spectrum, differential I and Q, is taken without a window from the last part of the run after 50 ns of settling, with its mean and slope removed, and averaged over 2 to 20 MHz. It must lie no more than 1 dB above its prediction, and in the vcm case at least 20 dB under the held figure on I. The spread given is one standard error of that mean, 1/sqrt(bins). A record shorter than 1.5 us never passes.

The cases run in parallel with one ngspice thread each (`make -j`, NOISE_JOBS), into `build/noise-check/`. The 0.2 us development runs took about 4 core-seconds a simulated ns, because every noise sample is a breakpoint, so one 1.5 us case needs close to two core-hours. NOISE_RECORD=0.2e-6 gives a short development run.

No 1.5 us case has been run, because one takes close to two core-hours, so the check has not passed yet. Development runs of 0.2 us, each with 4 bins in the band, gave the figures below, which `python3 -m pocmix.noise_check report build/noise-check` printed. The tone case measured G_conv = 20.84 dB, against 20.84 dB in the gain bench at tt and 0.3 GHz LO. The tone and source cases ran with 50 ps samples starting 13 ps late, before the sample grid was changed (`doc/failures/noise_check-breakpoints.md`), and the other cases with the samples given above.

| Case | Output | Measured (dB/Hz) | Prediction (dB/Hz) | Difference (dB) | Spread (dB) |
|---|---|---|---|---|---|
| source | I | -125.08 | -126.89 | +1.81 | 1.76 |
| source | Q | -126.79 | -126.89 | +0.10 | 1.76 |
| slice_a | I | -135.70 | -135.23 | -0.47 | 1.76 |
| slice_a | Q | -135.03 | -135.23 | +0.20 | 1.76 |
| slice_b | I | -131.80 | -133.68 | +1.88 | 1.76 |
| slice_b | Q | -133.64 | -133.68 | +0.04 | 1.76 |
| slice_c | I | -135.37 | -135.23 | -0.14 | 1.76 |
| slice_c | Q | -138.18 | -135.23 | -2.95 | 1.76 |

Every difference lies within two standard errors of zero, so these short records neither confirm nor refute the 1 dB bound. The vcm case lay 27.3 dB under its held figure on I (-143.97 dB/Hz) on I and 42.5 dB under it on Q. Its I spectrum falls by about 23 dB from 5 to 40 MHz, the shape of the baseband still settling after lo_rst, so the vcm reading on I is an upper bound set by the short record.

## 5 Documents

`doc/design_review.rst` holds the review of the plan and how each fault is covered. `doc/failures/` holds a short note on each design failure met on the way, with its cause and fix.
