# ---------------------------------------------------------------------------
# test_post.py  tests of the whole-chain bench figures
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from pocmix import measure, noise, post

from printout import figures

ROOT = Path(__file__).resolve().parents[1]

FLO = 300e6


@pytest.fixture(autouse=True)
def plain_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# gain
# ---------------------------------------------------------------------------

def gain_run(tmp_path, quadrature_sign=1.0, group_peaks=(0.45, 0.40, 0.40)):
    time = np.linspace(0, 50e-9 + 25 / FLO, 40001)
    frf, fbb = FLO * 26 / 25, FLO / 25
    gate = np.where(np.sin(2 * np.pi * FLO * time) > 0.9, 1.2, 0.0)
    columns = {
        "time": time,
        "emf": 6e-3 * np.cos(2 * np.pi * frf * time + 0.1),
        "rf": 3e-3 * np.cos(2 * np.pi * frf * time),
        "vi": 0.06 * np.cos(2 * np.pi * fbb * time),
        "vq": quadrature_sign * 0.03 * np.sin(2 * np.pi * fbb * time),
        "i_rf": np.full_like(time, 12e-3),
        "i_mix": np.full_like(time, 3.5e-3),
        "i_bb": np.full_like(time, 5e-3),
        "i_lo": np.full_like(time, 1e-3),
        "i_bias": np.full_like(time, 20e-6),
        "lo0": gate,
        "vth": np.full_like(time, 0.5),
    }
    for (group, node), peak in zip((("sa", "bb1"), ("sb", "bb0"), ("sc", "bb7")), group_peaks):
        # a closed switch carries the ripple to both of its terminals
        columns[group] = np.where(gate > 0, peak, 0.4)
        columns[node] = np.where(gate > 0, peak + 0.01, 0.4)
    write(tmp_path / "gain.txt", columns)
    (tmp_path / "run.log").write_text("slice_vdsat_v = 0.13\nslice_vds_v = 0.40\n")
    noise_runs(tmp_path)


SOURCE_NOISE = 4 * measure.BOLTZMANN * 290 * 50


def noise_runs(tmp_path, lna=0.5, tia=1.0):
    """Held listings of a chain with 10 dB of conversion gain from the EMF and 20 dB from the pin.

    The LNA adds lna times the source's noise ahead of the switches, and the TIA
    tia times the source's converted noise behind them.
    """
    converted = 2 * 10 ** 2 * SOURCE_NOISE
    listings = {
        "noise_ahead.txt": {"rsource": SOURCE_NOISE, "n.xdut.xlna.xrf.nr1": lna * SOURCE_NOISE},
        "noise_behind.txt": {"rsource": 1e-3 * SOURCE_NOISE, "n.xdut.xtia_q.xrf_p.nr1": tia * converted},
    }
    for name, devices in listings.items():
        lines = [f"onoise_{device} = {math.sqrt(power):.9e}" for device, power in devices.items()]
        lines.append(f"onoise_spectrum = {math.sqrt(sum(devices.values())):.9e}")
        (tmp_path / name).write_text("\n".join(lines) + "\n")
    # held figure on I of 3 dB, static gain 40 dB from the pin
    (tmp_path / "noise_first_cut.txt").write_text(f"inoise_spectrum = {math.sqrt(2 * SOURCE_NOISE):.9e}\n")
    (tmp_path / "held_gain.txt").write_text("static_gain = 1.000000e+02\n")
    (tmp_path / "cells.spice").write_text((ROOT / "cells" / "hr_core.spice").read_text())


