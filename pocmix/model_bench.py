# ---------------------------------------------------------------------------
# model_bench.py  block simulations, model fit and transistor comparison
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from pocmix import measure, model, noise, post
from pocmix.netlist import NetlistError, number, parameters, subcircuit, without_includes

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

DRAWS = 200
SEED = 20261220
TONE_V = 6.325e-3                      # -40 dBm available from 50 ohm
HR_OFFSETS = {1: 12e6, 3: 9e6, 5: 6e6}  # the hr bench's tone plan at 0.3 GHz LO
GATE_STEP = 10e-3                      # bias step for the slice and switch sensitivities
EDGE_STEP = 50e-3                      # gate offset for the LO edge sensitivities
TWO_TONE_OFFSETS = post.TWO_TONE["tones"]   # two-tone plan of the chain at 0.3 GHz LO
TWO_TONE_WINDOW = post.TWO_TONE["window_s"]
TWO_TONE_DBM = post.SMALL_DBM


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", log):
        raise BenchError(f"ngspice failed on {path}; see {name}.log")
    return log


CONTROL_TAIL = ".endc\n.end\n"


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def held_chain(header, cells):
    """The whole chain with the clock stopped and lo_rst holding phase 0."""
    top = without_includes(ROOT / "cells" / "pocmix.spice")
    fixture = without_includes(ROOT / "benches" / "chain.spice")
    return "\n".join([header, cells, top, fixture,
                      "vclock  clock_source 0 dc -0.6",
                      "vsettle settle       0 dc 0",
                      "vlo_rst lo_rst       0 dc {vdd}",
                      ".options rshunt=1e12"])


def front_deck(header, cells, flo, two_tone):
    """LNA gain, its noise at the RF, and two tones at the RF through the held chain."""
    rf = flo * 26 / 25
    lines = ["* front end, phase 0 held", held_chain(header, cells),
             f"vrf1 rf_source rf_2 dc 0 ac 1 sin(0 {TONE_V} {flo + 12e6})",
             f"vrf2 rf_2      0    dc 0 sin(0 {TONE_V if two_tone else 0} {flo + 18e6})",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "ac dec 40 10meg 3g",
             "let lna = v(xdut.rf) / v(rf_source)",
             "let pin = v(xdut.rf) / v(rf_in)",
             "let node = (v(xdut.bb0) + v(xdut.bb1) + v(xdut.bb7)) / v(xdut.rf)",
             "wrdata front_ac.txt lna pin node",
             "destroy all",
             f"noise v(xdut.rf) vrf1 lin 1 {rf} {rf} 1",
             "print all > front_noise.txt",
             "destroy all"]
    if two_tone:
        lines += ["save v(xdut.rf) v(xdut.bb0) v(xdut.bb1) v(xdut.bb7) v(rf_source)",
                  f"tran 50p {30e-9 + 1 / 6e6}",
                  "let rf = v(xdut.rf)",
                  "let node = v(xdut.bb0) + v(xdut.bb1) + v(xdut.bb7)",
                  "let emf = v(rf_source)",
                  "wrdata front_tran.txt rf node emf"]
    return "\n".join(lines) + "\n" + CONTROL_TAIL


def biased_core(header, cells, vbn, vbp):
    """Bias block, gate network and core on one supply, with the bias outputs named."""
    gates = " ".join([f"gn{k}" for k in range(1, 8)] + [f"gp{k}" for k in range(1, 8)])
    los = " ".join(f"lo{k}" for k in range(8))
    nodes = " ".join(f"bb{k}" for k in range(8))
    return "\n".join([header, cells,
                      "vdd   vdd 0 {vdd}",
                      "vbsup bias_sup 0 {vdd}",
                      "ibias bias_sup ibias 20u",
                      "vset  settle 0 0",
                      f"* held nodes leave the servo no loop, so it holds a quarter-slice replica at vcm\n"
                      f"xbias ibias settle vcm {vbn} {vbp} replica replica ib_lna ib_i ib_q vdd vdd 0 bias\n"
                      f"xrepn replica {vbn} 0 0 sg13_lv_nmos w=16u l=0.2u ng=4\nxrepp replica {vbp} vdd vdd sg13_lv_pmos w=12u l=0.2u ng=2",
                      f"xsbias rf vbn vbp settle {gates} vdd 0 slice_bias",
                      f"xcore {gates} {los} {nodes} vdd 0 hr_core"])


def slice_fixture(header, cells):
    """Bias, gate network and core, v(rf) driven, every node held at vcm."""
    lines = [biased_core(header, cells, "vbn_b", "vbp_b"),
             "vshn  vbn vbn_b dc 0",
             "vshp  vbp vbp_b dc 0",
             "vrf rf 0 dc 0.5 ac 1",
             "vlo0 lo0 0 {vdd}",
             *[f"vlo{k} lo{k} 0 0" for k in range(1, 8)],
             "ecm vcm_ac 0 vcm 0 1",
             *[f"vn{k} bb{k} sense{k} dc 0 ac 0" for k in range(8)],
             *[f"rn{k} sense{k} vcm_ac 1m noisy=0" for k in range(8)],
             ".options rshunt=1e12"]
    return "\n".join(lines)


