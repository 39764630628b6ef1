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
     - noise bench nf_db, not met yet (case F1 below). The model's IIP3 is not
       built yet.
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
     - Self-correcting ring, D0 = NOR(Q0..Q6), with an equal dummy load on Q7.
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
     - ring bench, row ring_skew_ps, for the systematic part, which is not met yet
       (0.19 ps at tt). The model and a mismatch skew run are not built yet.
   * - R10
     - CI on 2 cores: 26 whole-chain transients of up to 8 CPU minutes take about
       80 minutes.
     - minor
     - Short transients in the noise and model benches, CPU time of each bench recorded.
     - CPU times in the README. The hr run takes about 15 minutes of one core, so
       the 8-minute budget is not met for it.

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
       without the schematic's wire-load estimates, so the row stays unmet until the
       extracted core is simulated.
     - test_post covers the rule. The configuration of kind analog for hr_core and
       a check of the 0.5 % LO line capacitance rule come with the layout and are
       not built yet.
   * - S3
     - pocmix_ctrl can end settle and raise ready before the bias has settled, since the
       frequency of clk is not given.
     - serious
     - pocmix_ctrl must specify its highest clk frequency and count settle for more
       than 2 us at it. The startup bench must use that shortest settle pulse.
     - The startup bench releases settle 5.12 us after the ramp end, 512 cycles at
       100 MHz, row startup_us. pocmix_ctrl is not built yet, and the rule stands
       with it on the pending list.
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
     - Open. The LNA load must stay low in impedance down to 4 MHz.
     - noise bench, row nf_db, on the pending list.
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
     - Open. The ring is one-hot again within eight clocks of the restart.
     - ring bench, row ring_onehot_cycles.
   * - F4
     - Startup bench at tt: the 50 ps release of settle kicked rf_out by 4.8 % and
       the TIA output common mode by 4.4 %, so settle_us read 5.32 us against 2 us.
     - serious
     - The blocks take settle through a slow-release buffer at the top level, whose
       fall has a time constant near 2 us.
     - startup bench at every corner, row startup_us.
