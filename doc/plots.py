# ---------------------------------------------------------------------------
# plots.py  datasheet figures from a sign-off run folder
# ---------------------------------------------------------------------------

import argparse
import csv
import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pocmix import measure, post

LIMITS = ROOT / "signoff" / "pocmix.limits.toml"
GDS = ROOT / "build" / "gds" / "hr_core.gds"
LAYOUT_PLOT = ROOT / "layout" / "plot.py"

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FLO_HR = 300e6
SEEDS = range(1, 6)
SPECTRUM_TOP_HZ = 40e6
SIZE_INCH, DPI = (8, 5), 100


class PlotError(Exception):
    """An input of a figure that is missing or cannot be read."""


class Absent(PlotError):
    """An input that the run folder does not hold yet, such as the model's."""


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def run_folder(path):
    folder = Path(path)
    if not folder.is_dir():
        raise PlotError(f"run folder {folder} does not exist")
    return folder


def values_path(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} does not exist, so {run} is not a finished sign-off run folder")
    return path


def parse_where(where):
    """Corner, parameters and mismatch sample of a values.csv place."""
    words = where.split()
    if not words:
        raise ValueError("empty place")
    corner, params, sample = words[0], {}, None
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            sample = int(next(rest))
        elif "=" in word:
            key, _, value = word.partition("=")
            params[key] = float(value)
        else:
            raise ValueError(f"unknown word {word}")
    return corner, params, sample


def read_values(run):
    """Lines of values.csv as (row, corner, params, sample, value, unit)."""
    path = values_path(run)
    with path.open(newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PlotError(f"{path}:1: header is not row,where,value,unit,netlist")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != 5:
            raise PlotError(f"{path}:{number}: {len(fields)} fields where 5 are expected")
        row, where, value, unit, _ = fields
        try:
            corner, params, sample = parse_where(where)
            number_value = float(value)
        except (ValueError, StopIteration):
            raise PlotError(f"{path}:{number}: cannot read '{','.join(fields)[:80]}'") from None
        if not np.isfinite(number_value):
            raise PlotError(f"{path}:{number}: value {value} is not finite")
        values.append((row, corner, params, sample, number_value, unit))
    return values


def read_figures(path):
    """Figures that a post script printed as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    figures = {}
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line.strip())
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                raise PlotError(f"{path}: {line.strip()} is not a number") from None
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path} prints no {name}")
    return figures[name]


def read_contributors(path):
    """Largest noise contributors of a gain post.log, in percent of their own term."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    parts = {"ahead": [], "behind": []}
    pattern = r"(ahead|behind) (\d+): (\S+) ([-+.\deE]+) % of the \1 term"
    for line in path.read_text().splitlines():
        found = re.fullmatch(pattern, line.strip())
        if found:
            parts[found[1]].append((int(found[2]), found[3], float(found[4])))
    for side, ranked in parts.items():
        if not ranked:
            raise PlotError(f"{path} lists no contributor {side} of the switches")
        parts[side] = [(name, share) for _, name, share in sorted(ranked)]
    return parts


def short_name(name):
    """Noise source name without the top instance and the device's noise suffix."""
    name = re.sub(r"^n\.xdut\.", "", name)
    return re.sub(r"\.n(sg13_\w+|r\d*)$", "", name)


def read_columns(path, names):
    """Columns of a small comma-separated table with a header line."""
    path = Path(path)
    if not path.is_file():
        raise Absent(f"{path} does not exist")
    with path.open(newline="") as file:
        lines = [fields for fields in csv.reader(file) if fields]
    if not lines or any(name not in lines[0] for name in names):
        raise PlotError(f"{path}:1: header lacks one of {', '.join(names)}")
    index = [lines[0].index(name) for name in names]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            rows.append([float(fields[i]) for i in index])
        except (ValueError, IndexError):
            raise PlotError(f"{path}:{number}: cannot read '{','.join(fields)[:80]}'") from None
    if not rows:
        raise PlotError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not finite")
    return {name: data[:, i] for i, name in enumerate(names)}


def read_spectrum(path, name="vi", window=post.TWO_TONE["window_s"], top=SPECTRUM_TOP_HZ):
    """Peak amplitude in each DFT bin of the last window of a wrdata table, 0 to top."""
    try:
        table = measure.read_table(path)
        time, signal = measure.column(table, "time"), measure.column(table, name)
        stop = time[-1]
        start = stop - window
        bins = np.arange(0, int(top * window + 1e-9) + 1) / window
        amplitude = [mean_in_window(time, signal, start, stop)]
        amplitude += [measure.tone_amplitude(time, signal, freq, start, stop) for freq in bins[1:]]
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    return bins, np.array(amplitude)


def mean_in_window(time, signal, start, stop):
    if start < time[0]:
        raise PlotError(f"the record is shorter than the {stop - start:g} s window")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return abs(float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start)))


