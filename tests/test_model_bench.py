# ---------------------------------------------------------------------------
# test_model_bench.py  readers of the model bench's block simulations
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pocmix import measure, model_bench as bench

RNET = """\
.subckt rnet bb0 bb1 sum_ip vss
* group 0
xr0l    bb1    sum_ip  vss rppd w=5u l=13u
xr0c    bb0    sum_ip  vss rppd w=7u l=13u
.ends rnet
"""


def test_printed_reads_the_last_value_and_refuses_the_rest():
    log = "g_on = 1.0e-2\nnoise\ng_on = 2.5e-2\n"
    assert measure.printed(log, "g_on") == 2.5e-2
    for garbled in ("", "vth = abc\n", "vth = nan\n"):
        with pytest.raises(measure.MeasureError):
            measure.printed(log + garbled, "vth")


def test_source_factor_needs_one_source_resistor():
    assert bench.source_factor({"rsource": 1.0, "xlna.xmn": 0.25, "xlna.xrf": 0.05}) == pytest.approx(1.3)
    with pytest.raises(bench.BenchError):
        bench.source_factor({"xlna.xmn": 0.25})


def test_summing_resistors_are_read_from_the_netlist():
    assert bench.rnet_resistors(RNET) == [("bb1", "sum_ip", "w=5u l=13u"), ("bb0", "sum_ip", "w=7u l=13u")]
    with pytest.raises(bench.BenchError):
        bench.rnet_resistors(RNET.replace("xr0c    bb0    sum_ip  vss rppd", "xr0c bb0 sum_ip"))
    with pytest.raises(Exception):
        bench.rnet_resistors(RNET.replace(".ends rnet", ""))


def test_rppd_sigma_adds_sheet_width_and_length():
    kit = {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01}
    expected = math.sqrt(0.015 ** 2 / 65 + (0.01 / 5) ** 2 + (0.01 / 13) ** 2)
    assert bench.rppd_sigma("w=5u l=13u", kit) == pytest.approx(expected)
    assert bench.rppd_sigma("w=10u l=13u", kit) < bench.rppd_sigma("w=5u l=13u", kit)


def test_kit_mismatch_is_read_from_the_kit():
    mos = bench.kit_mos_mismatch()
    assert mos[("nmos", "delvto")] == pytest.approx(0.0039)
    assert mos[("pmos", "factuo")] == pytest.approx(0.0033)
    assert bench.kit_rppd_mismatch()["smm_rsh"] == pytest.approx(1.5)


def test_missing_kit_files_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "KIT_MODELS", tmp_path)
    with pytest.raises(OSError):
        bench.kit_mos_mismatch()
    (tmp_path / "resistors_mod_mismatch.lib").write_text(".subckt rppd 1 2 bn\n+smm_w=0.01\n.ends rppd\n")
    with pytest.raises(bench.BenchError):
        bench.kit_rppd_mismatch()


def test_intercept_from_a_tone_and_its_product():
    assert bench.intercept(1.0, 1e-4, 0.01) == pytest.approx(1.0)
    assert bench.intercept(2.0, 2e-4, 0.01) == pytest.approx(1.0)
    with pytest.raises(bench.BenchError):
        bench.intercept(1.0, 0.0, 0.01)


def test_short_record_fit_finds_the_tone_beside_the_lo():
    time = np.linspace(0, 72e-9, 7201)
    signal = (0.02 + 1e5 * time + 0.1 * np.cos(2 * np.pi * 12e6 * time + 0.3)
              + 0.05 * np.sin(2 * np.pi * 300e6 * time))
    assert bench.fit_tone(time, signal, 12e6, 30e-9, also=(300e6,)) == pytest.approx(0.1, rel=1e-4)
    with pytest.raises(bench.BenchError):
        bench.fit_tone(time, signal, 12e6, 60e-9)


