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
     - chain fixture of every whole-chain bench. The startup bench is not built yet.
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
     - noise bench nf_db. The model's IIP3 is not built yet.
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
     - ring bench skew_ps for the systematic part. The model and a mismatch skew run
       are not built yet.
   * - R10
     - CI on 2 cores: 26 whole-chain transients of up to 8 CPU minutes take about
       80 minutes.
     - minor
     - Short transients in the noise and model benches, CPU time of each bench recorded.
     - CPU times in the README.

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
     - See the closing section of this document.
     - See the closing section of this document.
   * - S2
     - The binding HR row can pass on the schematic core, though it asks for the
       extracted one.
     - serious
     - See the closing section of this document.
     - See the closing section of this document.
   * - S3
     - pocmix_ctrl can end settle and raise ready before the bias has settled, since the
       frequency of clk is not given.
     - serious
     - See the closing section of this document.
     - See the closing section of this document.
   * - S4
     - No bench measures the 50 ohm match, and the noise row pushes R_F up and away
       from it.
     - serious
     - See the closing section of this document.
     - See the closing section of this document.
   * - S5
     - The load on the outputs is not specified, so TIA stability is shown for an
       arbitrary load.
     - serious
     - See the closing section of this document.
     - See the closing section of this document.
