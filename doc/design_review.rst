.. ---------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and how each is covered
.. ---------------------------------------------------------------------------

====================
pocmix design review
====================

1 Plan review
=============

The plan was reviewed before any circuit existed, by hand calculation and nodal
solutions only. Each fault below was shown with a failing case, and the plan was
changed. No limit was eased. The last column names the bench or test that covers
the fault now, or says that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - HR bench at every corner: 2 (LO + 12 MHz) - (3 LO + 9 MHz) lands on a 15 MHz HR5
       bin and reads as 2 (P - IIP3), about 44 dB at -30 dBm tones.
     - serious
     - Tones at LO + 12, 3 LO + 9 and 5 LO + 6 MHz, each at most -40 dBm.
     - hr bench tone plan; test_toneplan enumerates every product to fifth order.
   * - R2
     - Start-up at every corner: a 10 nF board capacitor behind about 100 ohm needs
       4.6 us to settle to 1 %, against 2 us.
     - serious
     - 2.2 nF board capacitor in every bench.
     - chain fixture of every whole-chain bench, and the startup bench at every
       corner, row startup_us.
   * - R3
     - Noise at 0.1 GHz LO: with one phase held, the slice gate-bias resistor noise
       (86 kohm behind 5 pF) adds about 3 dB at 4 MHz.
     - serious
     - 1 Mohm behind 10 pF, with a bypass that settle closes during start-up.
     - hr_core gate bias; noise bench prints its largest contributors.
   * - R4
     - Noise at tt: the estimate pays 6.2 dB for 41/20, and a matched inverter alone
       cannot give 12 to 14 dB, so the estimate reaches 7.0 to 7.7 dB.
     - serious
     - LNA at about 240 mS with its gain set by an rppd load to a decoupled replica
       of its self-bias level.
     - gain bench, row nf_db, met at every corner and both LOs (6.39 dB worst,
       make signoff on commit 89d5b19). The model bench takes the LNA's gain as
       built, and its IIP3 (row iip3_dbm, -16.27 to -11.65 dBm) misses -10 dBm
       with the transistor chain's (row R13).
   * - R5
     - Gain at ss_cold: inverter current set only by vdd - Vtn - abs(Vtp) leaves 0.01
       to 0.1 V of overdrive and the gain can fall below 18 dB.
     - fatal
     - LNA and slice currents set from ibias through replicas, NMOS and PMOS gates
       biased apart, L of 0.2 um or more.
     - gain bench at ss_cold, printing each block current.
   * - R6
     - Clock stopped for 1 us at ff_hot: identical TSPC flip-flops leak alike and the
       ring shifts all zeros or all ones for ever.
     - serious
     - Self-correcting ring. A token enters phase 0 only while the ring is empty, and
       a phase-7 token is dropped while another phase holds one. Both terms reach the
       d gate of phase 0 on inputs that are static in one-hot operation, so all eight
       d gates are identical.
     - ring bench at every corner, row ring_onehot_cycles.
   * - R7
     - ss_cold: the RF ripple on the nodes adds up to 0.29 V and the switches cut off on
       positive peaks at 0.25 V output swing.
     - serious
     - Output swing rated from simulation, tones at most -40 dBm.
     - gain bench prints the least switch overdrive of the run.
   * - R8
     - tt nominal: slice output resistance leaves HR3 at 68 to 71 dB, not 76 dB.
     - minor
     - Budget about 70 dB systematic, slice L of 0.2 um.
     - hr bench at nominal, rows function_typical and function_corners.
   * - R9
     - Model at tt and ff_hot: with 0.3 ps of LO skew the HR3 advantage is 9 to 14 dB
       against 15 dB.
     - serious
     - Edge skew below 0.15 ps random and 0.1 ps systematic, at most two stages from
       flip-flop to switch, sigmas from the kit.
     - ring bench, row ring_skew_ps, for the systematic part (met at every corner and
       both clocks). Model bench, row hr3_advantage_db: 29.6 to 34.0 dB, met, with
       sigmas from the kit's mismatch parameters and simulated sensitivities. The
       random edge skew that the model derives is 0.22 to 0.67 ps, above the
       0.15 ps budget, which is not covered (case M1).
   * - R10
     - CI on 2 cores: 26 whole-chain transients of up to 8 CPU minutes take about
       80 minutes.
     - minor
     - Short transients in the noise and model benches, CPU time of each bench recorded.
     - CPU times in the README. An hr run takes about 7.5 minutes of one core on
       the 6 MHz tone grid, and the whole sign-off run about 232 core-minutes and
       53 minutes on eight cores (make signoff on commit 89d5b19), which misses the
       aim and the 45-minute bar. Not covered.

