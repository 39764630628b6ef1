# ---------------------------------------------------------------------------
# test_noise.py  tests of the noise-figure estimate
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from pocmix import noise
from pocmix.measure import BOLTZMANN, MeasureError

SOURCE = 4 * BOLTZMANN * 290 * 50
GAIN = 20.0
CONVERTED = 2 * GAIN ** 2 * SOURCE

LNA = "n.xdut.xlna.xmn.nsg13_lv_nmos"
BIAS = "n.xdut.xbias.xncg1.nsg13_lv_nmos"
TIA = "n.xdut.xtia_q.xmp_in_p.nsg13_lv_pmos"

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = (ROOT / "cells" / "hr_core.spice").read_text()
EXTRACTED = (ROOT / "tests" / "cases" / "hr_core_extracted.spice").read_text()
RULES = noise.rules_for(SCHEMATIC)


def folding_29_41_29():
    """Folding of the 29:41:29 staircase, worked by hand from its Fourier series."""
    sinc = math.sin(math.pi / 8) / (math.pi / 8)
    fundamental = (2 * 41 + 4 * 29 * math.cos(math.pi / 4)) / 8 * sinc
    return (2 * 41 ** 2 + 4 * 29 ** 2) / 8 / (2 * fundamental ** 2)


def listing_text(devices, parts=True):
    lines = ["frequency = 3.120000e+08", "inoise_spectrum = 1.000000e-09"]
    for name, power in devices.items():
        lines.append(f"onoise_{name} = {math.sqrt(power):.9e}")
        if parts:
            lines.append(f"onoise_{name}_thermal = {math.sqrt(0.75 * power):.9e}")
            lines.append(f"onoise_{name}_flicker = {math.sqrt(0.25 * power):.9e}")
    lines.append(f"onoise_spectrum = {math.sqrt(sum(devices.values())):.9e}")
    return "\n".join(lines) + "\n"


def listing(tmp_path, name, devices):
    path = tmp_path / name
    path.write_text(listing_text(devices))
    return noise.read_listing(path)


def factor(ahead, behind, gain=GAIN, rules=RULES):
    return noise.estimate(ahead, behind, gain, rules)


# ---------------------------------------------------------------------------
# Folding
# ---------------------------------------------------------------------------

def test_folding_of_the_29_41_29_staircase():
    assert noise.folding() == pytest.approx(folding_29_41_29(), rel=1e-9)
    assert noise.folding() == pytest.approx(1.0530, abs=5e-4)


def test_folding_of_a_square_wave_is_pi_squared_over_8():
    assert noise.folding((1, 1, 1, 1, -1, -1, -1, -1)) == pytest.approx(math.pi ** 2 / 8, rel=1e-9)


def test_folding_does_not_depend_on_scale_or_start():
    assert noise.folding((82, 58, 0, -58, -82, -58, 0, 58)) == pytest.approx(noise.folding(), rel=1e-12)
    assert noise.folding((0, 29, 41, 29, 0, -29, -41, -29)) == pytest.approx(noise.folding(), rel=1e-12)


def test_folding_without_a_fundamental_fails():
    with pytest.raises(MeasureError, match="fundamental"):
        noise.folding((1, -1, 1, -1, 1, -1, 1, -1))


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

def test_noiseless_receiver_reads_the_folding(tmp_path):
    result = factor({"rsource": SOURCE}, {"rsource": SOURCE, TIA: 0.0})
    assert 10 * math.log10(result["factor"]) == pytest.approx(10 * math.log10(folding_29_41_29()), abs=1e-9)
    assert result["behind"] == 0.0


def test_source_term_scales_by_the_folding():
    result = factor({"rsource": 3 * SOURCE, LNA: 6 * SOURCE}, {TIA: 0.0})
    assert result["ahead"] == pytest.approx(3 * folding_29_41_29(), rel=1e-9)
    square = noise.estimate({"rsource": SOURCE, LNA: SOURCE}, {TIA: 0.0}, GAIN, weights=(1, 1, 1, 1, -1, -1, -1, -1))
    assert square["ahead"] == pytest.approx(2 * math.pi ** 2 / 8, rel=1e-9)