def slice_deck(header, cells, flo, vdd):
    rf = flo * 26 / 25
    groups = "i(vn1) i(vn0) i(vn7)"
    lines = ["* slices through their closed switches into held nodes", slice_fixture(header, cells),
             ".control", "set wr_singlescale", "set wr_vecnames",
             "op",
             f"print {groups} > slice_op.txt",
             "ac dec 40 10meg 3g",
             "let gm = -(i(vn1) + i(vn0) + i(vn7)) / 7",
             "wrdata slice_ac.txt gm",
             "destroy all",
             f"noise v(bb0, vcm_ac) vrf lin 1 {rf} {rf} 1",
             "print onoise_spectrum > slice_noise.txt",
             "destroy all",
             "alter vrf ac = 0",
             "alter vn0 ac = 1",
             f"ac lin 3 {flo} {flo * 1.01}",
             "let back_b = -i(vn0)",
             "wrdata slice_back_b.txt back_b",
             "destroy all",
             "alter vn0 ac = 0",
             "alter vn1 ac = 1",
             f"ac lin 3 {flo} {flo * 1.01}",
             "let back_a = -i(vn1)",
             "wrdata slice_back_a.txt back_a",
             "destroy all",
             "alter vlo0 dc = 0",
             f"ac lin 3 {flo} {flo * 1.01}",
             "let back_a = -i(vn1)",
             "wrdata slice_open_a.txt back_a",
             "destroy all",
             "alter vn1 ac = 0",
             "alter vn0 ac = 1",
             f"ac lin 3 {flo} {flo * 1.01}",
             "let back_b = -i(vn0)",
             "wrdata slice_open_b.txt back_b",
             "destroy all",
             f"alter vlo0 dc = {vdd}",
             "alter vn0 ac = 0",
             "alter vrf ac = 1",
             f"alter vshn dc = {GATE_STEP}",
             "op",
             f"print {groups} > slice_op_n.txt",
             f"ac lin 3 {rf} {rf * 1.01}",
             "let gm = -(i(vn1) + i(vn0) + i(vn7)) / 7",
             "wrdata slice_ac_n.txt gm",
             "destroy all",
             "alter vshn dc = 0",
             f"alter vshp dc = {GATE_STEP}",
             "op",
             f"print {groups} > slice_op_p.txt",
             f"ac lin 3 {rf} {rf * 1.01}",
             "let gm = -(i(vn1) + i(vn0) + i(vn7)) / 7",
             "wrdata slice_ac_p.txt gm"]
    return "\n".join(lines) + "\n" + CONTROL_TAIL


def switch_line(cells):
    """Model, W, L and fingers of the switch xsb0 in the core's schematic."""
    for line in subcircuit(cells, "hr_core"):
        words = line.split()
        if words and words[0].lower() == "xsb0":
            found = parameters(words)
            return words[5], found["w"], found["l"], found.get("ng", "1")
    raise BenchError("the core has no switch xsb0")


def switch_deck(header, schematic_core, vdd):
    """On resistance of one switch at the node level, its change with drive, and its threshold."""
    model_name, w, l, ng = switch_line(schematic_core)
    width, length = number(w, "m"), number(l, "m")
    vcm = vdd / 3
    lines = ["* one switch of the core", header,
             f"vg gate 0 {vdd}",
             f"vs source 0 {vcm}",
             f"vd drain 0 {vcm + 1e-3}",
             f"xsw drain gate source 0 {model_name} w={w} l={l} ng={ng}",
             f"vt_sup tsup 0 {vdd}",
             f"it tsup tgate {100e-9 * width / length}",
             f"vt_src tsource 0 {vcm}",
             f"xth tgate tgate tsource 0 {model_name} w={w} l={l} ng={ng}",
             ".control",
             "op",
             "let g_on = -i(vd) / 1e-3",
             "let vth = v(tgate)",
             "print g_on vth",
             f"alter vg dc = {vdd + GATE_STEP}",
             "op",
             "let g_up = -i(vd) / 1e-3",
             "print g_up"]
    return "\n".join(lines) + "\n" + CONTROL_TAIL


RNET_LINE = re.compile(r"(?i)^x\S+\s+(\S+)\s+(\S+)\s+\S+\s+(rppd)\s+(.*)$")


def rnet_resistors(cells):
    """(a, b, w, l, text) of every resistor of the summing network."""
    found = []
    for line in subcircuit(cells, "rnet")[1:-1]:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = RNET_LINE.match(line.strip())
        if not match:
            raise BenchError(f"cannot read the summing resistor '{line.strip()[:60]}'")
        found.append((match[1].lower(), match[2].lower(), match[4]))
    if not found:
        raise BenchError("the summing network holds no resistor")
    return found


def rnet_deck(header, resistors):
    lines = ["* each summing resistor alone, 10 mV across it", header]
    for k, (_, _, params) in enumerate(resistors):
        lines += [f"vr{k} end{k} 0 10m", f"xr{k} end{k} 0 0 rppd {params}"]
    lines += [".control", "op"]
    lines += [f"let g{k} = -i(vr{k}) / 10m" for k in range(len(resistors))]
    lines += ["print " + " ".join(f"g{k}" for k in range(len(resistors)))]
    return "\n".join(lines) + "\n" + CONTROL_TAIL


def baseband_fixture(header, cells):
    """Core with every switch open, summing network, both TIAs and their rated loads.

    Sense sources sit between the network and the TIA inputs.
    """
    nodes = " ".join(f"bb{k}" for k in range(8))
    lines = [biased_core(header, cells, "vbn", "vbp"),
             "vrf rf 0 dc 0.5",
             *[f"vlo{k} lo{k} 0 0" for k in range(8)],
             f"xrnet {nodes} net_ip net_in net_qp net_qn tie15 tie37 0 rnet",
             "vs_ip net_ip sum_ip 0", "vs_in net_in sum_in 0",
             "vs_qp net_qp sum_qp 0", "vs_qn net_qn sum_qn 0",
             "xtia_i sum_ip sum_in i_p i_n vcm ib_i settle vdd 0 tia",
             "xtia_q sum_qp sum_qn q_p q_n vcm ib_q settle vdd 0 tia",
             "cload_ip i_p 0 2p", "cload_in i_n 0 2p", "cload_qp q_p 0 2p", "cload_qn q_n 0 2p",
             "rload_i i_p i_n 20k", "rload_q q_p q_n 20k",
             ".options rshunt=1e12"]
    return "\n".join(lines)


