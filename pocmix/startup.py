# ---------------------------------------------------------------------------
# startup.py  bias settling time after the supply ramp
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from pocmix import measure

ROOT = Path(__file__).resolve().parent.parent
CTRL_SOURCES = [ROOT / "rtl" / "pocmix_ctrl.sv", ROOT / "benches" / "pocmix_ctrl_cosim.sv"]
RUN_SECONDS = 1800

BAND = 0.01
OP_TOLERANCE = 0.05
TAIL_S = 3e-6

# Each bias node as one probe, or as the mean of two for an output common mode.
NODES = {
    "vcm":          ("v(xdut.vcm)",),
    "vbn":          ("v(xdut.vbn)",),
    "vbp":          ("v(xdut.vbp)",),
    "slice_cm":     ("v(xdut.tie15)", "v(xdut.tie37)"),
    "servo":        ("v(xdut.xbias.trim)",),
    "rf_in":        ("v(rf_in)",),
    "rf_out":       ("v(xdut.rf)",),
    "lna_load":     ("v(xdut.xlna.load_ac)",),
    "lna_gate":     ("v(xdut.xlna.gate_p)",),
    "lna_bias":     ("v(xdut.xlna.bias_p)",),
    "tia_i_tail":   ("v(xdut.xtia_i.pbf)",),
    "tia_q_tail":   ("v(xdut.xtia_q.pbf)",),
    "tia_i_cmfb":   ("v(xdut.xtia_i.cmo)",),
    "tia_q_cmfb":   ("v(xdut.xtia_q.cmo)",),
    "tia_i_out_cm": ("v(i_p)", "v(i_n)"),
    "tia_q_out_cm": ("v(q_p)", "v(q_n)"),
    "clock_bias":   ("v(xdut.xpg.g1)",),
}

RUNS = {"ramp": "startup_ramp.txt", "latch": "startup_latch.txt"}
SETTLE_PIN = "v(settle)"
LO_RST_PIN = "v(lo_rst)"

# lo_rst pulls the clock input bias to vdd, and pocmix_ctrl releases it 8 clk
# cycles after settle.
HELD_BY_LO_RST = ("clock_bias",)


# ---------------------------------------------------------------------------
# Settling of one node
# ---------------------------------------------------------------------------

def settle_time(time, wave, final, start, band=BAND):
    """Time from start until wave enters, and stays within, band x |final| of final.

    The last excursion is interpolated linearly to the edge of the band. A node
    that never leaves the band after start gives zero.
    """
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise measure.MeasureError("time must rise and match the waveform")
    if final == 0:
        raise measure.MeasureError("a final value of zero leaves no band")
    width = band * abs(final)
    outside = np.nonzero(np.abs(wave - final) > width)[0]
    if outside.size == 0 or time[outside[-1]] <= start:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise measure.MeasureError("the waveform ends outside its band")
    edge = final + np.sign(wave[last] - final) * width
    share = (edge - wave[last]) / (wave[last + 1] - wave[last])
    crossing = time[last] + share * (time[last + 1] - time[last])
    return max(float(crossing) - start, 0.0)


def node_wave(table, probes):
    return sum(measure.column(table, probe) for probe in probes) / len(probes)


def release_time(time, wave):
    """Time at which a control pin falls through half its highest level, once and for good.

    The pin must rise first, fall exactly once and end below that level.
    """
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    level = 0.5 * float(np.max(wave))
    if level <= 0:
        raise measure.MeasureError("the pin never rises")
    below = wave < level
    falls = np.nonzero(~below[:-1] & below[1:])[0]
    rises = np.nonzero(below[:-1] & ~below[1:])[0]
    if falls.size == 0 or not below[-1]:
        raise measure.MeasureError("the pin is never released")
    if falls.size > 1 or np.any(rises > falls[0]):
        raise measure.MeasureError("the pin falls more than once")
    last = falls[0]
    share = (level - wave[last]) / (wave[last + 1] - wave[last])
    return float(time[last] + share * (time[last + 1] - time[last]))


# ---------------------------------------------------------------------------
# Files of the run
# ---------------------------------------------------------------------------

def read_operating_point(path):
    """Node values of the wrdata file of an .op, one row under its vector names."""
    if not path.is_file():
        raise measure.MeasureError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise measure.MeasureError(f"{path} does not hold one row under its names")
    try:
        values = [float(word) for word in lines[1]]
    except ValueError:
        raise measure.MeasureError(f"{path}: not a number in {' '.join(lines[1])[:80]}") from None
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{path} holds a value that is not finite")
    return {name.lower(): value for name, value in zip(lines[0], values)}