def limit(name):
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    for row in rows:
        if row.get("name") == name and "min" in row:
            return float(row["min"])
    raise PlotError(f"{LIMITS.name} gives no lower limit for {name}")


def run_path(run, bench, corner, flo, sample=None):
    name = f"{corner}_flo_{float(flo)}" + (f"_sample_{sample}" if sample else "")
    return Path(run) / "spec" / bench / name


# ---------------------------------------------------------------------------
# Figure output
# ---------------------------------------------------------------------------

def new_figure(**options):
    return plt.subplots(figsize=SIZE_INCH, dpi=DPI, **options)


def save(figure_, path, caption):
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    figure_.text(0.995, 0.005, caption, ha="right", va="bottom", fontsize=7, color="0.4")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(path, dpi=DPI, metadata={"Comment": f"Generated by doc/plots.py from {caption}"})
    plt.close(figure_)
    print(f"wrote {path}, {path.stat().st_size} bytes")


# ---------------------------------------------------------------------------
# Conversion gain
# ---------------------------------------------------------------------------

def model_sweep(run, corner):
    """The model's gain sweep at one corner, from every LO folder that holds one."""
    paths = sorted((Path(run) / "spec" / "model").glob(f"{corner}_flo_*/gain_sweep.csv"))
    if not paths:
        return None
    sweeps = [read_columns(path, ("flo_hz", "gain_db")) for path in paths]
    flo = np.concatenate([sweep["flo_hz"] for sweep in sweeps])
    gain = np.concatenate([sweep["gain_db"] for sweep in sweeps])
    flo, first = np.unique(flo, return_index=True)
    return flo, gain[first]


def gain_plot(run, out, caption):
    points = {corner: [] for corner in CORNERS}
    for row, corner, params, sample, value, _ in read_values(run):
        if row == "gain_db" and corner in points and sample is None:
            points[corner].append((params["flo"], value))
    figure_, axes = new_figure()
    drawn = False
    for corner in CORNERS:
        if not points[corner]:
            raise PlotError(f"values.csv of {run} holds no gain_db at {corner}")
        flo, gain = np.array(sorted(points[corner])).T
        axes.plot(flo / 1e9, gain, "o", color=COLOURS[corner], label=f"{corner}, transistors")
        sweep = model_sweep(run, corner)
        if sweep is not None:
            axes.plot(sweep[0] / 1e9, sweep[1], "-", color=COLOURS[corner], label=f"{corner}, model")
            drawn = True
    if not drawn:
        print("gain: no model gain_sweep.csv in the run folder, so the transistor points are drawn alone")
    minimum = limit("gain_db")
    axes.axhline(minimum, color="0.3", linestyle="--", linewidth=1, label=f"limit, {minimum:g} dB")
    axes.set_xlabel("LO frequency (GHz)")
    axes.set_ylabel("Conversion gain, RF pin to differential I (dB)")
    axes.set_xlim(0.08, 0.32)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    axes.set_title("Conversion gain against LO frequency")
    save(figure_, out / "gain.png", caption)


# ---------------------------------------------------------------------------
# Harmonic rejection
# ---------------------------------------------------------------------------

HR_SERIES = (("hr3_i_db", "HR3, I", "o"), ("hr3_q_db", "HR3, Q", "s"),
             ("hr5_i_db", "HR5, I", "^"), ("hr5_q_db", "HR5, Q", "v"))