def baseband_deck(header, cells, offset):
    """Current into node 0 and out of node 4: TIA transimpedance, input admittance, noise."""
    lines = ["* summing network and TIAs, switches open", baseband_fixture(header, cells),
             "iin0 0 bb0 dc 0 ac 1",
             "iin4 bb4 0 dc 0 ac 1",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "ac dec 40 1meg 3g",
             "let z_t = v(i_p, i_n) / (i(vs_ip) - i(vs_in))",
             "let y_in = i(vs_ip) / v(sum_ip)",
             "let node = v(bb0) / 1",
             "wrdata baseband_ac.txt z_t y_in node",
             "destroy all",
             f"noise v(i_p, i_n) iin0 lin 1 {offset} {offset} 1",
             "print onoise_spectrum > baseband_noise.txt"]
    return "\n".join(lines) + "\n" + CONTROL_TAIL


def tia_tone_deck(header, cells, amplitude):
    """Two baseband tones into nodes 0 and 4 for the TIA's third-order products."""
    lines = ["* summing network and TIAs, two tones", baseband_fixture(header, cells),
             f"iin0a 0 bb0 dc 0 sin(0 {amplitude} 12e6)",
             f"iin0b 0 bb0 dc 0 sin(0 {amplitude} 18e6)",
             f"iin4a bb4 0 dc 0 sin(0 {amplitude} 12e6)",
             f"iin4b bb4 0 dc 0 sin(0 {amplitude} 18e6)",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "save v(i_p) v(i_n) i(vs_ip) i(vs_in)",
             f"tran 100p {30e-9 + 1 / 6e6}",
             "let vi = v(i_p) - v(i_n)",
             "let current = (i(vs_ip) - i(vs_in)) / 2",
             "wrdata tia_tran.txt vi current"]
    return "\n".join(lines) + "\n" + CONTROL_TAIL


# Devices whose threshold moves an LO edge, one perturbed on each of phases 0 to 5
EDGE_DEVICES = (("pg_drv", "xp1"), ("pg_drv", "xn1"), ("pg_drv", "xp2"), ("pg_drv", "xn2"),
                ("pg_dff", "xp4"), ("pg_dff", "xn4"))


def offset_copy(lines, name, device, parameter):
    """A subcircuit copied under a new name, with a voltage in series with one device's gate."""
    out = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            out.append(" ".join([words[0], f"{name}_{device}"] + words[2:] + [f"{parameter}=0"]))
        elif words[0].lower() == device:
            gate = words[2]
            words[2] = f"{gate}_offset"
            out.append(f"v{device}_offset {gate}_offset {gate} dc {{{parameter}}}")
            out.append(" ".join(words))
        else:
            out.append(line)
    return out


def phase_gen_deck(header, cells, flo, perturbed, switch):
    """phase_gen alone with the switch gates of the core as load, clock running.

    In the perturbed run, one device of each of phases 0 to 5 has its gate
    offset by EDGE_STEP, which moves that phase's edges as a threshold shift would.
    """
    fclk = 8 * flo
    tclk = 1 / fclk
    tedge = 0.1 / fclk
    clocks = 48
    top = subcircuit(cells, "phase_gen")
    extra = []
    if perturbed:
        for phase, (parent, device) in enumerate(EDGE_DEVICES):
            extra += offset_copy(subcircuit(cells, parent), parent, device, "shift")
        renamed = []
        for line in top:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                words[1] = "phase_gen_shifted"
            for phase, (parent, device) in enumerate(EDGE_DEVICES):
                if head == ("xdrv" if parent == "pg_drv" else "xff") + str(phase):
                    words[-1 if "=" not in words[-1] else -2] = f"{parent}_{device}"
                    words.append(f"shift={EDGE_STEP}")
            renamed.append(" ".join(words))
        extra += renamed
    name = "phase_gen_shifted" if perturbed else "phase_gen"
    tstop = 1e-9 + clocks * tclk
    lines = ["* phase_gen with its switch load", header, cells, *extra,
             "vsupply vdd 0 pwl(0 0 200p {vdd})",
             f"vclk ca 0 pulse(-0.6 0.6 1n {tedge} {tedge} {0.5 * tclk - tedge} {tclk})",
             "rclk ca clk_in 50",
             f"vrst ra 0 pwl(0 0 200p {{vdd}} {1e-9 + 6.3 * tclk} {{vdd}} {1e-9 + 6.3 * tclk + 50e-12} 0)",
             "rrst ra lo_rst 50",
             f"xpg clk_in lo_rst {' '.join(f'lo{k}' for k in range(8))} vdd 0 {name}",
             "vbb bbs 0 0.4", "rbb bbs bb 10", "xcbb bb 0 cap_cmim w=81.6u l=81.6u"]
    model_name, w, l, ng = switch
    for k in range(8):
        lines += [f"xs{group}{k} bb lo{k} bb 0 {model_name} w={w} l={l} ng={ng}" for group in "abc"]
        lines.append(f"xw{k} lo{k} 0 cparasitic c=60f")
    lines += [".options method=gear reltol=1e-4",
              ".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"v(lo{k})" for k in range(8)),
              f"tran 1p {tstop} 0 2n",
              "wrdata phases.txt " + " ".join(f"v(lo{k})" for k in range(8))]
    return "\n".join(lines) + "\n" + CONTROL_TAIL