def test_behind_term_refers_to_the_converted_source():
    assert factor({"rsource": SOURCE}, {TIA: CONVERTED})["behind"] == pytest.approx(1.0, rel=1e-9)
    assert factor({"rsource": SOURCE}, {TIA: CONVERTED}, gain=2 * GAIN)["behind"] == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("device, weight", [
    ("n.xdut.xcore.xmna1.nsg13_lv_nmos", 49 / 25),
    ("n.xdut.xcore.xmpc2.nsg13_lv_pmos", 49 / 25),
    ("n.xdut.xsbias.xrbna2.nr1", 49 / 25),
    ("r.xdut.xsbias.xccpc1.r1", 49 / 25),
    ("n.xdut.xsbias.xsbqa1.nsg13_lv_pmos", 49 / 25),
    ("n.xdut.xcore.xmnb2.nsg13_lv_nmos", 1.0),
    ("n.xdut.xsbias.xrbpb3.nr1", 1.0),
    ("n.xdut.xsbias.xsbnb1.nsg13_lv_nmos", 1.0),
    ("n.xdut.xsbias.xsetp.nsg13_lv_pmos", 1.0),
])
def test_edge_slices_alone_take_49_over_25(device, weight):
    result = factor({"rsource": SOURCE, device: 0.5 * SOURCE}, {TIA: 0.0})
    assert result["ahead"] == pytest.approx(folding_29_41_29() * (1 + 0.5 * weight), rel=1e-9)


@pytest.mark.parametrize("device", ["n.xdut.xcore.xsa0.nsg13_lv_nmos", "n.xdut.xcore.xsb3.nsg13_lv_nmos",
                                    "r.xdut.xcore.xcb52.r1", "n.xdut.xrnet.xr4c.nr1", "rload_i"])
def test_switches_nodes_and_loads_count_behind_only(device):
    result = factor({"rsource": SOURCE, device: SOURCE}, {"rsource": SOURCE, device: CONVERTED})
    assert result["ahead"] == pytest.approx(folding_29_41_29(), rel=1e-9)
    assert result["behind"] == pytest.approx(1.0, rel=1e-9)


def test_bias_counts_on_both_sides():
    result = factor({"rsource": SOURCE, BIAS: SOURCE}, {BIAS: 0.5 * CONVERTED})
    assert result["ahead"] == pytest.approx(2 * folding_29_41_29(), rel=1e-9)
    assert result["behind"] == pytest.approx(0.5, rel=1e-9)


def test_moving_a_contributor_behind_moves_the_figure():
    ahead = {"rsource": SOURCE, LNA: 0.4 * SOURCE}
    behind = {"rsource": SOURCE, LNA: 0.3 * CONVERTED, TIA: 0.2 * CONVERTED}
    moved = tuple((pattern, "behind" if pattern == r"xdut\.xlna\." else where) for pattern, where in RULES)
    before, after = factor(ahead, behind), factor(ahead, behind, rules=moved)
    assert before["factor"] == pytest.approx(1.4 * folding_29_41_29() + 0.2, rel=1e-9)
    assert after["factor"] - before["factor"] == pytest.approx(0.3 - 0.4 * folding_29_41_29(), rel=1e-9)


def test_shares_rank_the_weighted_contributors():
    edge = "n.xdut.xcore.xmna1.nsg13_lv_nmos"
    middle = "n.xdut.xcore.xmnb1.nsg13_lv_nmos"
    powers = {edge: SOURCE, middle: 1.5 * SOURCE}
    for order in ((edge, middle), (middle, edge)):
        ahead = {"rsource": SOURCE} | {name: powers[name] for name in order}
        parts = factor(ahead, {TIA: 0.0})["ahead_parts"]
        assert [name for name, _ in parts] == [edge, middle, "rsource"]
        assert parts[0][1] == pytest.approx(49 / 25 / (1 + 1.5 + 49 / 25), rel=1e-9)


# ---------------------------------------------------------------------------
# Listings
# ---------------------------------------------------------------------------

