.. ---------------------------------------------------------------------------
.. datasheet.rst  pocmix harmonic-rejection downconverter, IHP SG13G2
.. ---------------------------------------------------------------------------

=================================================
pocmix harmonic-rejection downconverter datasheet
=================================================

1 Description
=============

pocmix is a downconverter for the receiver of a software-defined radio on IHP
SG13G2. It takes an RF input for LO frequencies of 0.1 to 0.3 GHz and delivers
differential I and Q baseband voltages. The 3rd and 5th LO harmonics are
rejected in two polyphase stages. Seven unit inverter slices, grouped 2:3:2,
drive three eight-path switch sets clocked 45 degrees apart onto eight
capacitor nodes, and two TIAs sum three adjacent nodes each through rppd
conductances 5:7:5. The product of the two weightings is 29:41:29, close to the
1:sqrt(2):1 of a single-stage mixer. A gain error in one slice scales all eight
of that slice's paths alike, so the second stage rejects it again.

.. code-block:: text

    rf_in -> lna -> slice_bias -> 7 slices (A=2, B=3, C=2) -> 3 x 8 switches -> bb0..bb7 (8 x 10 pF)
                                          ^ lo0..lo7  \_______________ hr_core (drawn) _______/
    clk_in (8 f_LO) -> phase_gen ---------+                   rnet 5:7:5 (8 groups, 17 units a node)
    lo_rst ---------/                                               |                |
    ibias, settle -> bias (vcm, vbn, vbp, block currents)        tia (I) -> i_p i_n  tia (Q) -> q_p q_n

    clk (10 to 100 MHz), rst_n, enable -> pocmix_ctrl -> settle, lo_rst, ready

The blocks are transistor-level SPICE on sg13_lv devices, rppd resistors and
cap_cmim capacitors. A ring of eight TSPC flip-flops clocked at 8 f_LO makes
the eight 12.5 % phases. hr_core, which holds the slices, the 24 switches and
the node capacitors, is drawn and extracted. pocmix_ctrl, the start-up
sequencer, is synthesisable SystemVerilog placed and routed with the kit's
standard cells outside the analog macro.

2 Pins
======

The pins of the analog macro are listed in the following table.

========================  =========  ==================================================================
Pin                       Direction  Level
========================  =========  ==================================================================
rf_in                     input      LNA self-bias, about 0.46 V at tt; AC-coupled on the board
clk_in                    input      8 f_LO, 0.8 to 2.4 GHz, about 0.6 V peak from 50 ohm, AC-coupled
lo_rst                    input      active high, CMOS level; holds lo0 on and the clock net low
settle                    input      active high, CMOS level; bypasses the bias filters at start-up
ibias                     input      20 uA sunk by the IP
i_p, i_n, q_p, q_n        output     common mode vcm (vdd/3)
vdd_rf                    supply     LNA
vdd_mix                   supply     slices
vdd_bb                    supply     TIAs and bias
vdd_lo                    supply     phase generator
vss                       ground
========================  =========  ==================================================================

The ports of pocmix_ctrl are listed in the following table.

========  =========  =================================================================
Port      Direction  Function
========  =========  =================================================================
clk       input      10 to 100 MHz
rst_n     input      active low, asserted asynchronously, released synchronously
enable    input      asynchronous, through a two-stage synchroniser
settle    output     to the settle pin; high in reset and while enable is low
lo_rst    output     to the lo_rst pin; high in reset and while enable is low
ready     output     high once the start-up sequence is complete
========  =========  =================================================================

3 Operating conditions
======================

The characteristics of section 4 hold under the conditions in the following
table.

===========================================  ===============================================
Condition                                    Range
===========================================  ===============================================
Supply, each of the four pins                1.14 to 1.26 V
Temperature                                  -20 to 85 C
LO frequency                                 0.1 to 0.3 GHz
clk_in                                       8 f_LO, edges of 10 % of its period
RF source                                    50 ohm, through a 2.2 nF board capacitor
Load on each output pin                      at most 2 pF to ground, at least 10 kohm to vcm
RF tones for the rated figures               at most -40 dBm each
pocmix_ctrl clock                            10 to 100 MHz
===========================================  ===============================================

clk_in may stop only while lo_rst is high. A stop with lo_rst low leaves the
ring to recover on the next edges, and at ff_hot several LO lines can then be
high at once and join baseband nodes through their switches. After a stop of
1 us the ring is one-hot again within 2 clock cycles at every corner (row
ring_onehot_cycles, at most 8). settle must stay high for at least 2.6 us after
the supplies reach their level (2.556 us at ss_cold, section 7). pocmix_ctrl holds it for 512 cycles of its
clock, 5.12 us at 100 MHz.

