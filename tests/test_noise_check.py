# ---------------------------------------------------------------------------
# test_noise_check.py  tests of the seeded-noise check
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from pocmix import noise, noise_check
from pocmix.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FLO = noise_check.FLO
GRID = 10e-12

HELD = {"rf_i_rf": 1.5, "source_i_rf": 1.5, "slice_a_i_rf": 8.0, "slice_b_i_rf": 11.0,
        "slice_c_i_rf": 8.0, "vcm_i_bb": 0.1, "vcm_q_bb": 1e-11}


def white(level, stop, seed):
    """Gaussian samples on the check's grid with a one-sided density of level."""
    time = np.linspace(0, stop, int(round(stop / GRID)) + 1)
    return time, np.random.default_rng(seed).normal(0, math.sqrt(level / (2 * GRID)), time.size)


def flat(level, time, start, stop):
    """Cosines on every bin of the record up to 66 MHz: a spectrum of exactly level, no draw."""
    record = stop - start
    signal = np.zeros_like(time)
    for bin in range(1, 100):
        sign = 1 if bin % 3 else -1
        signal += sign * math.sqrt(2 * level / record) * np.cos(2 * np.pi * bin * (time - start) / record)
    return signal


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def case_folder(root, name, record, i_level, q_level):
    folder = root / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "case.spice").write_text(noise_check.case_parameters(name, record))
    (folder / "held.txt").write_text("".join(f"{key} = {value:.6e}\n" for key, value in HELD.items()))
    (folder / "run.log").write_text("No. of Data Rows : 1\n")
    stop = noise_check.SETTLE_S + record
    time = np.linspace(0, stop, int(round(stop / 100e-12)) + 1)
    vi, vq = (flat(level, time, stop - record, stop) for level in (i_level, q_level))
    write_table(folder / "record.txt", {"time": time, "emf": np.zeros_like(time), "vi": vi, "vq": vq})
    return folder


def tone_folder(root, gain):
    folder = root / "tone"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "case.spice").write_text(noise_check.case_parameters("tone", 0))
    (folder / "run.log").write_text("No. of Data Rows : 1\n")
    stop = noise_check.SETTLE_S + 25 / FLO
    time = np.linspace(0, stop, int(round(stop / 5e-12)) + 1)
    emf = 6e-3 * np.sin(2 * np.pi * FLO * 26 / 25 * time)
    vi = gain * 6e-3 * np.cos(2 * np.pi * FLO / 25 * time)
    write_table(folder / "record.txt", {"time": time, "emf": emf, "vi": vi, "vq": vi})


def ahead_prediction(name, gain=10.0):
    key, _, _, weight, tsample, _ = noise_check.CASES[name]
    injected = noise_check.sigma(noise_check.CASES[name][1], tsample)
    level = noise_check.density(injected, FLO * 26 / 25, tsample)
    transfer = HELD[noise_check.TRANSFERS[name]] / HELD["rf_i_rf"]
    return 2 * noise.folding() * weight * gain ** 2 * level * transfer ** 2


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def test_held_samples_give_their_density():
    tsample = 50e-12
    assert noise_check.density(noise_check.sigma(4e-16, tsample), 0.0, tsample) == pytest.approx(4e-16, rel=1e-12)
    # first null of the held sequence at the sample rate, half power at 0.443 of it
    assert noise_check.density(1.0, 20e9, tsample) == pytest.approx(0.0, abs=1e-20)
    assert noise_check.density(1.0, 0.4429 / tsample, tsample) / noise_check.density(1.0, 0, tsample) \
        == pytest.approx(0.5, abs=1e-3)