def chain_deck(header, cells, flo, two_tone):
    """One clocked transient of the whole chain: two tones at 0.3 GHz LO, else one at LO + LO/25."""
    fclk = 8 * flo
    tclk = 1 / fclk
    tedge = 0.1 / fclk
    if two_tone:
        tones = (flo + TWO_TONE_OFFSETS[0], flo + TWO_TONE_OFFSETS[1])
        tstop = 30e-9 + TWO_TONE_WINDOW
        probes = ["v(xdut.rf)", *(f"v(xdut.bb{k})" for k in (0, 1, 3, 4, 5, 7)), "v(xdut.gn1)", "v(xdut.gp1)"]
        reads = ["let lna = v(xdut.rf)",
                 "let nodes = 5*(v(xdut.bb7) + v(xdut.bb1) - v(xdut.bb3) - v(xdut.bb5)) + 7*(v(xdut.bb0) - v(xdut.bb4))",
                 "let gate_n = v(xdut.gn1)",
                 "let gate_p = v(xdut.gp1)",
                 "wrdata chain.txt vi rf lna nodes gate_n gate_p"]
    else:
        tones = (flo * 26 / 25, None)
        tstop = 30e-9 + 0.5 * 25 / flo
        probes = []
        reads = ["wrdata chain.txt vi rf"]
    top = without_includes(ROOT / "cells" / "pocmix.spice")
    fixture = without_includes(ROOT / "benches" / "chain.spice")
    lines = ["* whole chain, clocked", header, cells, top, fixture,
             # the chain setting of the hr and gain decks, held by make converge
             ".options method=trap reltol=1e-3 trtol=50",
             f"vrf1 rf_source rf_2 dc 0 sin(0 {TONE_V} {tones[0]})",
             f"vrf2 rf_2 0 dc 0 sin(0 {TONE_V if tones[1] else 0} {tones[1] or tones[0]})",
             f"vclock clock_source 0 pulse(-0.6 0.6 0 {tedge} {tedge} {0.5 * tclk - tedge} {tclk})",
             "vsettle settle 0 0",
             f"vlo_rst lo_rst 0 pulse({{vdd}} 0 {6.3 * tclk} 50p 50p 1 2)",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(["v(i_p)", "v(i_n)", "v(rf_in)", *probes]),
             f"tran 10p {tstop} 0 40p",
             "let vi = v(i_p) - v(i_n)",
             "let rf = v(rf_in)",
             *reads]
    return "\n".join(lines) + "\n" + CONTROL_TAIL


# ---------------------------------------------------------------------------
# Block parameters
# ---------------------------------------------------------------------------

def response(table, name):
    freq = measure.column(table, "frequency").real
    return model.Response(tuple(freq), tuple(measure.column(table, name)))


def single(table, name):
    """The first point of a short AC run; ngspice writes no table of one point."""
    values = measure.column(table, name)
    if values.size < 2:
        raise BenchError(f"{name} holds {values.size} points, two or more expected")
    return complex(values[0])


def source_factor(listing):
    """Total output noise over the 50 ohm source's own part."""
    sources = [name for name in listing if name.lower().startswith("rsource")]
    if len(sources) != 1:
        raise BenchError("the noise listing must hold exactly one source resistor")
    return sum(listing.values()) / listing[sources[0]]


def intercept(tone, product, drive):
    """Input intercept amplitude from a tone's output, its product and the input tone."""
    if not abs(product) > 0:
        raise BenchError("a third-order product is zero")
    return drive * math.sqrt(abs(tone) / abs(product))


def two_tone_phasors(time, signal, shift, start):
    stop = time[-1]
    tones = [measure.tone_phasor(time, signal, shift + f, start, stop) for f in (12e6, 18e6)]
    products = [measure.tone_phasor(time, signal, shift + f, start, stop) for f in (6e6, 24e6)]
    return tones, products


def front_figures(folder, flo, two_tone):
    table = measure.read_table(folder / "front_ac.txt")
    gain = response(table, "lna")
    pin_gain = response(table, "pin")
    node = response(table, "node")
    factor = source_factor(noise.read_listing(folder / "front_noise.txt"))
    lna_iip3 = slice_iip3 = math.inf
    if two_tone:
        tran = measure.read_table(folder / "front_tran.txt")
        time = measure.column(tran, "time")
        start = time[-1] - 1 / 6e6
        emf, _ = two_tone_phasors(time, measure.column(tran, "emf"), flo, start)
        rf, rf_products = two_tone_phasors(time, measure.column(tran, "rf"), flo, start)
        nodes, node_products = two_tone_phasors(time, measure.column(tran, "node"), flo, start)
        lna_parts, slice_parts = [], []
        for k, f in enumerate((6e6, 24e6)):
            lna_parts.append(intercept(rf[k], rf_products[k], abs(emf[k])))
            # the node product less what the LNA's own product makes there
            own = node_products[k] - rf_products[k] * node(flo + f)
            slice_parts.append(intercept(nodes[k], own, abs(rf[k])))
        lna_iip3, slice_iip3 = min(lna_parts), min(slice_parts)
    return gain, pin_gain, factor, lna_iip3, slice_iip3


def op_currents(path):
    values = [measure.printed(path.read_text(), name) for name in ("i(vn1)", "i(vn0)", "i(vn7)")]
    return sum(values)


