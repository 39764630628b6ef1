# ---------------------------------------------------------------------------
# test_toneplan.py  intermodulation search of the hr tone plan
# ---------------------------------------------------------------------------

import pytest

from pocmix import toneplan


@pytest.mark.parametrize("flo", [100e6, 200e6, 300e6])
def test_no_product_reaches_the_hr_bins(flo):
    assert toneplan.collisions(flo) == []


def test_search_finds_the_product_of_the_first_plan():
    # HR5 on 15 MHz: 2 (LO + 12 MHz) - (3 LO + 9 MHz) lands there through LO itself
    first = {"ref": (1, 12e6), "hr3": (3, 9e6), "hr5": (5, 15e6)}
    hits = toneplan.collisions(300e6, plan=first)
    assert ("hr5", (2, -1, 0), 1) in hits or ("hr5", (-2, 1, 0), 1) in hits


def test_bins_fit_whole_periods_of_the_window():
    for _, offset in toneplan.OFFSETS.values():
        periods = abs(offset) * toneplan.WINDOW_S
        assert periods == pytest.approx(round(periods), abs=1e-9)


def test_bins_are_distinct_on_the_window_grid():
    bins = sorted(abs(offset) for _, offset in toneplan.OFFSETS.values())
    assert len(set(bins)) == 3
    assert min(b - a for a, b in zip(bins, bins[1:])) >= 1 / toneplan.WINDOW_S


def test_no_low_order_product_reaches_a_bin_through_any_harmonic():
    # Even harmonics pass the single-ended switch sets too, so products up to
    # third order are cleared through every harmonic but the bin's own.
    hits = toneplan.collisions(300e6, order=3, harmonics=tuple(range(12)))
    own = {"hr3": 3, "hr5": 5}
    assert [hit for hit in hits if hit[2] != own[hit[0]]] == []


def test_search_finds_the_sixth_harmonic_product_of_a_rejected_plan():
    # LO + 12 MHz and 5 LO + 6 MHz sum to 6 LO + 18 MHz, which lands on 18 MHz
    rejected = {"ref": (1, 12e6), "hr3": (3, -18e6), "hr5": (5, 6e6)}
    hits = toneplan.collisions(300e6, plan=rejected, order=3, harmonics=tuple(range(12)))
    assert ("hr3", (1, 0, 1), 6) in hits