def test_gain_figures_of_a_known_chain(tmp_path, capsys):
    gain_run(tmp_path)
    post.gain(tmp_path, FLO, 1.2)
    found = figures(capsys.readouterr().out)
    assert found["gain_db"] == pytest.approx(20 * math.log10(20), abs=0.01)
    assert found["q_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert found["iq_phase_deg"] == pytest.approx(-90, abs=0.1)
    assert found["power_mw"] == pytest.approx(1.2 * 21.52, rel=1e-4)
    assert found["i_lna_ma"] == pytest.approx(12.0, rel=1e-4)
    assert found["switch_overdrive_v"] == pytest.approx(1.2 - 0.45 - 0.5, abs=1e-6)


def test_gain_bench_noise_figures(tmp_path, capsys):
    gain_run(tmp_path)
    post.gain(tmp_path, FLO, 1.2)
    output = capsys.readouterr().out
    found = figures(output)
    folding = noise.folding()
    assert found["nf_ahead"] == pytest.approx(1.5 * folding, rel=1e-4)
    assert found["nf_behind"] == pytest.approx(1.0, rel=1e-4)
    assert found["nf_db"] == pytest.approx(10 * math.log10(1.5 * folding + 1), abs=1e-3)
    assert found["nf_ssb_db"] - found["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert found["static_over_conv_db"] == pytest.approx(20 * math.log10(100 / 20), abs=0.01)
    assert found["nf_first_cut_db"] == pytest.approx(10 * math.log10(2) + 20 * math.log10(5), abs=0.01)
    assert "ahead 1: rsource 66.7 % of the ahead term" in output
    assert "behind 1: n.xdut.xtia_q.xrf_p.nr1 100.0 % of the behind term" in output


@pytest.mark.parametrize("lna, tia", [(0.5, 1.0), (1.0, 0.5)])
def test_gain_bench_noise_terms_in_either_order(tmp_path, capsys, lna, tia):
    gain_run(tmp_path)
    noise_runs(tmp_path, lna=lna, tia=tia)
    post.gain(tmp_path, FLO, 1.2)
    found = figures(capsys.readouterr().out)
    assert found["nf_ahead"] == pytest.approx((1 + lna) * noise.folding(), rel=1e-4)
    assert found["nf_behind"] == pytest.approx(tia, rel=1e-4)


@pytest.mark.parametrize("name", ["noise_ahead.txt", "noise_behind.txt", "noise_first_cut.txt", "held_gain.txt",
                                  "cells.spice"])
def test_gain_without_a_noise_run_fails(tmp_path, name):
    gain_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError, match="not written"):
        post.gain(tmp_path, FLO, 1.2)


def test_gain_sees_a_swapped_quadrature(tmp_path, capsys):
    gain_run(tmp_path, quadrature_sign=-1.0)
    post.gain(tmp_path, FLO, 1.2)
    assert figures(capsys.readouterr().out)["iq_phase_deg"] == pytest.approx(90, abs=0.1)


@pytest.mark.parametrize("peaks, least", [((0.45, 0.40, 0.40), 0.25), ((0.40, 0.40, 0.47), 0.23), ((0.40, 0.46, 0.40), 0.24)])
def test_switch_overdrive_takes_the_worst_group(tmp_path, capsys, peaks, least):
    gain_run(tmp_path, group_peaks=peaks)
    post.gain(tmp_path, FLO, 1.2)
    assert figures(capsys.readouterr().out)["switch_overdrive_v"] == pytest.approx(least, abs=1e-6)


def test_slice_headroom_held_and_in_the_window(tmp_path, capsys):
    gain_run(tmp_path, group_peaks=(0.45, 0.40, 0.40))
    post.gain(tmp_path, FLO, 1.2)
    found = figures(capsys.readouterr().out)
    assert found["slice_headroom_v"] == pytest.approx(0.27, abs=1e-9)
    assert found["slice_drain_min_v"] == pytest.approx(0.40, abs=1e-9)
    assert found["slice_headroom_min_v"] == pytest.approx(0.27, abs=1e-9)


def test_gain_without_the_slice_saturation_voltage_fails(tmp_path):
    gain_run(tmp_path)
    (tmp_path / "run.log").write_text("slice_vds_v = 0.40\n")
    with pytest.raises(measure.MeasureError, match="printed no slice_vdsat_v"):
        post.gain(tmp_path, FLO, 1.2)


def test_gain_without_waveforms_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not written"):
        post.gain(tmp_path, FLO, 1.2)


# ---------------------------------------------------------------------------
# hr
# ---------------------------------------------------------------------------

def hr_run(tmp_path, i_levels, q_levels, front=(-3.0, -6.0)):
    time = np.linspace(0, 30e-9 + 1 / 6e6, 60001)

    def branch(levels):
        return sum(level * np.cos(2 * np.pi * freq * time + 0.3) for level, freq in zip(levels, (18e6, 24e6, 30e6)))

    write(tmp_path / "hr.txt", {"time": time, "vi": branch(i_levels), "vq": branch(q_levels)})
    (tmp_path / "run.log").write_text(f"front_hr3_db = {front[0]}\nfront_hr5_db = {front[1]}\n")


def test_hr_reads_each_tone_on_its_own_bin(tmp_path, capsys):
    hr_run(tmp_path, (0.1, 1e-4, 1e-5), (0.1, 1e-5, 1e-4))
    post.hr(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["hr3_i_db"] == pytest.approx(60, abs=0.05)
    assert found["hr5_i_db"] == pytest.approx(80, abs=0.05)
    assert found["hr3_q_db"] == pytest.approx(80, abs=0.05)
    assert found["hr5_q_db"] == pytest.approx(60, abs=0.05)
    assert found["hr_worst_db"] == pytest.approx(60, abs=0.05)


@pytest.mark.parametrize("i_levels, q_levels, worst", [
    ((0.1, 1e-4, 1e-6), (0.1, 1e-6, 3e-4), 20 * math.log10(0.1 / 3e-4)),
    ((0.1, 1e-6, 3e-4), (0.1, 1e-4, 1e-6), 20 * math.log10(0.1 / 3e-4)),
])
def test_hr_worst_in_either_branch(tmp_path, capsys, i_levels, q_levels, worst):
    hr_run(tmp_path, i_levels, q_levels)
    post.hr(tmp_path)
    assert figures(capsys.readouterr().out)["hr_worst_db"] == pytest.approx(worst, abs=0.05)


def test_hr_of_the_mixer_takes_out_the_front_end_roll_off(tmp_path, capsys):
    hr_run(tmp_path, (0.1, 1e-4, 1e-5), (0.1, 1e-5, 1e-4), front=(-3.0, -6.0))
    post.hr(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["hr3_i_mixer_db"] == pytest.approx(57, abs=0.05)
    assert found["hr5_i_mixer_db"] == pytest.approx(74, abs=0.05)
    assert found["hr5_q_mixer_db"] == pytest.approx(54, abs=0.05)
    assert found["hr_worst_db"] == pytest.approx(60, abs=0.05)


def test_hr_without_the_front_end_figures_fails(tmp_path):
    hr_run(tmp_path, (0.1, 1e-4, 1e-5), (0.1, 1e-5, 1e-4))
    (tmp_path / "run.log").write_text("front_hr3_db = -3\n")
    with pytest.raises(measure.MeasureError, match="no front_hr5_db"):
        post.hr(tmp_path)


def test_hr_with_a_garbled_table_fails(tmp_path):
    (tmp_path / "hr.txt").write_text(" time vi vq\n 0 1 2\n 1e-9 abc 2\n")
    (tmp_path / "run.log").write_text("front_hr3_db = -3\nfront_hr5_db = -6\n")
    with pytest.raises(measure.MeasureError):
        post.hr(tmp_path)


def test_post_exits_nonzero_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        post.main(["post", "hr"])
    assert stop.value.code == 1


SCHEMATIC_CORE = ".subckt hr_core rf vss\nxwrf rf vss cparasitic c=120f\n.ends hr_core\n"
DRAWN_SCHEMATIC_CORE = ".subckt hr_core bb0 vss\nxcb00 bb0 vss cap_cmim w=40.8u l=40.8u\n.ends hr_core\n"
EXTRACTED_CORE = ".subckt hr_core rf vss\nc1 rf vss 1.2e-13\n.ends hr_core\n"


@pytest.mark.parametrize("seed, core, printed", [
    ("", SCHEMATIC_CORE, "hr_worst_db"),
    ("10001", EXTRACTED_CORE, "hr_worst_db"),
    ("10001", SCHEMATIC_CORE, "hr_worst_schematic_db"),
    ("10001", DRAWN_SCHEMATIC_CORE, "hr_worst_schematic_db"),
])
def test_hr_of_a_mismatch_sample_needs_the_extracted_core(tmp_path, capsys, monkeypatch, seed, core, printed):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    (tmp_path / "cells.spice").write_text(core)
    hr_run(tmp_path, (0.1, 1e-4, 1e-5), (0.1, 1e-5, 1e-4))
    post.hr(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found[printed] == pytest.approx(60, abs=0.05)
    assert ("hr_worst_db" in found) == (printed == "hr_worst_db")


def test_hr_sample_without_its_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "10001")
    hr_run(tmp_path, (0.1, 1e-4, 1e-5), (0.1, 1e-5, 1e-4))
    with pytest.raises(measure.MeasureError, match="not written"):
        post.hr(tmp_path)


# ---------------------------------------------------------------------------
# iip3
# ---------------------------------------------------------------------------

def test_intercept_of_a_product_30_db_down_is_15_db_up():
    assert post.intercept_dbm(-25.0, 1.0, 10 ** (-30 / 20)) == pytest.approx(-10.0)


def through_cubic(time, cubic, shift=0.0, extra=(0.0, 0.0), level=1.0):
    """Two tones of amplitude level at 12 and 18 MHz above shift through y = x - cubic x^3.

    extra adds a further tone on the lower and upper product bins.
    """
    x = level * (np.cos(2 * np.pi * (shift + 12e6) * time) + np.cos(2 * np.pi * (shift + 18e6) * time))
    return (x - cubic * x ** 3 + extra[0] * np.cos(2 * np.pi * (shift + 6e6) * time)
            + extra[1] * np.cos(2 * np.pi * (shift + 24e6) * time))


QUIET = 10 ** (-6 / 20)


def two_tone_run(tmp_path, cubic=1e-3, lna_cubic=1e-4, large_cubic=3e-3, extra=(0.0, 0.0), quiet_extra=(0.0, 0.0)):
    time = np.linspace(0, 30e-9 + 1 / 6e6, 120001)
    write(tmp_path / "iip3.txt", {"time": time, "vi": through_cubic(time, cubic, extra=extra),
                                  "lna": through_cubic(time, lna_cubic, shift=FLO),
                                  "nodes": through_cubic(time, cubic)})
    write(tmp_path / "iip3_large.txt", {"time": time, "vi": through_cubic(time, large_cubic)})
    write(tmp_path / "iip3_quiet.txt", {"time": time,
                                        "vi": through_cubic(time, cubic, extra=quiet_extra, level=QUIET)})


def intercept_of(cubic, tone_dbm):
    # unit tones: the intercept amplitude is sqrt(4 / (3 cubic)) in dB above the tone
    return tone_dbm + 20 * math.log10(math.sqrt(4 / (3 * cubic)))


def test_iip3_of_a_known_cubic(tmp_path, capsys):
    two_tone_run(tmp_path)
    post.iip3(tmp_path, FLO)
    found = figures(capsys.readouterr().out)
    assert found["iip3_dbm"] == pytest.approx(intercept_of(1e-3, -40.0), abs=0.05)
    assert found["iip3_lower_dbm"] == pytest.approx(found["iip3_upper_dbm"], abs=0.05)
    assert found["iip3_nodes_dbm"] == pytest.approx(found["iip3_dbm"], abs=0.05)


def test_iip3_of_the_lna_output_is_read_at_the_rf(tmp_path, capsys):
    two_tone_run(tmp_path)
    post.iip3(tmp_path, FLO)
    found = figures(capsys.readouterr().out)
    assert found["iip3_lna_dbm"] == pytest.approx(intercept_of(1e-4, -40.0), abs=0.05)


def test_large_signal_intercept_refers_to_its_own_tone_level(tmp_path, capsys):
    two_tone_run(tmp_path)
    post.iip3(tmp_path, FLO)
    found = figures(capsys.readouterr().out)
    assert found["iip3_large_dbm"] == pytest.approx(intercept_of(3e-3, -25.0), abs=0.05)


@pytest.mark.parametrize("extra, worse", [((0.0, 2e-3), "iip3_upper_dbm"), ((2e-3, 0.0), "iip3_lower_dbm")])
def test_iip3_takes_the_worse_product_in_either_order(tmp_path, capsys, extra, worse):
    two_tone_run(tmp_path, extra=extra)
    post.iip3(tmp_path, FLO)
    found = figures(capsys.readouterr().out)
    assert found["iip3_dbm"] == pytest.approx(found[worse])
    assert found["iip3_lower_dbm"] != pytest.approx(found["iip3_upper_dbm"], abs=0.1)


def test_iip3_without_its_large_signal_record_fails(tmp_path):
    two_tone_run(tmp_path)
    (tmp_path / "iip3_large.txt").unlink()
    with pytest.raises(measure.MeasureError, match="not written"):
        post.iip3(tmp_path, FLO)


# slope of the products

def test_products_of_a_cubic_rise_three_db_per_db(tmp_path, capsys):
    two_tone_run(tmp_path)
    post.iip3(tmp_path, FLO)
    found = figures(capsys.readouterr().out)
    assert found["iip3_slope_lower"] == pytest.approx(3.0, abs=0.01)
    assert found["iip3_slope_upper"] == pytest.approx(3.0, abs=0.01)
    assert found["iip3_slope_pass"] == 1


def test_product_slopes_of_known_levels():
    time = np.linspace(0, 30e-9 + 1 / 6e6, 60001)
    quiet = (time, 1e-4 * np.cos(2 * np.pi * 6e6 * time) + 1e-4 * np.cos(2 * np.pi * 24e6 * time))
    loud = (time, 1e-3 * np.cos(2 * np.pi * 6e6 * time) + 1e-2 * np.cos(2 * np.pi * 24e6 * time))
    lower, upper = post.product_slopes(quiet, loud, -46.0, -36.0)
    assert lower == pytest.approx(2.0, abs=1e-3)
    assert upper == pytest.approx(4.0, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        post.product_slopes(loud, quiet, -36.0, -46.0)


# A steady tone on one product bin, in phase with the cubic's product, makes that
# product rise too slowly, in either order.
@pytest.mark.parametrize("steady_tone, slow, cubic_only", [((-2e-4, 0.0), "iip3_slope_lower", "iip3_slope_upper"),
                                                            ((0.0, -2e-4), "iip3_slope_upper", "iip3_slope_lower")])
def test_a_product_off_the_slope_fails_the_check(tmp_path, capsys, steady_tone, slow, cubic_only):
    two_tone_run(tmp_path, extra=steady_tone, quiet_extra=steady_tone)
    post.iip3(tmp_path, FLO)
    found = figures(capsys.readouterr().out)
    assert found[slow] == pytest.approx(20 * math.log10(9.5e-4 / (0.75e-3 * QUIET ** 3 + 2e-4)) / 6, abs=0.02)
    assert found[cubic_only] == pytest.approx(3.0, abs=0.01)
    assert found["iip3_slope_pass"] == 0


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_iip3_without_a_readable_quiet_record_fails(tmp_path, damage):
    two_tone_run(tmp_path)
    path = tmp_path / "iip3_quiet.txt"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(measure.MeasureError):
        post.iip3(tmp_path, FLO)