2 Second review
===============

A second reading of the plan and the specification, again without simulation,
found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ss_cold with both TIA outputs at vdd: the PMOS pair is cut off, the output
       stage turns off and CMFB on the first-stage loads has no current to steer. A
       start-up row that measures settling to the node's own final value passes.
     - serious
     - The CMFB sets the whole output pull-up current, so the pull-up turns off when
       the outputs start high and the output NMOS devices pull them down. Steering
       devices return the tail current to the first stage when the inputs are high.
     - tia_block bench starts with both outputs at vdd at every corner, row
       tia_latch_recovered. The second run of the startup bench holds all four
       outputs at vdd through the supply ramp, and every final value must lie within
       5 % of the operating point, row startup_us.
   * - S2
     - The binding HR row can pass on the schematic core, though it asks for the
       extracted one, and a drawn core with one heavier LO line would go unseen.
     - serious
     - A mismatch sample of the hr bench prints hr_worst_db only when hr_core comes
       with the extracted wire capacitors, so the row stays unmet until the
       extracted core is simulated.
     - test_post covers the rule. signoff/hr_core.toml, of kind analog, holds the
       drawn core to DRC, LVS and row lo_cap_spread_pct (0.5 %), and its fault
       lo_line_load loads one LO line.
   * - S3
     - pocmix_ctrl can end settle and raise ready before the bias has settled, since the
       frequency of clk is not given.
     - serious
     - pocmix_ctrl must specify its highest clk frequency and count settle for more
       than 2 us at it. The startup bench must use that shortest settle pulse.
     - pocmix_ctrl counts settle for 512 cycles of clk, at most 100 MHz, row
       ctrl_bench_failures, and its fault ctrl_settle_count counts one cycle short.
       The startup bench runs pocmix_ctrl in Icarus at 100 MHz and reads the
       settle release, 5.155 us after the ramp end, from the simulated pin, row
       startup_us.
   * - S4
     - No bench measures the 50 ohm match, and the noise row pushes R_F up and away
       from it.
     - serious
     - The match bench prints the worst S11 at the RF pin from 0.1 to 0.312 GHz at
       every corner, and the 0.05 to 1.5 GHz figure of the plan as a stretch row.
     - rows s11_band_db and s11_wide_db.
   * - S5
     - The load on the outputs is not specified, so TIA stability is shown for an
       arbitrary load.
     - serious
     - The rated load of each output pin is at most 2 pF to ground and at least
       10 kohm to the common mode. Every whole-chain bench applies it.
     - loop bench runs every loop with the rated load and unloaded, row
       phase_margin_deg.

3 Found in simulation
=====================

The first whole-chain runs showed the cases below, which neither review found.
Each has a note with its cause among the design failures.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Noise run at tt: the LNA gains 3.7 dB more at 12 MHz than at 312 MHz, because
       its load capacitor has its corner near 17 MHz, so the static gain and the
       estimate grow by that much. At 4 MHz the excess is 7.7 dB.
     - serious
     - Superseded by the estimate of R11, which reads the noise ahead of the
       switches at the RF and no longer scales the held figure by the static gain.
       The LNA load is unchanged.
     - gain bench, row nf_db, met at every corner and both LOs. The first cut's
       figure, which still carries the excess, is printed as nf_first_cut_db and
       not judged.
   * - F2
     - Noise and loop benches: with lo_rst held and the clock stopped, every LO line
       sat high in the operating point, and at ss_cold the operating point of
       phase_gen did not converge.
     - serious
     - lo_rst holds the clock net low and sets every qn through small static
       devices, so lo0 alone is high in DC.
     - noise, loop and match benches at every corner.
   * - F3
     - Clock stopped for 1 us at ff_hot: several LO lines are high at once while the
       ring recovers, which joins baseband nodes through their switches.
     - minor
     - A 0.15 um by 10 um NMOS holds the input latch node of every flip-flop low, so
       the ring keeps its state through the stop (no clock lost at ff_hot).
     - ring bench, row ring_onehot_cycles.
   * - F4
     - Startup bench at tt: the 50 ps release of settle kicked rf_out by 4.8 % and
       the TIA output common mode by 4.4 %, so settle_us read 5.32 us against 2 us.
     - serious
     - The blocks take settle through a slow-release buffer at the top level, whose
       fall has a time constant near 2 us.
     - startup bench at every corner, row startup_us.

