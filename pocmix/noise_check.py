# ---------------------------------------------------------------------------
# noise_check.py  seeded-noise transients against the noise estimate
# ---------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

from pocmix import measure, noise
from pocmix.measure import BOLTZMANN, T0_KELVIN, MeasureError

FLO = 300e6
TONE_V = 6.325e-3
BAND_HZ = (2e6, 20e6)
GRID_S = 10e-12
LEAST_RECORD_S = 1.5e-6
ABOVE_DB = 1.0
VCM_UNDER_DB = 20.0

SOURCE_DENSITY = 1e3 * 4 * BOLTZMANN * T0_KELVIN * noise.SOURCE_OHM
SLICE_DENSITY = 1e-18
VCM_DENSITY = 4e-13

# Every case drives one source. Densities are one-sided, in V^2/Hz or A^2/Hz,
# and stand 30 dB or more above the noise of what they replace, so that the
# record stays clear of the integration error of the transient. Each sample
# is a breakpoint, so samples are as long as the band allows, and a whole
# number of the clock's 41.7 ps edge grid. 83 ps keeps the LO's 7th and 9th
# harmonics within 0.8 dB of white, and vcm, read at baseband, takes 1 ns.
EDGE_GRID = 1 / (8 * FLO) / 10
CASES = {
    # name       sigma           density             place     weight                    sample          seed
    "source":  ("sigma_source", SOURCE_DENSITY,     "ahead",  1.0,                      2 * EDGE_GRID,  1),
    "slice_a": ("sigma_a",      2 * SLICE_DENSITY,  "ahead",  noise.EDGE_SLICE_WEIGHT,  2 * EDGE_GRID,  2),
    "slice_b": ("sigma_b",      3 * SLICE_DENSITY,  "ahead",  1.0,                      2 * EDGE_GRID,  3),
    "slice_c": ("sigma_c",      2 * SLICE_DENSITY,  "ahead",  noise.EDGE_SLICE_WEIGHT,  2 * EDGE_GRID,  4),
    "vcm":     ("sigma_vcm",    VCM_DENSITY,        "behind", 1.0,                      24 * EDGE_GRID, 5),
}
SIGMAS = ("sigma_source", "sigma_a", "sigma_b", "sigma_c", "sigma_vcm")
SETTLE_S = 50e-9

# held transfer of each case's source, from held.txt
TRANSFERS = {"source": "source_i_rf", "slice_a": "slice_a_i_rf", "slice_b": "slice_b_i_rf",
             "slice_c": "slice_c_i_rf"}


# ---------------------------------------------------------------------------
# Case decks
# ---------------------------------------------------------------------------

def sigma(density, tsample):
    """Standard deviation of held samples whose spectrum is density near zero frequency."""
    return math.sqrt(density / (2 * tsample))


def density(sigma_value, freq, tsample):
    """One-sided density of independent samples held for tsample each."""
    return 2 * sigma_value ** 2 * tsample * np.sinc(freq * tsample) ** 2


def case_parameters(name, record):
    """The .param and .options lines of one case; 'tone' measures the conversion gain."""
    values = {key: 0.0 for key in SIGMAS}
    if name == "tone":
        vtone, tsample, seed, record = TONE_V, 2400 * EDGE_GRID, 0, 25 / FLO
    elif name in CASES:
        key, level, _, _, tsample, seed = CASES[name]
        values[key] = sigma(level, tsample)
        vtone = 0.0
    else:
        raise MeasureError(f"no noise-check case {name}; there are tone, {', '.join(CASES)}")
    if not record > 0:
        raise MeasureError(f"record length {record:g} s is not positive")
    lines = [f"* noise-check case {name}",
             f".param flo     = {FLO:.9g}",
             f".param record  = {record:.9g}",
             f".param tsample = {tsample:.12g}",
             f".param vtone   = {vtone:.9g}"]
    lines += [f".param {key:<12} = {value:.9g}" for key, value in values.items()]
    lines.append(f".options seed={seed}")
    return "\n".join(lines) + "\n"


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    found = dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", path.read_text()))
    try:
        return {key: float(value) for key, value in found.items()}
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None


# ---------------------------------------------------------------------------
# Spectra
# ---------------------------------------------------------------------------

def band_density(time, signal, start, stop, band=BAND_HZ, grid=GRID_S):
    """Mean one-sided density of a record over a band, and the number of bins averaged.

    The record is resampled on an even grid, its mean and slope are removed, and
    no window is applied, so the bins are independent and the relative standard
    error of the mean is 1 / sqrt(bins).
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-12)):
        raise MeasureError(f"record {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    count = int(round((stop - start) / grid))
    even = start + grid * np.arange(count)
    values = np.interp(even, time, signal)
    values = values - np.polyval(np.polyfit(even - start, values, 1), even - start)
    spectrum = np.fft.rfft(values)
    freq = np.fft.rfftfreq(count, grid)
    power = 2 * grid / count * np.abs(spectrum) ** 2
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasureError(f"a {stop - start:g} s record holds fewer than two bins in {band[0]:g} to {band[1]:g} Hz")
    return float(power[inside].mean()), int(inside.sum())


def spread_db(bins):
    return 10 * math.log10(1 + 1 / math.sqrt(bins))


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def read_record(folder, record):
    """Waveforms of one case, after checking that its run went to the end."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} was not written")
    failed = re.search(r"(?im)^.*(simulation\(s\) aborted|^error\b).*$", log.read_text())
    if failed:
        raise MeasureError(f"{log}: {failed[0].strip()[:100]}")
    table = measure.read_table(folder / "record.txt")
    time = measure.column(table, "time")
    if time[-1] < (SETTLE_S + record) * (1 - 1e-5):
        raise MeasureError(f"{folder / 'record.txt'} ends at {time[-1]:g} s, before {SETTLE_S + record:g} s")
    return table, time


