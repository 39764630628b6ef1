# ---------------------------------------------------------------------------
# test_loop.py  tests of the loop-gain probe and netlist cuts
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from pocmix import loop, measure


def injections(gain, driver_ohm, load_ohm):
    """T_v and T_i of a loop with an open-loop gain, a driver and a load, cut between them."""
    voltage_ratio = gain + driver_ohm / load_ohm
    current_ratio = (1 + gain) * load_ohm / driver_ohm
    return voltage_ratio, current_ratio


@pytest.mark.parametrize("gain, driver, load", [(10, 1e3, 1e3), (10, 1e3, 2e3), (300, 50, 1e4), (0.5, 1e4, 10)])
def test_return_ratio_of_a_loaded_loop(gain, driver, load):
    expected = gain * load / (load + driver)
    assert loop.return_ratio(*injections(gain, driver, load)) == pytest.approx(expected)


def test_return_ratio_is_the_voltage_ratio_behind_a_stiff_driver():
    assert loop.return_ratio(42.0, 1e12) == pytest.approx(42.0, rel=1e-9)


def test_return_ratio_without_gain_is_zero():
    assert loop.return_ratio(*injections(0.0, 1e3, 3e3)) == pytest.approx(0.0, abs=1e-12)


NETLIST = """\
.subckt amp in out vdd vss
xrf out in vss rppd w=1u l=4u
xm1 out in vss vss sg13_lv_nmos w=4u l=0.2u
.ends amp
.subckt top a b c vdd vss
xone a b vdd vss amp
xtwo c b vdd vss amp
.ends top
"""


def test_cut_probes_one_instance_only():
    text, sides = loop.instrument(NETLIST, loop.Loop("amp", "top.xone", "amp", (loop.Cut("xrf", 1),)))
    assert "xone a b vdd vss amp_probed" in text
    assert "xtwo c b vdd vss amp\n" in text
    assert "xrf out in_cut0 vss rppd w=1u l=4u" in text
    assert "vprobe0 in in_cut0 dc 0 ac {probe_v0}" in text
    assert "iprobe0 0 in dc 0 ac {probe_i0}" in text
    assert text.count(".subckt amp ") == 1 and text.count(".subckt amp_probed ") == 1


def test_cut_into_the_instance_swaps_the_sides():
    text, sides = loop.instrument(NETLIST, loop.Loop("amp", "top.xone", "amp", (loop.Cut("xm1", 1, leaves_instance=False),)))
    assert "vprobe0 in_cut0 in dc 0 ac {probe_v0}" in text
    assert "iprobe0 0 in_cut0 dc 0 ac {probe_i0}" in text


@pytest.mark.parametrize("where, words", [
    (loop.Loop("amp", "top.xone", "amp", (loop.Cut("xr9", 1),)), "no instance xr9"),
    (loop.Loop("amp", "top.xone", "amp", (loop.Cut("xrf", 5),)), "no terminal 5"),
    (loop.Loop("amp", "top.xnone", "amp", (loop.Cut("xrf", 1),)), "no instance xnone"),
    (loop.Loop("amp", "top.xone", "tia", (loop.Cut("xrf", 1),)), "0 times"),
])
def test_cut_that_misses_fails(where, words):
    with pytest.raises(measure.MeasureError, match=words):
        loop.instrument(NETLIST, where)


def test_differential_loop_gain_from_two_cuts():
    # two equal halves driven in antiphase give each half's own ratio
    gain, driver, load = 20.0, 1e3, 4e3
    expected = gain * load / (load + driver)
    b = np.array([1.0, 2.0])
    a = -(gain + driver / load) * b
    into_a = 1 / (1 + 1 / ((1 + gain) * load / driver))
    voltage_run = {"a0": a, "b0": b, "a1": -a, "b1": -b}
    current_run = {"i0": np.full(2, into_a), "i1": np.full(2, -into_a)}
    assert loop.loop_gain(voltage_run, current_run, (1, -1)) == pytest.approx(np.full(2, expected))



def test_slice_common_mode_loop_runs_with_settle_high_and_low():
    loops = {item.name: item for item in loop.LOOPS}
    assert not loops["slice_cm"].settle and loops["slice_cm_settle"].settle
    for name in ("slice_cm", "slice_cm_settle"):
        assert loops[name].path == "pocmix.xbias"
        assert {cut.instance for cut in loops[name].cuts} == {"xsb1", "xsb2", "xfb1", "xfb2"}
        assert loops[name].signs == (1, 1, 1, 1)
        assert not loops[name].unloaded


@pytest.mark.parametrize("settle, level", [(False, "dc 0"), (True, "dc {vdd}")])
def test_deck_drives_settle_as_the_loop_asks(settle, level):
    cells = NETLIST.replace("top", "pocmix")
    item = loop.Loop("amp", "pocmix.xone", "amp", (loop.Cut("xrf", 1),), settle=settle)
    text = loop.deck("* header", cells, item, "v", True)
    driven = [line for line in text.splitlines() if line.startswith("vsettle")]
    assert len(driven) == 1 and driven[0].split()[1:] == ["settle", "0", *level.split()]


def test_loop_without_unloaded_run_prints_loaded_only(tmp_path, monkeypatch, capsys):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    margins = {("both", True): 70.0, ("both", False): 50.0, ("loaded", True): 60.0}
    monkeypatch.setattr(loop, "LOOPS", (loop.Loop("both", "a.b", "c", ()), loop.Loop("loaded", "a.b", "c", (), unloaded=False)))
    monkeypatch.setattr(loop, "margin", lambda folder, header, cells, item, loaded: (margins[item.name, loaded], 1e6))
    loop.main()
    out = capsys.readouterr().out
    assert "pm_both_unloaded_deg = 50" in out and "pm_loaded_deg = 60" in out
    assert "pm_loaded_unloaded" not in out
    assert "pm_worst_deg = 50" in out