4 Review of the first cut
=========================

The first cut was read and its benches were run again at the corners where they
were worst. Each finding below changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Noise at tt and 0.3 GHz LO: scaling the whole held-run figure by
       G_static/G_conv charges the source's own noise the gain ratio, so a noiseless
       receiver reads 6.2 dB and the first cut 12.6 dB.
     - serious
     - Each contributor is read where it acts: ahead of the switches at the RF on I,
       as a ratio to the source, times the folding of the 29:41:29 staircase; behind
       them on Q at LO/25, referred through the conversion gain. Double-sideband.
     - gain bench, row nf_db at every corner and both LOs; test_noise. make
       noise-check passed with 1.5 us records on commit a9def41 (schematic core):
       source case 0.16 to 0.18 dB under its prediction (outside CI).
   * - R12
     - Noise at ff_hot: the TIA's differential noise is the largest term, so any
       gain given up for IIP3 comes out of a 0.7 dB margin.
     - serious
     - Behind-the-switch noise held to 2.5 times the source's converted noise.
     - gain bench, row nf_db. A doubled TIA input stage, tried to make room for a
       lower node resistance, rang at start-up and was taken out (failure note on the
       doubled TIA stage).
   * - R13
     - iip3 at tt: the -25 dBm tones compress the output; at -40 dBm the chain gives
       -11.2 and -12.9 dBm, set by the slices, switches and nodes.
     - serious
     - Two tones at -40 dBm, an own binding row at tt, less LNA gain and more slice
       current.
     - iip3 bench, row iip3_transistor_dbm, not met: -12.55 dBm with the extracted
       core on commit b0ae98b. Seventeen recorded runs show that
       the plan's trade of LNA gain for slice current does not help, because the
       slices' output conductance, not their transconductance, sets the products
       (failure note on the chain IIP3). The row stays on the pending list.
   * - R14
     - hr at tt: the front end passes the 3 LO and 5 LO tones 2 to 5 dB weaker, so HR
       reads better than the mixer rejects.
     - minor
     - The hr bench prints the front end's gain at 3 LO and 5 LO relative to LO and
       HR with that roll-off taken out.
     - hr bench (front_hr3_db, front_hr5_db and the hr*_mixer_db figures); test_post.
   * - R15
     - CI on 2 cores: the sign-off run took about 270 core-minutes.
     - serious
     - The whole run within 200 core-minutes and 45 minutes on 8 cores.
     - The README records each bench's CPU and the run's total.
   * - R16
     - hr at tt: a 72 dB rejection was never shown to be converged at the loose
       integration setting of the chain transients.
     - minor
     - Checked at review (72.44 against 72.53 dB). make converge repeats it on the
       extracted core.
     - make converge on the extracted core at tt and 0.3 GHz LO: worst HR 67.88 dB
       at the chain's setting and 67.82 dB with gear at reltol 1e-4 and half the
       step, every figure within 0.16 dB (outside CI).
   * - R17
     - Core area: the 14 slice coupling capacitors of 10 pF outweigh the 80 pF of
       nodes.
     - minor
     - slice_bias apart from hr_core, coupling sized for the RF.
     - slice_bias holds fourteen 3 pF couplings behind 1 Mohm, and hr_core holds
       only the slices, switches and node capacitors (0.0731 mm2 drawn). gain bench
       at tt and 0.3 GHz LO: 25.58 dB and nf_db 4.70 dB on the schematic. A
       coupling of 4 pF behind 1.4 kohm, tried earlier for IIP3, cost 1.6 dB of
       gain, because the fourteen bias resistors together load the LNA output
       with about 100 ohm.

5 Review of the revised plan
============================