def hr_seeds_plot(run, out, caption):
    cases = [(f"seed {seed}", run_path(run, "hr", "tt", FLO_HR, seed)) for seed in SEEDS]
    cases += [(corner, run_path(run, "hr", corner, FLO_HR)) for corner in CORNERS]
    figure_, axes = new_figure()
    for offset, (name, label, marker) in zip(np.linspace(-0.24, 0.24, len(HR_SERIES)), HR_SERIES):
        values = []
        for _, folder in cases:
            path = folder / "post.log"
            values.append(figure(read_figures(path), name, path))
        axes.plot(np.arange(len(cases)) + offset, values, marker, label=label, markersize=6)
    minimum, stretch = limit("hr_worst_db"), limit("hr_worst_stretch_db")
    axes.axhline(minimum, color="tab:red", linestyle="--", linewidth=1, label=f"limit, {minimum:g} dB")
    axes.axhline(stretch, color="0.4", linestyle=":", linewidth=1.2, label=f"stretch, {stretch:g} dB")
    axes.axvline(len(SEEDS) - 0.5, color="0.7", linewidth=0.8)
    axes.set_xticks(range(len(cases)), [label for label, _ in cases], fontsize=8)
    axes.set_ylabel("Rejection (dB)")
    axes.set_xlabel("Mismatch seeds at tt, and nominal devices at each corner")
    top = axes.get_ylim()[1]
    axes.set_ylim(top=top + 0.25 * (top - axes.get_ylim()[0]))
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=8, ncol=3, loc="upper center")
    axes.set_title(f"HR3 and HR5 at 0.3 GHz LO, hr_core {core_kind([folder for _, folder in cases])}")
    save(figure_, out / "hr_seeds.png", caption)


def core_kind(folders):
    """Whether the runs simulated the schematic or the extracted hr_core."""
    try:
        schematic = {post.core_is_schematic(folder / "cells.spice") for folder in folders}
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    return {frozenset({True}): "schematic", frozenset({False}): "extracted"}.get(frozenset(schematic),
                                                                                  "schematic in some runs")


def hr3_draws_plot(run, out, caption):
    path = run_path(run, "model", "tt", FLO_HR) / "draws.csv"
    draws = read_columns(path, ("two_stage_hr3_db", "single_stage_hr3_db"))
    figure_, axes = new_figure()
    for name, label, colour in (("two_stage_hr3_db", "two-stage 2:3:2 and 5:7:5", "tab:blue"),
                                ("single_stage_hr3_db", "single-stage 1:√2:1", "tab:orange")):
        values = np.sort(draws[name])
        share = np.arange(values.size + 1) / values.size
        median = float(np.median(values))
        axes.step(np.concatenate(([values[0]], values)), share, where="post", color=colour,
                  label=f"{label}, median {median:.1f} dB")
        axes.axvline(median, color=colour, linestyle="--", linewidth=1)
    axes.axhline(0.5, color="0.7", linewidth=0.8)
    axes.set_xlabel("HR3 (dB)")
    axes.set_ylabel("Fraction of draws at or below")
    axes.set_ylim(0, 1.02)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(f"HR3 over {len(draws['two_stage_hr3_db'])} mismatch draws of the model, tt, 0.3 GHz LO")
    save(figure_, out / "hr3_draws.png", caption)


# ---------------------------------------------------------------------------
# Noise contributors
# ---------------------------------------------------------------------------

def noise_plot(run, out, caption):
    path = run_path(run, "gain", "tt", FLO_HR) / "post.log"
    parts = read_contributors(path)
    figures = read_figures(path)
    figure_, panels = new_figure(ncols=2)
    for axes, side, title in zip(panels, ("ahead", "behind"), ("Ahead of the switches", "Behind the switches")):
        names = [short_name(name) for name, _ in parts[side]][::-1]
        shares = [share for _, share in parts[side]][::-1]
        bars = axes.barh(names, shares, color="tab:blue" if side == "ahead" else "tab:purple")
        axes.bar_label(bars, fmt="%.1f", padding=3, fontsize=8)
        axes.set_xlabel(f"Share of the {side} term (%)")
        axes.set_xlim(0, 100)
        axes.tick_params(axis="y", labelsize=8)
        axes.grid(True, axis="x", alpha=0.3)
        axes.set_title(f"{title}, {figure(figures, f'nf_{side}', path):.2f} of F", fontsize=10)
    nf_db = figure(figures, "nf_db", path)
    figure_.suptitle(f"Noise contributors at tt, 0.3 GHz LO, nf_db {nf_db:.2f} dB (DSB, F = {10 ** (nf_db / 10):.2f})")
    save(figure_, out / "noise.png", caption)


# ---------------------------------------------------------------------------
# Two-tone spectrum
# ---------------------------------------------------------------------------