def check_operating_point(log):
    # ngspice falls back to a transient operating point when gmin and source
    # stepping fail, and reports no error, so the fallback is read from the log.
    if re.search(r"(?i)transient op started", log):
        raise measure.MeasureError("the operating point fell back to a transient one")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def run_figures(table, operating_point, ramp_end):
    """Release times of the run, and settling time, final value and largest excursion after
    the settle release of each node.

    The run must last TAIL_S past the settle release, and every final value must lie
    within OP_TOLERANCE of the operating point. A node held by lo_rst is judged up to
    the lo_rst release, and its settling after that release is given apart.
    """
    time = measure.column(table, "time")
    settle_end = release_time(time, measure.column(table, SETTLE_PIN))
    lo_rst_end = release_time(time, measure.column(table, LO_RST_PIN))
    if lo_rst_end <= settle_end:
        raise measure.MeasureError("lo_rst is released before settle")
    if time[-1] < settle_end + TAIL_S * (1 - 1e-9):
        raise measure.MeasureError(f"the run ends {time[-1] * 1e6:.3g} us, before {TAIL_S * 1e6:g} us past the settle release")
    timing = {"settle_release": settle_end - ramp_end, "lo_rst_release": lo_rst_end - ramp_end}
    nodes, faults = {}, []
    for name, probes in NODES.items():
        wave = node_wave(table, probes)
        op = sum(operating_point.get(probe, np.nan) for probe in probes) / len(probes)
        if not np.isfinite(op):
            raise measure.MeasureError(f"the operating point holds no {' '.join(probes)}")
        held = time < lo_rst_end if name in HELD_BY_LO_RST else np.full(time.shape, True)
        final = float(wave[held][-1])
        after = held & (time >= settle_end)
        nodes[name] = {
            "settle": settle_time(time[held], wave[held], final, ramp_end),
            "final": final,
            "op": op,
            "kick": float(np.max(np.abs(wave[after] - final)) / abs(final)),
        }
        if name in HELD_BY_LO_RST:
            timing[f"{name}_after_lo_rst"] = settle_time(time, wave, float(wave[-1]), lo_rst_end)
        if abs(final - op) > OP_TOLERANCE * abs(op):
            faults.append(name)
    return nodes, faults, timing


def report(runs, timings):
    """Print every node of every run and return the settling time of the slower run."""
    print(f"{'run':6s} {'node':13s} {'settles us':>10s} {'final V':>9s} {'op V':>9s} {'kick %':>7s}")
    for run, nodes in runs.items():
        for name, node in nodes.items():
            print(f"{run:6s} {name:13s} {node['settle'] * 1e6:10.4f} {node['final']:9.5f} {node['op']:9.5f} {100 * node['kick']:7.3f}")
    worst = {}
    for run, nodes in runs.items():
        timing = timings[run]
        print(f"settle_release_{run}_us = {timing['settle_release'] * 1e6:.6g}")
        print(f"lo_rst_release_{run}_us = {timing['lo_rst_release'] * 1e6:.6g}")
        for name in HELD_BY_LO_RST:
            print(f"{name}_after_lo_rst_{run}_ns = {timing[name + '_after_lo_rst'] * 1e9:.4g}")
        slowest = max(nodes, key=lambda name: nodes[name]["settle"])
        worst[run] = nodes[slowest]["settle"]
        print(f"settle_{run}_us = {worst[run] * 1e6:.4g}")
        print(f"slowest_{run}: {slowest}")
    return max(worst.values())


def startup(folder, log):
    check_operating_point(log)
    ramp_end = 1e-6 * measure.printed(log, "ramp_end_us")
    operating_point = read_operating_point(folder / "startup_op.txt")
    runs, timings, faults = {}, {}, []
    for run, file in RUNS.items():
        runs[run], wrong, timings[run] = run_figures(measure.read_table(folder / file), operating_point, ramp_end)
        faults += [f"{name} ({run})" for name in wrong]
    worst = report(runs, timings)
    if faults:
        raise measure.MeasureError(f"final value more than {100 * OP_TOLERANCE:g} % from the operating point: {', '.join(faults)}")
    print(f"settle_us = {worst * 1e6:.4g}")


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def without_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def deck(header, cells):
    """The start-up deck with the corner's header, the cells and the whole-chain fixture."""
    title, _, body = (ROOT / "benches" / "startup.sp").read_text().partition("\n")
    top = without_includes((ROOT / "cells" / "pocmix.spice").read_text())
    fixture = without_includes((ROOT / "benches" / "chain.spice").read_text())
    return "\n".join([title, header, cells, top, fixture, without_includes(body)]) + "\n"


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise measure.MeasureError(f"{command[0]} did not finish in {RUN_SECONDS} s") from None
    (folder / log).write_text(done.stdout)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", done.stdout):
        raise measure.MeasureError(f"{command[0]} failed, see {folder / log}")
    return done.stdout


def simulate(folder, header, cells):
    """Both transients, each in an ngspice process of its own, and their logs joined."""
    run(["iverilog", "-g2012", "-s", "pocmix_ctrl_cosim", "-o", "pocmix_ctrl.vvp", *map(str, CTRL_SOURCES)],
        folder, "iverilog.log")
    (folder / "startup.sp").write_text(deck(header, cells))
    log = run(["ngspice", "-b", "startup.sp"], folder, "ramp.log")
    log += run(["ngspice", "-b", "-D", "latch_run", "startup.sp"], folder, "latch.log")
    return log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        startup(folder, simulate(folder, header, cells))
    except measure.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        raise SystemExit(1) from None


if __name__ == "__main__":
    main()