A reviewer who had no part in the plan read the revised plan and the first cut's
figures and worked cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Noise at ff_hot and 0.1 GHz LO: phase 0 leaves the I- nodes floating, so the
       held run turns common-mode noise into I.
     - serious
     - The behind term is read on Q, where the held network's symmetry cancels
       common mode.
     - gain bench, nf_db. The vcm case of make noise-check, 1.5 us, lay 44.7 dB
       under the held figure on I (outside CI).
   * - V2
     - Noise: the held run reads the independent slice noise 1.40 times low.
     - serious
     - A and C slices and their gate networks count 49/25 times their held value.
     - test_noise. The slice cases of make noise-check, 1.5 us, lay 1.35 dB under
       to 0.43 dB over their predictions (outside CI).
   * - V3
     - Start-up at ss_cold: a TIA bias filter needs 2.3 us against 2 us, and tia had
       no settle input.
     - serious
     - tia takes settle, which shorts its tail-bias filter during start-up.
     - startup bench at every corner, row startup_us.
   * - V4
     - CPU: the hr runs alone take 128 of the 200 core-minutes.
     - serious
     - Noise runs in the gain bench, start-up with the clock stopped, faults on short
       benches, the hr window on a 6 MHz grid.
     - README, CPU of each bench; test_toneplan clears the 6 MHz tone plan.
   * - V5
     - Noise at ff_hot: ngspice heats the source resistor, so the ahead term reads
       19 % low.
     - minor
     - The source resistor is held at 290 K.
     - chain fixture; gain bench.
   * - V6
     - Layout: a capacitance-only extraction cannot see LO-line resistance.
     - minor
     - Every LO line drawn alike, the script prints each line's resistance.
     - make layout prints 9.207 ohm for each of the eight lines of the 72 um
       switches (spread 0.000 ohm, limit 0.4 ohm). Their extracted
       capacitances agree within 0.075 %, row lo_cap_spread_pct of the hr_core
       configuration, which the layout fault lo_line_load (lo3 drawn 0.2 um
       wider, 0.75 %) fails.
   * - V7
     - The first cut's noise note quoted 6.2 dB for a noiseless receiver, while the
       measured G_static/G_conv is 9.3 dB at tt.
     - minor
     - The bench prints the measured ratio beside that figure.
     - gain bench, static_over_conv_db.

6 Found with the model
======================

The model bench and its fault showed the cases below. Each names the run that
showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Model bench at every corner, 0.3 GHz LO: the random skew of each LO edge,
       from the kit's threshold sigma and the simulated sensitivity of six devices
       of the flip-flop output and the phase driver, is 0.34 ps (rise) and 0.45 ps
       (fall) at tt and up to 0.67 ps at ss_cold, against 0.15 ps.
     - serious
     - None yet. Larger devices in the qn stage and the first driver stage cost
       edge speed and move the non-overlap gap, whose row is already missed.
     - Not covered (failure note on the random edge skew). hr_worst_db is met at
       57.7 dB, its stretch row is not, and the advantage row holds.
   * - M2
     - Model at every corner: the single-stage 1:sqrt(2):1 mixer of the comparison
       reads 33 dB with no mismatch, because each group's output admittance takes a
       phase-dependent share of its current.
     - minor
     - The comparison keeps the same switches, phases and node loads, as the
       specification asks, and states the single-stage nominal figure beside its
       median.
     - model bench, hr3_single_stage_nominal_db; test_model.
   * - M3
     - Model fault: one summing unit 40 % wide moved the median HR3 of this design
       by 4 dB, because the first stage has already taken about 30 dB off the
       third harmonic, so no model row failed.
     - minor
     - The planted fault wires one unit to the neighbouring node, which takes the
       advantage to 11.1 to 13.0 dB.
     - fault rnet_unit_node, row hr3_advantage_db.
   * - M4
     - Model at every corner: the model's nominal HR of this design lies 2 to 14 dB
       above the hr bench's nominal figure for the mixer alone (74.7 against
       60.4 dB at ss_cold), so its median of this design may read high.
     - serious
     - None yet. The model is held to the transistors on gain (within 0.59 dB)
       and intercept (within 0.53 dB at tt), not on HR.
     - Not covered.


7 Review of the third release
=============================