def two_tone_plot(run, out, caption):
    folder = run_path(run, "model", "tt", FLO_HR)
    freq, amplitude = read_spectrum(folder / "chain" / "chain.txt")
    level = 20 * np.log10(np.maximum(amplitude, 1e-15))
    floor = np.floor(level.min() / 10) * 10 - 10
    figure_, axes = new_figure()
    marked = {tone: ("tab:blue", "tones") for tone in post.TWO_TONE["tones"]}
    marked.update({product: ("tab:red", "third-order products") for product in post.TWO_TONE["products"]})
    labelled = set()
    for f, value in zip(freq, level):
        colour, label = marked.get(round(f), ("0.5", "other bins"))
        axes.vlines(f / 1e6, floor, value, color=colour, linewidth=3,
                    label=None if label in labelled else label)
        labelled.add(label)
        axes.annotate(f"{value:.1f}", (f / 1e6, value), textcoords="offset points", xytext=(0, 4),
                      ha="center", fontsize=7)
    axes.set_xlim(-2, SPECTRUM_TOP_HZ / 1e6)
    axes.set_ylim(floor, level.max() + 20)
    axes.set_xlabel("Baseband frequency (MHz)")
    axes.set_ylabel("Peak amplitude per DFT bin (dBV)")
    axes.grid(True, axis="y", alpha=0.3)
    handles, labels = axes.get_legend_handles_labels()
    order = [labels.index(label) for label in ("tones", "third-order products", "other bins") if label in labels]
    axes.legend([handles[i] for i in order], [labels[i] for i in order], fontsize=8, loc="upper right")
    log = folder / "command.log"
    figures = read_figures(log)
    lower, upper = (figure(figures, f"iip3_transistor_{side}_dbm", log) for side in ("lower", "upper"))
    low_tone, high_tone = (tone / 1e6 for tone in post.TWO_TONE["tones"])
    axes.text(0.02, 0.97, f"Tones at LO + {low_tone:.0f} and LO + {high_tone:.0f} MHz, "
              f"{post.SMALL_DBM:.0f} dBm each\n"
              f"{1e9 * post.TWO_TONE['window_s']:.0f} ns window, {freq[1] / 1e6:.0f} MHz bins\n"
              f"IIP3 {lower:.1f} dBm (lower), {upper:.1f} dBm (upper)",
              transform=axes.transAxes, va="top", fontsize=8)
    axes.set_title("Two-tone spectrum on the differential I output, tt, 0.3 GHz LO")
    save(figure_, out / "two_tone.png", caption)


# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

def core_plot(run, out, caption):
    if not GDS.is_file():
        raise Absent(f"{GDS} does not exist (make layout draws it)")
    spec = importlib.util.spec_from_file_location("layout_plot", LAYOUT_PLOT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    print(f"hr_core: layout/plot.py draws {module.PNG} from {module.GDS}")
    module.main()


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

PLOTS = {
    "gain": gain_plot,
    "hr_seeds": hr_seeds_plot,
    "hr3_draws": hr3_draws_plot,
    "noise": noise_plot,
    "two_tone": two_tone_plot,
    "hr_core": core_plot,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots of a pocmix sign-off run folder.")
    parser.add_argument("run_folder", help="sign-off run folder, such as build/signoff/pocmix")
    parser.add_argument("--run", help="the run as the figures name it, such as 'signoff run, commit 9a9ff7d'")
    parser.add_argument("--only", choices=PLOTS, help="draw this plot alone, and fail if its input is absent")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG files (doc/ of the project)")
    options = parser.parse_args(argv)

    try:
        run = run_folder(options.run_folder)
        values_path(run)
    except PlotError as error:
        raise SystemExit(f"Error: {error}") from None
    caption = options.run or f"run folder {options.run_folder}"
    if not options.run:
        # report.json of a sign-off run records no commit
        print(f"no --run given, so the figures are captioned '{caption}'")

    failed = []
    for name in [options.only] if options.only else PLOTS:
        try:
            PLOTS[name](run, Path(options.out), caption)
        except Absent as error:
            if options.only:
                failed.append(name)
                print(f"Error: {name}: {error}", file=sys.stderr)
            else:
                print(f"{name}: skipped, because {error}")
        except PlotError as error:
            failed.append(name)
            print(f"Error: {name}: {error}", file=sys.stderr)
    if failed:
        raise SystemExit(f"Error: no plot drawn for {', '.join(failed)}")


if __name__ == "__main__":
    main()