def test_listing_keeps_device_totals_only(tmp_path):
    devices = listing(tmp_path, "ahead.txt", {"rsource": SOURCE, LNA: 2 * SOURCE, "n.xdut.xlna.xrf.nr1": SOURCE})
    assert set(devices) == {"rsource", LNA, "n.xdut.xlna.xrf.nr1"}
    assert devices[LNA] == pytest.approx(2 * SOURCE, rel=1e-8)


def test_missing_listing_fails(tmp_path):
    with pytest.raises(MeasureError, match="not written"):
        noise.read_listing(tmp_path / "noise_ahead.txt")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("onoise_rsource = ", "onoise_rsource "),
    lambda text: text.replace("onoise_rsource = ", "onoise_rsource = x"),
    lambda text: text.replace("onoise_rsource = ", "onoise_rsource = nan #"),
    lambda text: text.replace("onoise_rsource = ", "onoise_rsource = -"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(f"onoise_{LNA}")),
    lambda text: "\n".join(text.splitlines()[:4]),
    lambda text: text.replace("onoise_spectrum", "onoise_total"),
])
def test_garbled_listing_fails(tmp_path, garble):
    path = tmp_path / "noise_ahead.txt"
    path.write_text(garble(listing_text({"rsource": SOURCE, LNA: 2 * SOURCE})))
    with pytest.raises(MeasureError):
        noise.read_listing(path)


@pytest.mark.parametrize("side", ["ahead", "behind"])
def test_unknown_contributor_fails(side):
    listings = {"ahead": {"rsource": SOURCE}, "behind": {TIA: 0.0}}
    listings[side]["n.xdut.xmystery.xm1.nsg13_lv_nmos"] = 1e-30
    with pytest.raises(MeasureError, match="xmystery.*no rule"):
        factor(listings["ahead"], listings["behind"])


def test_bench_device_that_reaches_the_output_fails():
    with pytest.raises(MeasureError, match="outside"):
        factor({"rsource": SOURCE, "n.xvth.nsg13_lv_nmos": 0.1 * SOURCE}, {TIA: 0.0})


def test_ahead_listing_without_the_source_fails():
    with pytest.raises(MeasureError, match="source resistor"):
        factor({LNA: SOURCE}, {TIA: 0.0})


# ---------------------------------------------------------------------------
# hr_core devices by their connections
# ---------------------------------------------------------------------------

def test_every_schematic_core_device_is_placed():
    places = [where for _, where in noise.core_rules(SCHEMATIC)]
    assert places.count("edge_slice") == 8
    assert places.count("ahead") == 6
    assert places.count("behind") == 24 + 32


@pytest.mark.parametrize("device, place", [
    ("n.xdut.xcore.x0.nsg13_lv_nmos", ("ahead", 49 / 25)),
    ("n.xdut.xcore.x3.nsg13_lv_pmos", ("ahead", 1.0)),
    ("n.xdut.xcore.x4.nsg13_lv_nmos", ("behind", 1.0)),
    ("n.xdut.xcore.x5.nsg13_lv_nmos", ("outside", 1.0)),
    ("r.xdut.xcore.x6.r1", ("behind", 1.0)),
])
def test_extracted_devices_are_placed_by_their_nets(device, place):
    assert noise.place(device, noise.rules_for(EXTRACTED)) == place


def test_extracted_names_do_not_reach_schematic_rules():
    with pytest.raises(MeasureError, match="no rule"):
        noise.place("n.xdut.xcore.x0.nsg13_lv_nmos", RULES)


@pytest.mark.parametrize("text, message", [
    (".subckt lna a b\n.ends\n", "no hr_core"),
    (".subckt hr_core lo0 vss\nc1 lo0 vss 1f\n.ends\n", "no device"),
    (".subckt hr_core sa gn1 vss\nx1 sa vss vss vss sg13_lv_nmos w=1u l=1u\n.ends\n", "gate on vss"),
    (".subckt hr_core sa vss\nx1 sa vss rppd w=1u l=1u\n.ends\n", "rppd"),
])
def test_unreadable_core_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        noise.core_rules(text)