4 Electrical characteristics
============================

The figures in the following table come from ``.ci/run`` on a clean clone of
commit 2ec3271, which ran ``signoff run`` on the two configurations of the
project on 2026-12-21. Each gives the worst value over the corners tt (1.20 V, 27 C),
ss_cold (1.14 V, -20 C, resistors and capacitors wcs) and ff_hot (1.26 V, 85 C,
bcs) and the corner where it occurs. The source column says whether a figure
comes from the model, from a transistor simulation with the drawn core
extracted (the other blocks schematics), from one on schematics alone, or from
the logic flow. Limits in parentheses are the project's own rows, and a row
marked stretch gates nothing.

=====================================================  ==============  ====================  ===================  ================
Characteristic                                         Limit           Worst                 At                   Source
=====================================================  ==============  ====================  ===================  ================
Conversion gain, RF pin to differential I (dB)         at least 18     23.88                 ss_cold, 0.3 GHz LO  extracted core
Model against transistor gain (dB)                     at most 1       0.45                  ff_hot, 0.1 GHz LO   model
Worst HR3 and HR5, five mismatch seeds (dB)            at least 45     55.05                 tt, seed 3           extracted core
Same, stretch (dB)                                     at least 60     55.05                 tt, seed 3           extracted core
Worst HR3 and HR5, nominal devices (dB)                at least 45     71.02                 ss_cold              extracted core
Median HR3 advantage over a single-stage mixer (dB)    at least 15     31.09                 ss_cold              model
Noise figure, DSB estimate from 50 ohm (dB)            at most 7       5.13                  ff_hot, 0.3 GHz LO   extracted core
In-band IIP3, model (dBm)                              at least -10    -15.23                ss_cold              model
In-band IIP3, transistor chain, two tones (dBm)        (at least -10)  -9.76, unsettled      ss_cold              extracted core
Model IIP3 against the transistor chain (dB)           (at most 2)     5.48                  ss_cold              model
Supply power (mW)                                      at most 40      30.93                 tt, 0.3 GHz LO       extracted core
Least phase margin of every loop (deg)                 at least 45     52.06                 ff_hot               extracted core
Start-up, ramp end to 1 % on every bias node (us)      at most 2       2.556                 ss_cold              extracted core
Worst S11 at the RF pin, 0.1 to 0.312 GHz (dB)         (at most -10)   -10.49                ss_cold              extracted core
Worst S11, 0.05 to 1.5 GHz (dB), stretch               (at most -10)   -3.91                 ff_hot               extracted core
LO one-hot after a 1 us clock stop (cycles)            (at most 8)     2                     ss_cold, 3 GHz       schematic
LO non-overlap gap (ps)                                (5 to 25)       26.88                 ss_cold, 2.4 GHz     schematic
LO edge, 20 to 80 % (ps)                               (at most 40)    36.57                 ss_cold, 2.4 GHz     schematic
LO systematic phase spacing error (ps)                 (at most 0.1)   0.026                 ff_hot, 3 GHz        schematic
Slice common mode against vcm (mV)                     (at most 10)    1.96                  ff_hot               extracted core
LO line capacitance spread, drawn core (%)             (at most 0.5)   0.075                 one extraction       extracted core
pocmix_ctrl testbench failures                         at most 0       0                     Icarus               logic
pocmix_ctrl setup slack, slow and fast, 5 % derate     at least 0      6.171 ns              slow                 routed logic
pocmix_ctrl hold slack, slow and fast, 5 % derate      at least 0      0.215 ns              fast                 routed logic
pocmix_ctrl route violations                           at most 0       0                     detailed route       routed logic
=====================================================  ==============  ====================  ===================  ================

Four rows are missed and stand on the pending list of the sign-off
configuration with their reasons: the in-band IIP3 of the model and its
agreement with the transistor chain, the start-up time at ss_cold, and the
non-overlap gap at ss_cold and 2.4 GHz (section 9). The transistor chain's
two-tone intercept fails -10 dBm at ss_cold once its record has settled. The
bench reads it from 30 ns, before settling, so its figures (-9.76 dBm at
ss_cold, -7.07 at tt, -6.32 at ff_hot) read high. Read from 120 ns on the
worse of I and Q, the same deck gives -10.67 dBm at ss_cold, -8.14 at tt and
-7.57 at ff_hot (the model bench's chain deck on commit 4470f42, which has the
netlists of commit 2ec3271, run again by hand with a 287 ns record).
The gain and noise figure against LO frequency and corner are given in the
following table, from the clean-clone run of commit 2ec3271.