def phases(path, flo, gap, shift=None):
    """Eight trapezoid phases with a given non-overlap, written as wrdata does."""
    period = 1 / flo
    time = np.linspace(0, 4 * period, 40001)
    edge = 20e-12
    columns = []
    for k in range(8):
        rise = k * period / 8 + gap / 2
        fall = (k + 1) * period / 8 - gap / 2
        if shift and k in shift:
            rise, fall = rise + shift[k][0], fall + shift[k][1]
        local = np.mod(time - rise + period / 2, period) - period / 2
        width = fall - rise
        wave = np.clip(np.minimum(local / edge + 0.5, (width - local) / edge + 0.5), 0, 1) * 1.2
        columns.append(wave)
    names = "time " + " ".join(f"v(lo{k})" for k in range(8))
    rows = np.column_stack([time] + columns)
    path.write_text(names + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_edges_give_the_gap_and_a_moved_edge(tmp_path):
    flo = 300e6
    phases(tmp_path / "even.txt", flo, 30e-12)
    rises, falls, slope_r, slope_f = bench.edges(tmp_path / "even.txt", flo, 0.6)
    assert bench.gap(rises, falls, 1 / flo) == pytest.approx(30e-12, abs=0.2e-12)
    assert slope_r == pytest.approx(1.2 / 20e-12, rel=0.02)
    assert slope_f == pytest.approx(1.2 / 20e-12, rel=0.02)
    phases(tmp_path / "moved.txt", flo, 30e-12, shift={2: (2e-12, -1e-12)})
    moved_r, moved_f, _, _ = bench.edges(tmp_path / "moved.txt", flo, 0.6)
    assert moved_r[2] - rises[2] == pytest.approx(2e-12, abs=0.1e-12)
    assert moved_f[2] - falls[2] == pytest.approx(-1e-12, abs=0.1e-12)


def test_edges_refuse_a_dead_phase(tmp_path):
    flo = 300e6
    phases(tmp_path / "even.txt", flo, 30e-12)
    table = (tmp_path / "even.txt").read_text().splitlines()
    names = table[0]
    rows = [line.split() for line in table[1:]]
    for row in rows:
        row[4] = "0.0"
    (tmp_path / "dead.txt").write_text(names + "\n" + "\n".join(" ".join(r) for r in rows) + "\n")
    with pytest.raises(bench.BenchError):
        bench.edges(tmp_path / "dead.txt", flo, 0.6)


def test_offset_copy_puts_a_source_at_one_gate():
    lines = [".subckt pg_drv in out vdd vss", "xp1 mid in vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4",
             "xn1 mid in vss vss sg13_lv_nmos w=12u l=0.13u ng=4", ".ends pg_drv"]
    copy = bench.offset_copy(lines, "pg_drv", "xn1", "shift")
    assert copy[0] == ".subckt pg_drv_xn1 in out vdd vss shift=0"
    assert "vxn1_offset in_offset in dc {shift}" in copy
    assert "xn1 mid in_offset vss vss sg13_lv_nmos w=12u l=0.13u ng=4" in copy
    assert "xp1 mid in vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4" in copy


def test_a_missing_block_result_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.front_figures(tmp_path, 300e6, True)
    with pytest.raises(Exception):
        bench.slice_figures(tmp_path, 300e6, 40.0)


# ---------------------------------------------------------------------------
# Two-tone chain transient
# ---------------------------------------------------------------------------

FLO = 300e6
SPACING_N, SPACING_P = 2.0, -1.0       # relative gm change per volt at each gate


def cosine(time, freq, amplitude=1.0, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * time + phase)


def chain_record(path, products=(1e-4, 1e-4), lna_products=(1e-5, 1e-5), gate=(2e-3, 1e-3), omit=None):
    """A two-tone chain record: tones of 0.1 V at the output for 6 mV at the RF pin.

    The nodes carry only the products that the gate voltages at 6 MHz make through
    the slices' gm slopes, so the gate share there is exactly one.
    """
    time = np.linspace(0, 30e-9 + 1 / 6e6, 40001)
    tones = cosine(time, 12e6) + cosine(time, 18e6)
    gate_n, gate_p = cosine(time, 6e6, gate[0], 0.4), cosine(time, 6e6, gate[1], 0.4)
    columns = {"time": time,
               "vi": 0.1 * tones + cosine(time, 6e6, products[0]) + cosine(time, 24e6, products[1]),
               "rf": cosine(time, FLO + 12e6, 6e-3) + cosine(time, FLO + 18e6, 6e-3) + cosine(time, FLO, 1e-3),
               "lna": (cosine(time, FLO + 12e6, 0.05) + cosine(time, FLO + 18e6, 0.05)
                       + cosine(time, FLO + 6e6, lna_products[0]) + cosine(time, FLO + 24e6, lna_products[1])),
               "nodes": 0.1 * (1 + SPACING_N * gate_n + SPACING_P * gate_p) * tones,
               "gate_n": gate_n, "gate_p": gate_p}
    if omit:
        del columns[omit]
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    return time, columns


def intercept_dbm(tone, product):
    return -40.0 + 10 * math.log10(tone / product)


def test_two_tone_gain_and_intercepts_of_a_known_record(tmp_path):
    chain_record(tmp_path / "chain.txt")
    found = bench.two_tone_figures(tmp_path, FLO, SPACING_N, SPACING_P)
    assert found["gain_transistor_db"] == pytest.approx(20 * math.log10(0.1 / 6e-3), abs=0.01)
    assert found["iip3_transistor_dbm"] == pytest.approx(intercept_dbm(0.1, 1e-4), abs=0.02)
    assert found["iip3_transistor_lna_dbm"] == pytest.approx(intercept_dbm(0.05, 1e-5), abs=0.02)
    assert found["gate_n_spacing_mv"] == pytest.approx(2.0, rel=1e-3)
    assert found["gate_p_spacing_mv"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("products, worse", [((1e-4, 4e-4), "iip3_transistor_upper_dbm"),
                                             ((4e-4, 1e-4), "iip3_transistor_lower_dbm")])
def test_two_tone_intercept_takes_the_worse_product_in_either_order(tmp_path, products, worse):
    chain_record(tmp_path / "chain.txt", products=products)
    found = bench.two_tone_figures(tmp_path, FLO, SPACING_N, SPACING_P)
    assert found["iip3_transistor_dbm"] == found[worse]
    assert found[worse] == pytest.approx(intercept_dbm(0.1, 4e-4), abs=0.02)
    assert found["iip3_transistor_lower_dbm"] - found["iip3_transistor_upper_dbm"] == pytest.approx(
        10 * math.log10(products[1] / products[0]), abs=0.02)


def test_gate_share_of_products_made_by_the_gates_alone_is_one(tmp_path):
    time, columns = chain_record(tmp_path / "chain.txt")
    gate_n, gate_p, shares = bench.spacing_share(time, columns["nodes"], columns["gate_n"], columns["gate_p"],
                                                 SPACING_N, SPACING_P)
    assert gate_n == pytest.approx(2e-3, rel=1e-3)
    assert gate_p == pytest.approx(1e-3, rel=1e-3)
    assert shares == pytest.approx([1.0, 1.0], abs=0.01)

    # the PMOS slope with its sign swapped: depth 5 in place of 3
    _, _, swapped = bench.spacing_share(time, columns["nodes"], columns["gate_n"], columns["gate_p"],
                                        SPACING_N, -SPACING_P)
    assert swapped == pytest.approx([5 / 3, 5 / 3], abs=0.02)


def test_gate_share_is_a_half_beside_an_equal_product_in_phase(tmp_path):
    time, columns = chain_record(tmp_path / "chain.txt")
    # each gate sideband is 0.1 x 3 x 1 mV / 2 = 0.15 mV, on the phase of the gate voltage
    nodes = columns["nodes"] + cosine(time, 6e6, 0.15e-3, -0.4) + cosine(time, 24e6, 0.15e-3, 0.4)
    _, _, shares = bench.spacing_share(time, nodes, columns["gate_n"], columns["gate_p"], SPACING_N, SPACING_P)
    assert shares == pytest.approx([0.5, 0.5], abs=0.01)


@pytest.mark.parametrize("omit", ["gate_n", "gate_p", "nodes", "lna"])
def test_two_tone_record_without_a_probe_fails(tmp_path, omit):
    chain_record(tmp_path / "chain.txt", omit=omit)
    with pytest.raises(measure.MeasureError):
        bench.two_tone_figures(tmp_path, FLO, SPACING_N, SPACING_P)


def test_two_tone_record_missing_short_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.two_tone_figures(tmp_path, FLO, SPACING_N, SPACING_P)
    time, columns = chain_record(tmp_path / "chain.txt")
    lines = (tmp_path / "chain.txt").read_text().splitlines()
    (tmp_path / "chain.txt").write_text("\n".join(lines[:10000]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.two_tone_figures(tmp_path, FLO, SPACING_N, SPACING_P)
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "chain.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        bench.two_tone_figures(tmp_path, FLO, SPACING_N, SPACING_P)


def test_nodes_without_a_product_fail_the_gate_share(tmp_path):
    time, columns = chain_record(tmp_path / "chain.txt")
    tones = 0.1 * (cosine(time, 12e6) + cosine(time, 18e6))
    with pytest.raises(bench.BenchError):
        bench.spacing_share(time, tones, columns["gate_n"], columns["gate_p"], SPACING_N, SPACING_P)


def test_draws_refuse_the_low_lo(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.draws(tmp_path, "", "", 102e6, 1.2)


@pytest.mark.parametrize("arguments", [["intercept"], ["draws", "extra"], ["draw"]])
def test_unknown_mode_is_refused(monkeypatch, tmp_path, arguments):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"),
                        ("NETLIST", tmp_path / "cells.spice"), ("FLO", "300e6"), ("VDD", "1.2")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr("sys.argv", ["model_bench", *arguments])
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