def slice_figures(folder, flo, r_on):
    rf = flo * 26 / 25
    gm = response(measure.read_table(folder / "slice_ac.txt"), "gm")
    # Looking back from node 1 into group A and from node 0 into group B through
    # their closed switches, less the node's own admittance with the switches open.
    # Each group node carries its slices and the eight switches of its set, so the
    # two groups part the slice's share from the set's.
    omega = 2 * math.pi * flo
    group = {}
    for name, units in (("a", 2), ("b", 3)):
        back = (single(measure.read_table(folder / f"slice_back_{name}.txt"), f"back_{name}")
                - single(measure.read_table(folder / f"slice_open_{name}.txt"), f"back_{name}"))
        if not abs(back) > 0:
            raise BenchError(f"the back admittance of group {name} is zero")
        group[name] = 1 / (1 / back - r_on)
    unit = group["b"] - group["a"]
    switch_set = group["a"] - 2 * unit
    noise_v = measure.printed((folder / "slice_noise.txt").read_text(), "onoise_spectrum")
    noise_a2 = (noise_v / 1e-3) ** 2 / 3

    # gate sensitivities, one unit slice, from the bias steps
    base = op_currents(folder / "slice_op.txt")
    gm_n = abs(op_currents(folder / "slice_op_n.txt") - base) / GATE_STEP / 7
    gm_p = abs(op_currents(folder / "slice_op_p.txt") - base) / GATE_STEP / 7
    at_rf = gm(rf)
    change_n = (single(measure.read_table(folder / "slice_ac_n.txt"), "gm") / at_rf - 1) / GATE_STEP
    change_p = (single(measure.read_table(folder / "slice_ac_p.txt"), "gm") / at_rf - 1) / GATE_STEP
    return {"gm": gm, "g_out": unit.real, "c_out": unit.imag / omega, "c_set": switch_set.imag / omega,
            "noise_a2": noise_a2,
            "gm_n": gm_n, "gm_p": gm_p, "shift_n": abs(change_n), "shift_p": abs(change_p),
            "slope_n": change_n.real, "slope_p": change_p.real}


def crossings(time, signal, level, rising, start):
    """Times at which signal crosses level in one direction after start, interpolated."""
    above = signal > level
    change = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for i in change:
        if time[i] < start or above[i + 1] != rising:
            continue
        fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
        found.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(found)


def slope_at(time, signal, moments):
    return np.interp(moments, time[1:], np.diff(signal) / np.diff(time))


def edges(path, flo, level):
    """Mean rise and fall time of each phase at level over the last two LO periods,
    reduced to one period, and the mean slopes."""
    table = measure.read_table(path)
    time = measure.column(table, "time")
    period = 1 / flo
    start = time[-1] - 2 * period - 0.5 / (8 * flo)
    rises, falls, slopes_r, slopes_f = [], [], [], []
    for k in range(8):
        lo = measure.column(table, f"v(lo{k})")
        up, down = crossings(time, lo, level, True, start), crossings(time, lo, level, False, start)
        if up.size < 2 or down.size < 2:
            raise BenchError(f"lo{k} does not cross {level:.3f} V twice each way in the last two periods")
        up, down = up[:2], down[:2]
        rises.append(np.mean(up - period * np.arange(2)))
        falls.append(np.mean(down - period * np.arange(2)))
        slopes_r.append(np.mean(slope_at(time, lo, up)))
        slopes_f.append(-np.mean(slope_at(time, lo, down)))
    return np.array(rises), np.array(falls), float(np.mean(slopes_r)), float(np.mean(slopes_f))


def gap(rises, falls, period):
    """Mean non-overlap: each phase's rise less the fall of the phase before it."""
    spacing = []
    for k in range(8):
        before = (k - 1) % 8
        value = (rises[k] - falls[before]) % period
        if value > period / 2:
            value -= period
        spacing.append(value)
    return float(np.mean(spacing))


def device_area(line):
    found = parameters(line.split())
    return number(found["w"], "m") * number(found["l"], "m") * float(found.get("m", "1"))


def kit_mos_mismatch():
    """delvto and factuo of one square micron for the low-voltage NMOS and PMOS."""
    text = (KIT_MODELS / "sg13g2_moslv_mismatch.lib").read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo"):
            match = re.search(rf"(?m)^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)", text)
            if not match:
                raise BenchError(f"the kit lists no {kind} {name} mismatch")
            found[(kind, name)] = float(match[1])
    return found


def kit_rppd_mismatch():
    """Relative sheet, absolute width and absolute length sigma of rppd, um."""
    text = (KIT_MODELS / "resistors_mod_mismatch.lib").read_text()
    body = text[text.lower().index(".subckt rppd"):]
    body = body[:body.lower().index(".ends")]
    found = {}
    for name in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"(?m)^\+\s*{name}\s*=\s*([0-9.eE+-]+)", body)
        if not match:
            raise BenchError(f"the kit's rppd has no {name}")
        found[name] = float(match[1])
    return found


def rppd_sigma(params, kit):
    """Relative sigma of one rppd from its drawn size: sheet, width and length apart."""
    found = parameters(params.split())
    width, length = number(found["w"], "m") * 1e6, number(found["l"], "m") * 1e6
    return math.sqrt((kit["smm_rsh"] / 100) ** 2 / (width * length)
                     + (kit["smm_w"] / width) ** 2 + (kit["smm_l"] / length) ** 2)


def mos_sigma(line, kind, kit):
    area = device_area(line) * 1e12
    return kit[(kind, "delvto")] / math.sqrt(area), kit[(kind, "factuo")] / math.sqrt(area)


def instance(lines, name):
    for line in lines:
        if line.split() and line.split()[0].lower() == name:
            return line
    raise BenchError(f"no instance {name}")


def fit_tone(time, signal, freq, start, also=()):
    """Peak amplitude of one tone of known frequency from a least-squares fit with a
    straight line under it, for a record shorter than one period.

    Tones that the record may also carry (the LO at the RF pin) are fitted beside it,
    because a short record does not separate them by itself.
    """
    inside = time >= start
    t, v = time[inside], signal[inside]
    if t.size < 20 or freq * (t[-1] - t[0]) < 0.45:
        raise BenchError("the record is too short for the tone fit")
    columns = [np.ones_like(t), t - t[0]]
    for f in (freq, *also):
        columns += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), v, rcond=None)
    return float(math.hypot(solution[2], solution[3]))


def transistor_figures(folder, flo):
    """Conversion gain of the single-tone chain transient, fitted over half a baseband period."""
    table = measure.read_table(folder / "chain.txt")
    time, vi = measure.column(table, "time"), measure.column(table, "vi")
    rf = measure.column(table, "rf")
    tone = fit_tone(time, vi, flo / 25, 30e-9)
    pin = fit_tone(time, rf, flo * 26 / 25, 30e-9, also=(flo, 2 * flo))
    return {"gain_transistor_db": 20 * math.log10(tone / pin)}


