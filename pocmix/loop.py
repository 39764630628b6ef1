# ---------------------------------------------------------------------------
# loop.py  loop gain of every feedback loop in the whole chain
# ---------------------------------------------------------------------------

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from pocmix import measure
from pocmix.netlist import logical_lines, without_includes

ROOT = Path(__file__).resolve().parent.parent


@dataclasses.dataclass(frozen=True)
class Cut:
    """One cut in a loop, at a terminal of an instance inside a subcircuit.

    The cut separates the instance's terminal from the rest of its node. Side a is
    the one the loop signal comes from, side b the one it goes on into.
    """

    instance: str
    terminal: int
    leaves_instance: bool = True


@dataclasses.dataclass(frozen=True)
class Loop:
    """A loop of the instance at path (parent.child, the child a subcircuit of that type).

    Its cuts are driven together with the given signs: (1, -1) for a differential
    loop, (1, 1) for its common mode. settle gives the level of the settle pin in
    both runs, high for the start-up state. A loop that the output pins' loads do
    not reach runs loaded only.
    """

    name: str
    path: str
    subcircuit: str
    cuts: tuple
    signs: tuple = (1,)
    settle: bool = False
    unloaded: bool = True


# ---------------------------------------------------------------------------
# Return ratio
# ---------------------------------------------------------------------------

def return_ratio(voltage_ratio, current_ratio):
    """Loop gain from the two injections at one cut.

    voltage_ratio is -v(a)/v(b) with a series test voltage (v(b) = v(a) + v_t), and
    current_ratio is i(a)/i(b) with a test current into the cut, where i(a) and i(b)
    are the parts of it that flow into side a and side b. The two combine as
    1/(1 + T) = 1/(1 + T_v) + 1/(1 + T_i).
    """
    tv, ti = np.asarray(voltage_ratio, complex), np.asarray(current_ratio, complex)
    return (tv * ti - 1) / (tv + ti + 2)


# ---------------------------------------------------------------------------
# Netlist instrumentation
# ---------------------------------------------------------------------------

def _nodes(words):
    """The node words of an instance line: all up to the subcircuit name."""
    rest = [word for word in words[1:] if "=" not in word]
    return rest[:-1]


def instrument(netlist, loop):
    """(netlist, splits): probe pairs in the cuts of one loop, and the new node of each cut.

    Every cut gets a series voltage and a shunt current, whose AC values are the
    parameters probe_v<k> and probe_i<k>. The subcircuit is copied under a new name,
    and only the instance at loop.path uses the copy, so other instances of it stay
    untouched. A cut that names no instance, or a terminal it lacks, is an error.
    """
    parent, _, child = loop.path.rpartition(".")
    subcircuit, copy = loop.subcircuit.lower(), f"{loop.subcircuit.lower()}_probed"
    lines = logical_lines(netlist)
    bodies, inside = [], False
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and words[1].lower() == subcircuit:
            inside = True
            bodies.append([])
        if inside:
            bodies[-1].append(line)
            inside = first != ".ends"
    if len(bodies) != 1:
        raise measure.MeasureError(f"the netlist defines subcircuit {subcircuit} {len(bodies)} times")
    probed, splits = _cut(bodies[0], loop.cuts, copy)

    result, inside, swapped = [], None, False
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            inside = words[1].lower()
        if inside == parent.lower() and first == child.lower():
            model_at = 1 + len(_nodes(words))
            if words[model_at].lower() != subcircuit:
                raise measure.MeasureError(f"{child} in {parent} is a {words[model_at]}, not a {subcircuit}")
            words[model_at] = copy
            line, swapped = " ".join(words), True
        result.append(line)
        if first == ".ends":
            if inside == subcircuit:
                result.extend(probed)
            inside = None
    if not swapped:
        raise measure.MeasureError(f"no instance {child} in subcircuit {parent}")
    return "\n".join(result) + "\n", splits


def _cut(body, cuts, name):
    body = list(body)
    words = body[0].split()
    body[0] = " ".join([words[0], name, *words[2:]])
    sides = []
    for number, cut in enumerate(cuts):
        found = [index for index, line in enumerate(body) if line.split()[:1] and line.split()[0].lower() == cut.instance.lower()]
        if not found:
            raise measure.MeasureError(f"no instance {cut.instance} in subcircuit {name.removesuffix('_probed')}")
        index = found[0]
        words = body[index].split()
        nodes = _nodes(words)
        if cut.terminal >= len(nodes):
            raise measure.MeasureError(f"{cut.instance} has no terminal {cut.terminal}")
        node = nodes[cut.terminal]
        split = f"{node}_cut{number}"
        words[1 + cut.terminal] = split
        side_a, side_b = (split, node) if cut.leaves_instance else (node, split)
        body[index] = " ".join(words)
        body.insert(index + 1, f"vprobe{number} {side_b} {side_a} dc 0 ac {{probe_v{number}}}")
        body.insert(index + 2, f"iprobe{number} 0 {side_b} dc 0 ac {{probe_i{number}}}")
        sides.append(split)
    return body, sides


# ---------------------------------------------------------------------------
# Loop gain from the two runs
# ---------------------------------------------------------------------------

def loop_gain(voltage_run, current_run, signs):
    """Return ratio of a loop from the columns of its two AC runs.

    Each run holds, for cut k, a<k> and b<k> (the side voltages) and i<k> (the current
    through the series source into side a). The cuts are combined with their signs.
    """
    def total(run, key):
        return sum(sign * measure.column(run, f"{key}{number}") for number, sign in enumerate(signs))

    tv = -total(voltage_run, "a") / total(voltage_run, "b")
    into_a = total(current_run, "i")
    into_b = sum(abs(sign) for sign in signs) - into_a
    return return_ratio(tv, into_a / into_b)