def test_case_injects_one_source_with_its_seed():
    parameters = noise_check.case_parameters("slice_b", 1.5e-6)
    values = dict(re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", parameters))
    assert float(values["sigma_b"]) == pytest.approx(math.sqrt(3 * noise_check.SLICE_DENSITY / (4 / (8 * FLO) / 10)), rel=1e-8)
    assert [key for key in noise_check.SIGMAS if float(values[key]) > 0] == ["sigma_b"]
    assert float(values["record"]) == 1.5e-6
    assert ".options seed=3" in parameters


def test_slice_densities_follow_the_slice_counts():
    densities = [noise_check.CASES[name][1] for name in ("slice_a", "slice_b", "slice_c")]
    assert densities == pytest.approx([2e-18, 3e-18, 2e-18])
    weights = [noise_check.CASES[name][3] for name in ("slice_a", "slice_b", "slice_c")]
    assert weights == [49 / 25, 1.0, 49 / 25]


def test_unknown_case_fails():
    with pytest.raises(MeasureError, match="no noise-check case"):
        noise_check.case_parameters("slice_d", 1.5e-6)


# ---------------------------------------------------------------------------
# Spectra
# ---------------------------------------------------------------------------

def test_band_density_of_white_noise():
    time, signal = white(2e-14, 1.6e-6, seed=3)
    level, bins = noise_check.band_density(time, signal + 1e-3 * time / time[-1], 0.1e-6, 1.6e-6, band=(2e6, 200e6))
    assert bins == 298
    assert level == pytest.approx(2e-14, rel=4 / math.sqrt(bins))
    assert noise_check.band_density(time, signal, 0.1e-6, 1.6e-6)[1] == 28


def test_band_density_sees_a_factor_of_two():
    time, signal = white(2e-14, 1.6e-6, seed=5)
    low = noise_check.band_density(time, signal, 0.1e-6, 1.6e-6)[0]
    high = noise_check.band_density(time, math.sqrt(2) * signal, 0.1e-6, 1.6e-6)[0]
    assert high / low == pytest.approx(2.0, rel=1e-9)


def test_band_density_of_a_tone_in_band_is_its_power_over_the_band():
    time = np.linspace(0, 1.5e-6, 150001)
    signal = 1e-3 * np.sin(2 * np.pi * 10e6 * time)
    level, bins = noise_check.band_density(time, signal, 0, 1.5e-6)
    assert level * bins * (1 / 1.5e-6) == pytest.approx(0.5e-6, rel=1e-2)


def test_spread_of_27_bins():
    assert noise_check.spread_db(27) == pytest.approx(10 * math.log10(1 + 1 / math.sqrt(27)), rel=1e-12)


def test_record_outside_the_run_fails():
    time, signal = white(1e-14, 0.5e-6, seed=1)
    with pytest.raises(MeasureError, match="outside"):
        noise_check.band_density(time, signal, -0.1e-6, 0.5e-6)


# ---------------------------------------------------------------------------
# Cases against the estimate
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["source", "slice_a", "slice_b"])
@pytest.mark.parametrize("offset_db, passed", [(-1.5, True), (3.0, False)])
def test_ahead_case_is_held_to_its_prediction(tmp_path, name, offset_db, passed):
    level = ahead_prediction(name) * 10 ** (offset_db / 10)
    folder = case_folder(tmp_path, name, 1.5e-6, level, level)
    rows = noise_check.case_rows(folder, name, 10.0, noise.folding())
    for row in rows:
        assert row["predicted"] == pytest.approx(ahead_prediction(name), rel=1e-9)
        assert 10 * math.log10(row["measured"] / row["predicted"]) == pytest.approx(offset_db, abs=0.01)
        assert row["passed"] is passed


def test_edge_slice_prediction_is_49_over_25_of_its_held_value(tmp_path):
    folder = case_folder(tmp_path, "slice_a", 1.5e-6, 1e-14, 1e-14)
    row = noise_check.case_rows(folder, "slice_a", 10.0, noise.folding())[0]
    held = 2 * noise.folding() * 100 * noise_check.density(noise_check.sigma(2e-18, 1 / 12e9), FLO * 26 / 25, 1 / 12e9) \
        * (8.0 / 1.5) ** 2
    assert row["predicted"] == pytest.approx(49 / 25 * held, rel=1e-9)