def spacing_share(time, nodes, gate_n, gate_p, slope_n, slope_p):
    """Gate voltages at the tone spacing, and the share of each product at the nodes that they make.

    slope_n and slope_p are the relative change of the slice's gm per volt at its NMOS
    and PMOS gate. A gate voltage at the spacing modulates gm, so each tone gets
    sidebands on the product frequencies at half the depth of that modulation. The
    share is that sideband against the product-to-tone ratio at the capacitor nodes.
    """
    start, stop = time[-1] - TWO_TONE_WINDOW, time[-1]
    low, high = TWO_TONE_OFFSETS
    spacing = high - low
    v_n = measure.tone_phasor(time, gate_n, spacing, start, stop)
    v_p = measure.tone_phasor(time, gate_p, spacing, start, stop)
    depth = abs(slope_n * v_n + slope_p * v_p) / 2
    shares = []
    for tone, product in ((low, 2 * low - high), (high, 2 * high - low)):
        carried = measure.tone_amplitude(time, nodes, tone, start, stop)
        made = measure.tone_amplitude(time, nodes, product, start, stop)
        # A product under -180 dBc of its tone is rounding noise, not a measurement.
        if not (carried > 0 and made > 1e-9 * carried):
            raise BenchError(f"the nodes carry no tone or no product at {product / 1e6:g} MHz")
        shares.append(depth / (made / carried))
    return abs(v_n), abs(v_p), shares


def two_tone_figures(folder, flo, slope_n, slope_p):
    """Gain, intercepts and the gate voltage at the spacing from the two-tone chain transient."""
    table = measure.read_table(folder / "chain.txt")
    time = measure.column(table, "time")
    if time[-1] - time[0] < TWO_TONE_WINDOW:
        raise BenchError("the two-tone record is shorter than its window")
    start, stop = time[-1] - TWO_TONE_WINDOW, time[-1]
    vi = measure.column(table, "vi")
    tone = measure.tone_amplitude(time, vi, TWO_TONE_OFFSETS[0], start, stop)
    pin = measure.tone_amplitude(time, measure.column(table, "rf"), flo + TWO_TONE_OFFSETS[0], start, stop)
    lower, upper = post.two_tone(time, vi, TWO_TONE_DBM)
    figures = {"gain_transistor_db": measure.ratio_db(tone, pin),
               "iip3_transistor_lower_dbm": lower,
               "iip3_transistor_upper_dbm": upper,
               "iip3_transistor_dbm": min(lower, upper),
               "iip3_transistor_lna_dbm": min(post.two_tone(time, measure.column(table, "lna"), TWO_TONE_DBM,
                                                            shift=flo)),
               "iip3_transistor_nodes_dbm": min(post.two_tone(time, measure.column(table, "nodes"), TWO_TONE_DBM))}

    # slice gates at the tone spacing
    gate_n, gate_p, shares = spacing_share(time, measure.column(table, "nodes"), measure.column(table, "gate_n"),
                                           measure.column(table, "gate_p"), slope_n, slope_p)
    figures["gate_n_spacing_mv"] = gate_n * 1e3
    figures["gate_p_spacing_mv"] = gate_p * 1e3
    figures["gate_share_lower_pct"] = shares[0] * 100
    figures["gate_share_upper_pct"] = shares[1] * 100
    return figures


def edge_sigmas(folder, cells, flo, level, kit):
    """Random rise and fall skew of one phase at the switch gates, from the gate offsets."""
    rises0, falls0, _, _ = edges(folder / "phase_gen" / "phases.txt", flo, level)
    rises1, falls1, _, _ = edges(folder / "phase_gen_shifted" / "phases.txt", flo, level)
    reference = np.mean(np.concatenate([rises1[6:] - rises0[6:], falls1[6:] - falls0[6:]]))
    rise_var = fall_var = 0.0
    parts = {}
    for phase, (parent, device) in enumerate(EDGE_DEVICES):
        line = instance(subcircuit(cells, parent), device)
        kind = "pmos" if "pmos" in line.lower() else "nmos"
        sigma_vt, _ = mos_sigma(line, kind, kit)
        rise = (rises1[phase] - rises0[phase] - reference) / EDGE_STEP * sigma_vt
        fall = (falls1[phase] - falls0[phase] - reference) / EDGE_STEP * sigma_vt
        rise_var += rise ** 2
        fall_var += fall ** 2
        parts[f"{parent}.{device}"] = (rise, fall)
    return math.sqrt(rise_var), math.sqrt(fall_var), parts