# ---------------------------------------------------------------------------
# The loops of pocmix
# ---------------------------------------------------------------------------

def _tia(name, path):
    return (
        Loop(f"{name}_dm", path, "tia", (Cut("xmp_in_p", 1, False), Cut("xmp_in_n", 1, False)), (1, -1)),
        Loop(f"{name}_cm", path, "tia", (Cut("xmp_cm_sen", 1, False),)),
        Loop(f"{name}_stage1_cm", path, "tia", tuple(Cut(device, 1, False) for device in
                                                     ("xmn_cas_p", "xmn_cas_n", "xmn_load_p", "xmn_load_n")), (1, 1, 1, 1)),
    )


# Each loop is cut where its signal enters a gate, so every parallel path of the
# feedback network stays on side a.
LOOPS = (
    Loop("lna", "pocmix.xlna", "lna", (Cut("xmn", 1, False), Cut("xcc", 0, False)), (1, 1)),
    *_tia("tia_i", "pocmix.xtia_i"),
    *_tia("tia_q", "pocmix.xtia_q"),
    *(Loop(name, "pocmix.xbias", "bias", tuple(Cut(device, 1, False) for device in ("xsb1", "xsb2", "xfb1", "xfb2")),
           (1, 1, 1, 1), settle, unloaded=False)
      for name, settle in (("slice_cm", False), ("slice_cm_settle", True))),
)

# Static chain: clock held, lo_rst asserted so that one phase closes its switches.
STIMULUS = """\
vrf     rf_source    0 dc 0
vclock  clock_source 0 dc -0.6
vlo_rst lo_rst       0 dc {vdd}
"""

LOADS = re.compile(r"(?im)^[rc]load_\w+ .*$")


def deck(header, cells, loop, mode, loaded):
    """One AC run of a loop: mode 'v' injects the test voltages, 'i' the test currents."""
    top = without_includes(ROOT / "cells" / "pocmix.spice")
    fixture = without_includes(ROOT / "benches" / "chain.spice")
    if not loaded:
        fixture = LOADS.sub("", fixture)
    text, splits = instrument(cells + "\n" + top, loop)
    where = "xdut." + loop.path.split(".", 1)[1]
    # A 1 Tohm shunt on every node lets the operating point converge at ss_cold,
    # where it otherwise fails with the probes in place and no output load.
    settle = "{vdd}" if loop.settle else "0"
    lines = [f"* loop {loop.name}, {'loaded' if loaded else 'unloaded'}, {mode} injection", header, text, fixture, STIMULUS,
             f"vsettle settle       0 dc {settle}", ".options rshunt=1e12"]
    lets, names = [], []
    for number, (sign, cut, split) in enumerate(zip(loop.signs, loop.cuts, splits)):
        lines.append(f".param probe_v{number}={sign if mode == 'v' else 0} probe_i{number}={sign if mode == 'i' else 0}")
        # The new node is inside the probed copy; the other side may be a port, so it
        # is found across the probe, v(b) = v(a) + v_t.
        step = sign if mode == "v" else 0
        here, there = ("a", "b") if cut.leaves_instance else ("b", "a")
        lets += [f"let {here}{number} = v({where}.{split})",
                 f"let {there}{number} = {here}{number} {'+' if here == 'a' else '-'} {step}",
                 f"let i{number} = i(v.{where}.vprobe{number})"]
        names += [f"a{number}", f"b{number}", f"i{number}"]
    lines += [".control", "ac dec 25 1k 20g", "set wr_singlescale", "set wr_vecnames", *lets,
              f"wrdata {mode}.txt {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", done.stdout):
        raise measure.MeasureError(f"ngspice failed on {path}; see {name}.log")


def _check(loop):
    if len(loop.signs) != len(loop.cuts):
        raise measure.MeasureError(f"loop {loop.name} has {len(loop.cuts)} cuts and {len(loop.signs)} signs")


def margin(folder, header, cells, loop, loaded):
    _check(loop)
    label = f"{loop.name}_{'loaded' if loaded else 'unloaded'}"
    runs = {}
    for mode in ("v", "i"):
        sub = folder / label / mode
        sub.mkdir(parents=True, exist_ok=True)
        run(sub, "loop", deck(header, cells, loop, mode, loaded))
        runs[mode] = measure.read_table(sub / f"{mode}.txt")
    gain = loop_gain(runs["v"], runs["i"], loop.signs)
    freq = measure.column(runs["v"], "frequency").real
    return measure.phase_margin_deg(freq, gain), measure.crossover_hz(freq, gain)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    margins = {}
    try:
        for loop in LOOPS:
            for loaded in (True, False) if loop.unloaded else (True,):
                phase, crossing = margin(folder, header, cells, loop, loaded)
                label = f"pm_{loop.name}" + ("" if loaded else "_unloaded")
                margins[label] = phase
                print(f"{label}_deg = {phase:.4g}")
                print(f"{label}_crossover_mhz = {crossing / 1e6:.4g}")
        worst = measure.least(margins)
    except measure.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        raise SystemExit(1) from None
    print(f"pm_worst_deg = {worst[1]:.4g}")
    print(f"pm_worst_loop: {worst[0]}")


if __name__ == "__main__":
    main()