The third release was read again at review on its landed netlists, with its
benches run at points that the sign-off run does not visit. The findings and
the fix in the plan are listed below with what covers each in this release.
A finding whose fix is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - iip3 bench at ss_cold, 0.3 GHz LO: -19.0 dBm on both products against
       -10 dBm, the model 2.7 dB above it, and the agreement judged at tt
       alone.
     - serious
     - The model bench's chain transient at 0.3 GHz LO is the two-tone
       transient at every corner, and the front end is redesigned in three
       recorded attempts (failure notes on iip3 attempts 1 to 3).
     - Row iip3_transistor_dbm at every corner, read from 30 ns on I: it
       passes there, but fails -10 dBm at ss_cold once settled (-10.67 dBm
       from 120 ns, README section 4.3); rows iip3_dbm and
       model_iip3_agreement_db (pending, the model's slice part).
   * - T2
     - Held operating point: slice NMOS 0.18 V above its saturation voltage,
       switch R_on 67 ohm at ss_cold.
     - serious
     - Slice NMOS four times wider on a constant-gm bias, 72 um switches
       with phase_gen's last stage 1.75 times wider, the LNA and the slices
       on beta multipliers at K = 16.
     - gain bench prints slice_headroom_v and switch_overdrive_v at every
       corner; README section 4.3 gives R_on and the gain over the corners.
   * - T3
     - vdd_mix 30 mV off vdd_bb moves the slice outputs to 0.28 or 0.55 V, and
       the replica's own mismatch is worth about 130 uA.
     - serious
     - A servo senses the rnet tie nodes and sets vbp, its diode on vdd_mix.
       The replica is gone.
     - supply bench, row slice_cm_error_mv at every corner; loop bench
       (slice_cm and slice_cm_settle); startup bench (slice_cm and servo
       nodes).
   * - T4 to T9, T11
     - LO edges, the honest single-stage reference, settled HR, operating
       points of other draws, the model's HR against the transistors, time to
       ready.
     - serious and minor
     - Planned for the release that retimes the LO edges.
     - Not covered yet.
   * - T10
     - Bias PMOS tail in triode, TIA output stage current against its comment,
       CMFB reference 19 mV from triode at ff_hot.
     - minor
     - The bias tail went with the servo redesign, and every biased device of
       the servo and of the constant-gm reference is saturated at the three
       corners. The TIA's output stage comment gives its spread over the
       corners, its CMFB tail is 16 uA, which puts the reference device
       0.14 V above saturation at ff_hot, and the lower halves of its
       self-cascoded composites say that they run in triode.
     - Operating points read at the three corners with the held chain;
       tia_block prints output_stage_ma.
   * - T12
     - .ci/run took 331.7 minutes of user CPU and 68.8 minutes on 8 cores.
     - serious
     - One two-tone transient a corner in the model bench, iip3 and
       model_iip3 out of the sign-off run, the faults on short benches
       (tia_block and model_draws), and the chain transients at trtol 50 with
       a 40 ps step cap, held by make converge.
     - README CPU table, from the time of .ci/run on a clean clone.
   * - U1
     - With each edge made by the clock, a stopped clock leaves no phase held.
     - serious
     - lo_rst holds phase 0 in the present phase_gen; the retimed one must too.
     - supply bench, supply_phase0_held at every corner.
   * - U2
     - 0.1 GHz LO window of 16.67 LO periods.
     - serious
     - Low LO end read at 102 MHz. Not built yet.
     - Not covered yet.
   * - U3
     - 25 whole-chain transients leave too little CPU for the rest.
     - serious
     - As T12.
     - README CPU table.
   * - U4
     - The tones' second-order product at the slice gates and the slice
       common-mode loop through the 50 kHz gate pole.
     - serious
     - The model bench prints the gate voltage at the tone spacing and its
       share of the products; the loop bench runs the new loop with settle
       high and low. With the slices in moderate inversion the share
       estimate no longer stays small (README section 4.3).
     - model bench at 0.3 GHz LO; loop bench.
   * - U5
     - ff_hot noise with node resistance at 100 ohm, LNA power.
     - serious
     - Node resistance stays at 200 ohm; the gain reads 26.1 dB at ff_hot
       and 0.3 GHz LO, the noise figure 5.13 dB there, and the LNA draws
       13.7 mW at tt.
     - gain bench nf_db and power_mw; README section 1.
