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

The table below gives the figures of the sign-off run `signoff run signoff/pocmix.toml` of RESULTS_RUN. Every figure comes from the schematic netlists with estimated wire loads, since no block is drawn yet. The worst corner is named where a row runs at several.

RESULTS_TABLE

The rows still open, with their reasons, are in `signoff/pending`, which CI prints after every run.

## 2 Pins

The pins of the analog macro are listed in the following table.

| Pin | Direction | Level |
|---|---|---|
| rf_in | input | LNA self-bias, about 0.52 V at tt, AC-coupled on the board (2.2 nF in every testbench) |
| clk_in | input | 0.8 to 2.4 GHz at 8 f_LO, about 0.6 V peak from 50 ohm, AC-coupled inside phase_gen |
| lo_rst | input | active high, CMOS level; while high, lo0 is held on and the clock net is held low |
| settle | input | active high, CMOS level; shorts the slice gate-bias and LNA bias resistors during start-up |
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

which prints the conversion gain, power and block currents and the harmonic rejection at 0.3 GHz LO. The tests and the sign-off run with

```
make check
```

which is the command that CI runs (`.ci/run` installs the Python packages first and prints `signoff/pending` at the end).

`signoff` is a tool that the project needs and does not contain. It runs the benches at the typical, slow and fast corners, with fixed-seed mismatch where a row asks for it, and holds every figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list. Python 3.11 with numpy, scipy and pytest serves the measurement package in `pocmix/`.

## 4 Testbenches

Each whole-chain bench includes `benches/chain.spice`, which feeds the RF through 50 ohm and 2.2 nF, the clock through 50 ohm with 10 % edges, and loads every output with its rated load. The following table lists the benches with the CPU time of one run at tt.

CPU_TABLE

The block benches `lna_block`, `bias_block` and `tia_block` run by hand with `make block DECK=lna_block`. `tia_block` also runs in sign-off for its latch test.

## 5 Documents

`doc/design_review.rst` holds the review of the plan and how each fault is covered. `doc/failures/` holds a short note on each design failure met on the way, with its cause and fix.