=========  ========  =========  ==========  ==================  =============
Corner     LO (GHz)  Gain (dB)  Model (dB)  Noise figure (dB)   Model NF (dB)
=========  ========  =========  ==========  ==================  =============
tt         0.1       25.86      25.50       4.38                4.55
tt         0.3       25.30      25.18       4.84                4.91
ss_cold    0.1       24.80      24.41       4.27                4.45
ss_cold    0.3       23.88      23.81       4.92                4.97
ff_hot     0.1       26.46      26.06       4.78                4.97
ff_hot     0.3       26.15      25.99       5.13                5.21
=========  ========  =========  ==========  ==================  =============

.. image:: gain.png
   :alt: conversion gain against LO frequency at three corners, transistors and model

The nominal HR and the five mismatch seeds at 0.3 GHz LO are drawn below. The
front end passes the 3 LO and 5 LO tones 3.5 to 8.3 dB weaker than the reference,
which the hr bench prints, so the mixer alone rejects that much less.

.. image:: hr_seeds.png
   :alt: HR3 and HR5 on I and Q of five seeds at tt and the nominal runs at three corners

The two-tone output spectrum of the model bench's chain transient at tt is
drawn below, with the tones at LO + 12 and LO + 18 MHz and their third-order
products at 6 and 24 MHz, in the bench's window from 30 ns, before the chain
has settled.

.. image:: two_tone.png
   :alt: two-tone output spectrum at tt

5 Noise
=======

ngspice has no periodic noise analysis, so the noise figure is an estimate.
The gain bench holds phase 0 and runs .noise at the RF on I and at LO/25 on Q.
Noise ahead of the switches is counted as a ratio to the source's own noise
at the RF, folded by the LO harmonics of the 29:41:29 staircase (k = 1.053),
and noise behind them is referred to the input through the conversion gain
measured in the same bench. The figure is double-sideband. The largest
contributors at tt and 0.3 GHz LO are drawn below. The source resistor gives
72.6 % of the ahead term and the LNA most of the rest, and the input pair and
loads of the TIA give most of the behind term.

.. image:: noise.png
   :alt: largest noise contributors ahead of and behind the switches

The estimate was held against transients of the clocked chain with seeded
white noise (``make noise-check``, 1.5 us records, on commit a9def41 with the
schematic core of the second release; it was not run on this release's front
end). The source case lay 0.16 dB under its prediction, the three
slice-group cases between 1.35 dB under and 0.43 dB over, with a spread of
0.75 dB, and noise injected on vcm lay 44.7 dB under its held figure on I. The
check does not run in CI. The model's noise figure, built from the LNA's noise
factor, the slices' noise current and the TIAs' output noise, lies 0.05 to
0.2 dB above the estimate at every corner and LO (table of section 4).

6 Model and the single-stage mixer
==================================

The model (``pocmix/model.py``) solves the switched network as a periodic
linear system between switch edges. It takes the LNA's gain, noise factor and
intercept, each unit slice's transconductance, output admittance, noise and
intercept, the switches' conductance, the capacitance of each switch set, the
non-overlap gap and edge slopes of the LO, the node capacitance, every summing
resistor and the TIAs' transimpedance, input admittance, noise and intercept
from block simulations at the corner of each run. Its conversion gain lies
within 0.45 dB of the transistor chain at every corner and both LOs. Its
intercept reads 4.7 to 5.5 dB under the two-tone figure of the transistors at
tt and ss_cold and 2.0 dB under it at ff_hot, taken against the transistor
figure read before settling, because its slice part comes from a held deck
that the slices in moderate inversion no longer follow (section 9).

The single-stage mixer of the comparison has the same switches, phases, node
capacitors and node loads, and seven units of slice area in three slices
weighted 1:sqrt(2):1. Its I output is node 0 less node 4. The sigmas come from
the kit's mismatch parameters, scaled by each device's area, and from
simulated sensitivities. The following table gives them with the medians of
200 seeded draws of each design at 0.3 GHz LO.

==========================================  ======  ========  ========
Figure                                      tt      ss_cold   ff_hot
==========================================  ======  ========  ========
Unit slice gm sigma (%)                     0.71    0.88      0.55
Switch threshold sigma (mV)                 1.28    1.28      1.28
LO rise edge sigma (ps)                     0.41    0.71      0.28
LO fall edge sigma (ps)                     0.41    0.63      0.29
Median HR3, this design (dB)                65.46   63.36     64.97
Median HR3, single-stage (dB)               30.93   32.27     29.55
Advantage (dB)                              34.53   31.09     35.42
Nominal HR, this design (dB)                70.07   73.37     67.13
Nominal HR3, single-stage (dB)              31.09   32.52     29.65
==========================================  ======  ========  ========