def fit_mixer(folder, header, cells, flo, vdd):
    """The blocks behind the LNA, simulated and fitted; the TIA held linear."""
    schematic_core = (ROOT / "cells" / "hr_core.spice").read_text()
    switch = switch_line(schematic_core)
    offset = flo / 25

    # switch
    log = run(folder / "switch", "switch", switch_deck(header, schematic_core, vdd))
    g_on, threshold, g_up = measure.printed(log, "g_on"), measure.printed(log, "vth"), measure.printed(log, "g_up")

    # summing network
    listed = rnet_resistors(cells)
    log = run(folder / "rnet", "rnet", rnet_deck(header, listed))
    kit_r = kit_rppd_mismatch()
    resistors = tuple(model.Resistor(a, b, measure.printed(log, f"g{k}"), rppd_sigma(params, kit_r))
                      for k, (a, b, params) in enumerate(listed))

    # slices
    run(folder / "slice", "slice", slice_deck(header, cells, flo, vdd))
    found = slice_figures(folder / "slice", flo, 1 / g_on)

    # summing network and TIAs
    run(folder / "baseband", "baseband", baseband_deck(header, cells, offset))
    table = measure.read_table(folder / "baseband" / "baseband_ac.txt")
    z_t, y_in = response(table, "z_t")(offset), response(table, "y_in")(offset)
    node_y = 1 / response(table, "node")(1e9)
    node_c = node_y.imag / (2 * math.pi * 1e9)
    tia_noise = measure.printed((folder / "baseband" / "baseband_noise.txt").read_text(), "onoise_spectrum") ** 2

    # LO pulse
    run(folder / "phase_gen", "phase_gen", phase_gen_deck(header, cells, flo, False, switch))
    rises, falls, slope_r, slope_f = edges(folder / "phase_gen" / "phases.txt", flo, threshold)

    unit_slice = model.Slice(gm=found["gm"], g_out=found["g_out"], c_out=found["c_out"],
                             iip3_v=math.inf, noise_a2=found["noise_a2"])
    pulse = model.Pulse(period=1 / flo, gap=gap(rises, falls, 1 / flo), slope_rise=slope_r, slope_fall=slope_f)
    tia = model.Tia(z_t=z_t, y_in=y_in, iip3_a=math.inf, noise_v2=tia_noise)
    mixer = model.Mixer(units=dict(model.TWO_STAGE_UNITS), slice=unit_slice,
                        switch=model.Switch(g_on=g_on, dg_dv=(g_up - g_on) / GATE_STEP, c_set=found["c_set"]),
                        pulse=pulse,
                        nodes=(node_c,) * model.SLOTS, resistors=resistors, tia=tia)
    return {"mixer": mixer, "slice": found, "schematic_core": schematic_core, "switch": switch,
            "threshold": threshold, "kit_r": kit_r, "listed": listed}


def draws(folder, header, cells, flo, vdd):
    """HR3 draws of both designs from the block fit alone, with no chain transient."""
    if not math.isclose(flo, 300e6):
        raise BenchError("the HR draws are made at 0.3 GHz LO only")
    fit = fit_mixer(folder, header, cells, flo, vdd)
    return mismatch_figures(folder, header, cells, fit["schematic_core"], fit["mixer"], flo, fit["threshold"],
                            fit["switch"], fit["kit_r"], fit["listed"])


def evaluate(folder, header, cells, flo, vdd):
    """Fit the model at this corner and hold its gain, and at 0.3 GHz LO its intercept, against the transistors."""
    offset = flo / 25
    rf = flo + offset
    at_hr = math.isclose(flo, 300e6)
    figures = {}

    fit = fit_mixer(folder, header, cells, flo, vdd)
    mixer, found = fit["mixer"], fit["slice"]
    z_t, y_in, tia_noise = mixer.tia.z_t, mixer.tia.y_in, mixer.tia.noise_v2

    # front end
    run(folder / "front", "front", front_deck(header, cells, flo, at_hr))
    lna_gain, pin_gain, lna_factor, lna_iip3, slice_iip3 = front_figures(folder / "front", flo, at_hr)
    lna = model.Lna(gain=lna_gain, pin_gain=pin_gain, noise_factor=lna_factor, iip3_v=lna_iip3)
    unit_slice = model.Slice(**{**mixer.slice.__dict__, "iip3_v": slice_iip3})
    mixer = model.Mixer(**{**mixer.__dict__, "slice": unit_slice})
    pulse = mixer.pulse

    figures["gain_model_db"] = model.conversion_gain_db(lna, mixer, flo, offset)
    figures["lna_gain_db"] = 20 * math.log10(abs(lna.gain(rf)))
    figures["slice_gm_ms"] = abs(unit_slice.gm(rf)) * 1e3
    figures["switch_ron_ohm"] = 1 / mixer.switch.g_on
    figures["gap_ps"] = pulse.gap * 1e12
    figures["tia_zt_ohm"] = abs(z_t)

    if at_hr:
        sums = model.harmonic_transfer(mixer, model.nominal_draw(mixer), 1, offset, rf)
        per_side = abs(sums[0] - sums[1]) / 2 * TONE_V * abs(lna.gain(rf))
        amplitude = per_side * 17 / 7
        run(folder / "tia_tones", "tia_tones", tia_tone_deck(header, cells, amplitude))
        tran = measure.read_table(folder / "tia_tones" / "tia_tran.txt")
        time = measure.column(tran, "time")
        start = time[-1] - 1 / 6e6
        out, out_products = two_tone_phasors(time, measure.column(tran, "vi"), 0.0, start)
        current, _ = two_tone_phasors(time, measure.column(tran, "current"), 0.0, start)
        tia_iip3 = min(intercept(out[k], out_products[k], abs(current[k])) for k in range(2))
        mixer = model.Mixer(**{**mixer.__dict__, "tia": model.Tia(z_t=z_t, y_in=y_in, iip3_a=tia_iip3,
                                                                  noise_v2=tia_noise)})
        figures["iip3_dbm"] = model.iip3_dbm(lna, mixer, flo, offset)
        figures["iip3_lna_dbm"] = model.cascade_iip3_dbm([(lna_iip3, 1.0)])
        figures["iip3_slice_dbm"] = model.cascade_iip3_dbm([(slice_iip3, lna.gain(rf))])
        figures["iip3_tia_dbm"] = model.cascade_iip3_dbm([(tia_iip3, lna.gain(rf) * abs(sums[0] - sums[1]) / 2)])

    # noise
    parts = model.noise_factor(lna, mixer, flo, offset)
    figures["nf_model_db"] = 10 * math.log10(parts["factor"])
    figures["nf_model_ahead"] = parts["ahead"]
    figures["nf_model_behind"] = parts["behind"]

    # Gain against LO at this corner, for the datasheet. The pulse is measured at
    # this LO only, so the sweep covers the half of the band on its side.
    band = np.linspace(100e6, 200e6, 6) if flo < 200e6 else np.linspace(200e6, 300e6, 6)
    with open(folder / "gain_sweep.csv", "w") as sweep:
        sweep.write("flo_hz,gain_db\n")
        for lo in band:
            lo_mixer = model.Mixer(**{**mixer.__dict__, "pulse": model.Pulse(
                period=1 / lo, gap=pulse.gap, slope_rise=pulse.slope_rise, slope_fall=pulse.slope_fall)})
            sweep.write(f"{lo:.6g},{model.conversion_gain_db(lna, lo_mixer, lo, lo / 25):.4f}\n")

    if at_hr:
        figures.update(mismatch_figures(folder, header, cells, fit["schematic_core"], mixer, flo, fit["threshold"],
                                        fit["switch"], fit["kit_r"], fit["listed"]))

    # transistor chain
    run(folder / "chain", "chain", chain_deck(header, cells, flo, at_hr))
    if at_hr:
        figures.update(two_tone_figures(folder / "chain", flo, found["slope_n"], found["slope_p"]))
        figures["iip3_error_db"] = abs(figures["iip3_dbm"] - figures["iip3_transistor_dbm"])
    else:
        figures.update(transistor_figures(folder / "chain", flo))
    figures["gain_error_db"] = abs(figures["gain_model_db"] - figures["gain_transistor_db"])
    return figures