def conversion_gain(folder):
    table, time = read_record(folder, read_parameters(folder / "case.spice")["record"])
    start, stop = time[-1] - 25 / FLO, time[-1]
    emf = measure.tone_amplitude(time, measure.column(table, "emf"), FLO * 26 / 25, start, stop)
    return measure.tone_amplitude(time, measure.column(table, "vi"), FLO / 25, start, stop) / emf


def case_rows(folder, name, gain, folding):
    """Measured and predicted output densities of one case, one row per output."""
    parameters = read_parameters(folder / "case.spice")
    key, _, where, weight, _, _ = CASES[name]
    injected = parameters.get(key, 0.0)
    tsample = parameters["tsample"]
    if not injected > 0:
        raise MeasureError(f"{folder / 'case.spice'} injects nothing for {name}")
    record = parameters["record"]
    held = {label: noise.listed_value(folder / "held.txt", label)
            for label in ("rf_i_rf", *TRANSFERS.values(), "vcm_i_bb", "vcm_q_bb")}

    if where == "ahead":
        transfer = held[TRANSFERS[name]] / held["rf_i_rf"]
        source = density(injected, FLO * 26 / 25, tsample)
        predicted = {"I": 2 * folding * weight * gain ** 2 * source * transfer ** 2}
        predicted["Q"] = predicted["I"]
        limits = {output: value * 10 ** (ABOVE_DB / 10) for output, value in predicted.items()}
    else:
        source = density(injected, FLO / 25, tsample)
        predicted = {output: source * held["vcm_q_bb"] ** 2 for output in ("I", "Q")}
        held_figure = source * held["vcm_i_bb"] ** 2
        ceiling = held_figure * 10 ** (-VCM_UNDER_DB / 10)
        limits = {"I": ceiling, "Q": ceiling}

    table, time = read_record(folder, record)
    rows = []
    for output, column in (("I", "vi"), ("Q", "vq")):
        level, bins = band_density(time, measure.column(table, column), time[-1] - record, time[-1])
        rows.append({"case": name, "output": output, "measured": level, "predicted": predicted[output],
                     "held": held_figure if where == "behind" else None,
                     "limit": limits[output], "bins": bins, "record": record,
                     "passed": bool(level <= limits[output] and record >= LEAST_RECORD_S * (1 - 1e-9))})
    return rows


def report(root):
    root = Path(root)
    gain = conversion_gain(root / "tone")
    folding = noise.folding()
    rows = [row for name in CASES for row in case_rows(root / name, name, gain, folding)]

    print(f"conversion gain from the source EMF to I at LO/25: {measure.ratio_db(gain, 1.0):.2f} dB")
    print(f"band {BAND_HZ[0] / 1e6:g} to {BAND_HZ[1] / 1e6:g} MHz, folding {folding:.4f}")
    print()
    print(f"{'case':<8} {'out':<3} {'record':>7} {'bins':>5} {'measured':>10} {'predicted':>10} "
          f"{'difference':>10} {'spread':>7} {'limit':>8}  verdict")
    print(f"{'':<8} {'':<3} {'us':>7} {'':>5} {'dB/Hz':>10} {'dB/Hz':>10} {'dB':>10} {'dB':>7} {'dB/Hz':>8}")
    for row in rows:
        decibels = {key: 10 * math.log10(row[key]) for key in ("measured", "predicted", "limit")}
        verdict = "pass" if row["passed"] else "FAIL"
        if row["record"] < LEAST_RECORD_S * (1 - 1e-9):
            verdict += " (record under 1.5 us)"
        print(f"{row['case']:<8} {row['output']:<3} {1e6 * row['record']:>7.2f} {row['bins']:>5} "
              f"{decibels['measured']:>10.2f} {decibels['predicted']:>10.2f} "
              f"{decibels['measured'] - decibels['predicted']:>10.2f} {spread_db(row['bins']):>7.2f} "
              f"{decibels['limit']:>8.2f}  {verdict}")
    print()
    for row in rows:
        if row["held"] is not None:
            print(f"{row['case']} on {row['output']}: {10 * math.log10(row['held'] / row['measured']):.2f} dB under "
                  f"the held figure on I ({10 * math.log10(row['held']):.2f} dB/Hz), at least {VCM_UNDER_DB:g} required")
    return all(row["passed"] for row in rows)


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "case":
            sys.stdout.write(case_parameters(argv[2], float(argv[3])))
            return
        if len(argv) == 3 and argv[1] == "report":
            passed = report(argv[2])
            print("noise-check PASS" if passed else "noise-check FAIL")
            if not passed:
                raise SystemExit(1)
            return
    except (MeasureError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        raise SystemExit(1) from None
    raise SystemExit("usage: python3 -m pocmix.noise_check case NAME RECORD_S | report FOLDER")


if __name__ == "__main__":
    main(sys.argv)