.. image:: hr3_draws.png
   :alt: cumulative HR3 of 200 draws of both designs at tt

The single-stage mixer stays near 30 to 33 dB with no mismatch at all. Each group's
output admittance (the slices' output resistance, about 2.5 kohm a unit, and
the capacitance of the slices and of their switch set, 0.34 pF for group A and
0.37 pF for group B)
takes a share of the group's current that depends on the node voltage that
the group sees, and groups A and C see it 45 degrees apart from group B. The
1:sqrt(2):1 weights then no longer hold at the nodes, while in this design the
first stage's error is rejected again by the second. On the model's test mixer
with parameters near those at tt, the single-stage HR3 is 33.1 dB with both
parts of that admittance, 37.7 and 39.2 dB with one of them, and above 100 dB
with neither.

The model's nominal HR of this design lies from 1.5 dB under to 6.8 dB above
the hr bench's worst nominal figure for the mixer alone (70.3, 66.6 and
68.7 dB at tt, ss_cold and ff_hot); in the previous release it lay 2 to 14 dB
above, and the cause of that difference has not been found (section 9).

7 Start-up and control sequence
===============================

pocmix_ctrl holds settle and lo_rst high in reset and while enable is low. Its
latencies count from the first rising clk edge at which the synchroniser
samples enable high, as given in the following table.

==============  =================  ================
Output          After edge         At 100 MHz
==============  =================  ================
settle falls    E0 + 512           5.12 us
lo_rst falls    E0 + 520           5.20 us
ready rises     E0 + 536           5.36 us
==============  =================  ================

When enable falls, settle and lo_rst rise and ready falls within 3 cycles. The
startup bench runs pocmix_ctrl itself in Icarus through ngspice's d_cosim,
with clk at 100 MHz and clk_in stopped. After the 1 us supply ramp every bias
node is within 1 % of its final value after 1.501 us at tt, 2.556 us at
ss_cold and 1.322 us at ff_hot, so the 2 us row is missed at ss_cold (section
9). settle lasts 512 clk cycles, so ready rises 5.36 us after the ramp at
100 MHz and 53.6 us at the 10 MHz minimum clock. The self-checking testbench compares the RTL
with a reference model of the sequence over 172446 checks with random enable
pulses and resets, and the stock OpenROAD flow routes it at 100 MHz with the
slack of section 4.

8 Drawn core
============

hr_core measures 336 x 216 um (0.0726 mm2), of which the 32 capacitor units
take 0.053 mm2. Each node capacitor is four 2.5 pF units in a common-centroid
array. The slices stand in the order A B C B C B A with a dummy at each end.
Every LO line runs straight on one Metal3 track past its three switches, with
the same width, length and via count. The eight lines measure 9.207 ohm each
from their geometry and their extracted capacitances agree within 0.075 %. The
core is clean in the kit's DRC and matches its schematic in LVS.

.. image:: hr_core.png
   :alt: drawn hr_core

9 Not covered
=============

The items below are not met or not shown.

* The model's in-band IIP3 misses -10 dBm at ss_cold (-15.23 dBm) and tt
  (-11.73 dBm). The transistor chain also fails -10 dBm at ss_cold once its
  record has settled (-10.67 dBm from 120 ns, section 4). The model lies 2.0
  to 5.5 dB under the transistor chain, figures taken against the transistor
  figure read before settling.
* Start-up takes 2.556 us at ss_cold against 2 us. The slice common-mode
  servo's fast path runs slower than the 2 us needs, because faster it fell
  into a limit cycle with the TIAs' common-mode loops.
* The conversion gain reads 25.3 to 26.5 dB at tt and ff_hot, above the plan's
  25 dB, although flatter than in the previous release.
* The LO non-overlap gap reaches 26.88 ps at ss_cold and 2.4 GHz against
  25 ps, after three recorded trims.
* The five-seed HR misses the 60 dB stretch row. The random LO edge skew that
  the model derives from the kit is 0.28 to 0.71 ps over the corners, above the
  plan's 0.15 ps. Its sensitivity run offsets six devices per edge and not the
  flip-flop's inner stages, so it is a lower bound.
* The model's nominal HR lies above the transistor chain's mixer figure, so its
  two-stage median may read high. It is held to the transistors on gain and
  intercept only.
* The noise figure is an estimate from .noise with one phase held. The blocks other than hr_core are
  simulated from their schematics with estimated wire loads. Crossed corners
  were run once per block outside CI, on an earlier netlist.
* Wide-band S11 (0.05 to 1.5 GHz) reaches -3.9 dB, a stretch row.