@pytest.mark.parametrize("i_under_db, q_under_db, passed", [(30, 30, True), (10, 30, False), (30, 10, False)])
def test_vcm_must_stay_20_db_under_its_held_figure(tmp_path, i_under_db, q_under_db, passed):
    held_i = noise_check.density(noise_check.sigma(noise_check.VCM_DENSITY, 1e-9), FLO / 25, 1e-9) * 0.1 ** 2
    folder = case_folder(tmp_path, "vcm", 1.5e-6, held_i * 10 ** (-i_under_db / 10), held_i * 10 ** (-q_under_db / 10))
    rows = noise_check.case_rows(folder, "vcm", 10.0, noise.folding())
    assert all(row["limit"] == pytest.approx(held_i / 100, rel=1e-9) for row in rows)
    assert all(row["held"] == pytest.approx(held_i, rel=1e-9) for row in rows)
    assert all(row["predicted"] == pytest.approx(held_i * 1e-20, rel=1e-9) for row in rows)
    assert all(row["passed"] for row in rows) is passed


def test_short_record_never_passes(tmp_path):
    folder = case_folder(tmp_path, "slice_b", 0.2e-6, 1e-20, 1e-20)
    assert not any(row["passed"] for row in noise_check.case_rows(folder, "slice_b", 10.0, noise.folding()))


def test_conversion_gain_from_the_tone_case(tmp_path):
    tone_folder(tmp_path, 9.5)
    assert noise_check.conversion_gain(tmp_path / "tone") == pytest.approx(9.5, rel=1e-4)


@pytest.mark.parametrize("damage", ["held.txt", "record.txt", "run.log", "case.spice", "aborted", "cut"])
def test_damaged_case_fails(tmp_path, damage):
    folder = case_folder(tmp_path, "source", 1.5e-6, 1e-14, 1e-14)
    if damage == "aborted":
        (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n")
    elif damage == "cut":
        lines = (folder / "record.txt").read_text().splitlines()
        (folder / "record.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    else:
        (folder / damage).unlink()
    with pytest.raises(MeasureError):
        noise_check.case_rows(folder, "source", 10.0, noise.folding())


def test_report_fails_without_the_tone_case(tmp_path):
    case_folder(tmp_path, "source", 1.5e-6, 1e-14, 1e-14)
    with pytest.raises(MeasureError, match="not written"):
        noise_check.report(tmp_path)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def subcircuit(text, name):
    body = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    assert body, f"no subcircuit {name}"
    joined = re.sub(r"\n\+", " ", body[1])
    lines = [line.split("$")[0].split() for line in joined.splitlines()]
    return [words for words in lines if words and not words[0].startswith("*")]


def test_check_top_level_is_pocmix_with_vcm_split():
    pocmix = subcircuit((ROOT / "cells" / "pocmix.spice").read_text(), "pocmix")
    check = subcircuit((ROOT / "benches" / "noise_check.sp").read_text(), "pocmix_vcm")
    injected = [words for words in check if words[0] == "vinject"]
    assert len(injected) == 1 and injected[0][1:3] == ["vcm_bias", "vcm"]
    rebuilt = [["vcm" if word == "vcm_bias" else word for word in words] for words in check if words[0] != "vinject"]
    assert rebuilt == pocmix


def all_cases(root, slice_b_offset_db=-1.0):
    tone_folder(root, 10.0)
    for name in ("source", "slice_a", "slice_c"):
        case_folder(root, name, 1.5e-6, 0.8 * ahead_prediction(name), 0.8 * ahead_prediction(name))
    level = ahead_prediction("slice_b") * 10 ** (slice_b_offset_db / 10)
    case_folder(root, "slice_b", 1.5e-6, level, level)
    held_i = noise_check.density(noise_check.sigma(noise_check.VCM_DENSITY, 1e-9), FLO / 25, 1e-9) * 0.1 ** 2
    case_folder(root, "vcm", 1.5e-6, held_i * 1e-4, held_i * 1e-4)


@pytest.mark.parametrize("offset_db, passed", [(-1.0, True), (1.5, False)])
def test_report_judges_every_case(tmp_path, capsys, offset_db, passed):
    all_cases(tmp_path, offset_db)
    assert noise_check.report(tmp_path) is passed
    output = capsys.readouterr().out
    assert len(re.findall(r"(?m)^(source|slice_[abc]|vcm) +[IQ] ", output)) == 10
    assert re.search(r"(?m)^slice_b +I .* {offset:.2f} ".format(offset=offset_db), output)
    assert "vcm on I: 40.00 dB under the held figure on I" in output