def mismatch_figures(folder, header, cells, schematic_core, mixer, flo, threshold, switch, kit_r, listed):
    kit = kit_mos_mismatch()
    core = subcircuit(schematic_core, "hr_core")
    sigma_n, mobility_n = mos_sigma(instance(core, "xmna1"), "nmos", kit)
    sigma_p, mobility_p = mos_sigma(instance(core, "xmpa1"), "pmos", kit)
    found = slice_figures(folder / "slice", flo, 1 / mixer.switch.g_on)
    share_n = found["gm_n"] / (found["gm_n"] + found["gm_p"])
    # At a fixed gate voltage the drain current, and with it gm, follows the mobility.
    slice_unit = math.sqrt((found["shift_n"] * sigma_n) ** 2 + (found["shift_p"] * sigma_p) ** 2
                           + (share_n * mobility_n) ** 2 + ((1 - share_n) * mobility_p) ** 2)
    switch_vt, _ = mos_sigma(instance(core, "xsb0"), "nmos", kit)

    run(folder / "phase_gen_shifted", "phase_gen", phase_gen_deck(header, cells, flo, True, switch))
    rise, fall, parts = edge_sigmas(folder, cells, flo, threshold, kit)
    for device, (part_rise, part_fall) in parts.items():
        print(f"edge skew from {device}: rise {abs(part_rise) * 1e12:.3f} ps, fall {abs(part_fall) * 1e12:.3f} ps sigma")
    sigmas = model.Sigmas(slice_unit=slice_unit, switch_dv=switch_vt, rise=rise, fall=fall)

    centre = [params for a, b, params in listed if a == "bb0" and b == "sum_ip"]
    if len(centre) != 1:
        raise BenchError("the summing network has no single resistor from bb0 to sum_ip")
    width = number(parameters(centre[0].split())["w"], "m")
    length = number(parameters(centre[0].split())["l"], "m")
    node_total = sum(r.conductance for r in mixer.resistors if "bb0" in (r.a, r.b))
    unit = model.Resistor("bb0", "sum_ip", node_total / 17,
                          rppd_sigma(f"w={17 * width / 7} l={length}", kit_r) * math.sqrt(17))
    single = model.single_stage(mixer, unit)

    two_hr3, two_hr5 = model.hr3_draws(mixer, sigmas, flo, HR_OFFSETS, DRAWS, SEED, per_unit=True)
    one_hr3, one_hr5 = model.hr3_draws(single, sigmas, flo, HR_OFFSETS, DRAWS, SEED, per_unit=False)
    with open(folder / "draws.csv", "w") as table:
        table.write("draw,two_stage_hr3_db,single_stage_hr3_db,two_stage_hr5_db,single_stage_hr5_db\n")
        for k in range(DRAWS):
            table.write(f"{k},{two_hr3[k]:.3f},{one_hr3[k]:.3f},{two_hr5[k]:.3f},{one_hr5[k]:.3f}\n")

    nominal = model.rejection(mixer, model.nominal_draw(mixer), flo, HR_OFFSETS)
    single_nominal = model.rejection(single, model.nominal_draw(single), flo, HR_OFFSETS)
    two_median, one_median, gain = model.advantage(two_hr3, one_hr3)
    figures = {"hr3_two_stage_median_db": two_median,
               "hr3_single_stage_median_db": one_median,
               "hr3_advantage_db": gain,
               "hr5_two_stage_median_db": float(np.median(two_hr5)),
               "hr5_single_stage_median_db": float(np.median(one_hr5)),
               "hr_nominal_db": min(nominal.values()),
               "hr3_single_stage_nominal_db": min(single_nominal["hr3_i"], single_nominal["hr3_q"]),
               "sigma_slice_pct": slice_unit * 100, "sigma_switch_mv": switch_vt * 1e3,
               "sigma_rise_ps": rise * 1e12, "sigma_fall_ps": fall * 1e12}
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        flo = float(os.environ["SIGNOFF_FLO"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"Error: {missing} is not set", file=sys.stderr)
        raise SystemExit(1) from None
    if sys.argv[1:] not in ([], ["draws"]):
        print(f"Error: unknown arguments {' '.join(sys.argv[1:])}", file=sys.stderr)
        raise SystemExit(1)
    try:
        step = draws if sys.argv[1:] == ["draws"] else evaluate
        figures = step(folder, header, cells, flo, vdd)
    except (BenchError, measure.MeasureError, model.ModelError, NetlistError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        raise SystemExit(1) from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
