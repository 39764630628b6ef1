# ---------------------------------------------------------------------------
# test_measure.py  tests of the tone, noise and loop measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pocmix import measure

WINDOW = 1 / 3e6


def uneven_time(stop, count=6000, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------

def test_tone_amplitudes_are_separated_on_uneven_steps():
    time = uneven_time(400e-9, count=40000)
    signal = 0.3 + 1e-3 * np.sin(2 * np.pi * 12e6 * time + 0.4) + 2e-6 * np.cos(2 * np.pi * 9e6 * time) \
        + 5e-7 * np.sin(2 * np.pi * 6e6 * time - 1.0)
    start = 400e-9 - WINDOW
    assert measure.tone_amplitude(time, signal, 12e6, start, 400e-9) == pytest.approx(1e-3, rel=1e-3)
    assert measure.tone_amplitude(time, signal, 9e6, start, 400e-9) == pytest.approx(2e-6, rel=2e-2)
    assert measure.tone_amplitude(time, signal, 6e6, start, 400e-9) == pytest.approx(5e-7, rel=5e-2)


def test_rejection_sign_and_scale():
    assert measure.ratio_db(1.0, 1e-3) == pytest.approx(60.0)
    assert measure.ratio_db(1e-3, 1.0) == pytest.approx(-60.0)
    assert measure.rejection_db(1.0, 1e-3, 2.0, 1.0) == pytest.approx(60.0 - 20 * math.log10(2.0))


def test_window_must_hold_whole_periods():
    time = np.linspace(0, 400e-9, 4001)
    with pytest.raises(measure.MeasureError, match="whole periods"):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 10e6 * time), 10e6, 400e-9 - WINDOW, 400e-9)


def test_window_outside_run_fails():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.tone_amplitude(time, time, 12e6, 400e-9 - WINDOW, 400e-9)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_table_pairs_the_parts_of_a_complex_column(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(b) v(b) i(v1) i(v1)\n 1e3 1 -0.5 2 3\n 1e4 0.5 -1 4 5\n")
    table = measure.read_table(path)
    assert list(measure.column(table, "v(b)")) == [1 - 0.5j, 0.5 - 1j]
    assert list(measure.column(table, "i(v1)")) == [2 + 3j, 4 + 5j]
    assert list(measure.column(table, "frequency")) == [1e3, 1e4]


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time  ii  iq\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    table = measure.read_table(path)
    assert list(measure.column(table, "IQ")) == [2, 4, 6]


@pytest.mark.parametrize("text, words", [
    (" time ii\n 0 1\n 1e-9 x\n", "not a number"),
    (" time ii\n 0 1\n 1e-9\n", "values under"),
    (" time ii\n", "no data"),
    (" time ii\n 0 1\n 1e-9 nan\n 2e-9 1\n", "not finite"),
])
def test_garbled_table_fails(tmp_path, text, words):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=words):
        measure.read_table(path)


def test_missing_table_and_column_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="not written"):
        measure.read_table(tmp_path / "absent.txt")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.column({"time": np.zeros(2)}, "ii")


# ---------------------------------------------------------------------------
# Noise figure
# ---------------------------------------------------------------------------

def test_noise_figure_of_a_quiet_circuit_is_zero():
    source = 4 * measure.BOLTZMANN * 290 * 50
    assert measure.noise_figure_db(source, 50, 290 - 273.15) == pytest.approx(0.0, abs=1e-9)


def test_noise_figure_of_equal_excess_is_3db():
    source = 4 * measure.BOLTZMANN * 290 * 50
    assert measure.noise_figure_db(2 * source, 50, 290 - 273.15) == pytest.approx(10 * math.log10(2))


def test_noise_figure_refers_the_source_to_290_kelvin():
    hot = 4 * measure.BOLTZMANN * (85 + 273.15) * 50
    excess = 4 * measure.BOLTZMANN * 290 * 50
    assert measure.noise_figure_db(hot + excess, 50, 85) == pytest.approx(10 * math.log10(2))


def test_noise_below_the_source_fails():
    with pytest.raises(measure.MeasureError, match="below"):
        measure.noise_figure_db(0.5 * 4 * measure.BOLTZMANN * 300 * 50, 50, 27)


# ---------------------------------------------------------------------------
# Loops
# ---------------------------------------------------------------------------

def two_pole(freq, gain, first, second):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    freq = np.logspace(3, 11, 4001)
    loop = two_pole(freq, 1000, 1e5, 1e8)
    crossing = measure.crossover_hz(freq, loop)
    expected = 180 - math.degrees(math.atan(crossing / 1e5) + math.atan(crossing / 1e8))
    assert measure.phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.05)
    assert 40 < expected < 60


def crossing_twice(first_phase, second_phase):
    """A loop that falls through unity near 100 kHz and again near 100 MHz."""
    freq = np.logspace(3, 10, 7001)
    decade = np.log10(freq)
    magnitude = 10 ** np.interp(decade, [3, 6, 7, 9, 10], [1, -0.3, 0.3, -1, -2])
    phase = np.interp(decade, [3, 5, 5.5, 7.2, 8, 10], [-10, first_phase, first_phase, second_phase, second_phase, -170])
    return freq, magnitude * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    assert measure.phase_margin_deg(*crossing_twice(-100, -150)) == pytest.approx(30, abs=0.5)
    assert measure.phase_margin_deg(*crossing_twice(-150, -100)) == pytest.approx(30, abs=0.5)
    assert measure.phase_margin_deg(*crossing_twice(-100, -110)) == pytest.approx(70, abs=0.5)


def test_phase_margin_is_taken_modulo_one_turn():
    # the unwrapped phase climbs to +268 deg at the crossing, which is -92 deg
    assert measure.phase_margin_deg(*crossing_twice(-10, 268)) == pytest.approx(88, abs=0.5)
    assert measure.phase_margin_deg(*crossing_twice(268, -10)) == pytest.approx(88, abs=0.5)


def test_inverted_loop_gain_fails():
    freq = np.logspace(3, 11, 401)
    with pytest.raises(measure.MeasureError, match="negative"):
        measure.phase_margin_deg(freq, -two_pole(freq, 1000, 1e5, 1e8))


def test_loop_without_crossing_fails():
    freq = np.logspace(3, 6, 101)
    with pytest.raises(measure.MeasureError, match="above unity"):
        measure.phase_margin_deg(freq, two_pole(freq, 1000, 1e7, 1e8))
    with pytest.raises(measure.MeasureError, match="not above unity"):
        measure.phase_margin_deg(freq, two_pole(freq, 0.5, 1e7, 1e8))


# ---------------------------------------------------------------------------
# Worst of several
# ---------------------------------------------------------------------------

def test_least_picks_the_smallest_in_either_order():
    assert measure.least({"hr3_i": 60.0, "hr5_i": 50.0}) == ("hr5_i", 50.0)
    assert measure.least({"hr5_i": 50.0, "hr3_i": 60.0}) == ("hr5_i", 50.0)
    assert measure.least({"hr3_i": 40.0, "hr5_i": 50.0}) == ("hr3_i", 40.0)


def test_least_refuses_nan_and_nothing():
    with pytest.raises(measure.MeasureError):
        measure.least({})
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.least({"hr3_i": float("nan"), "hr5_i": 50.0})


def test_tone_phase_follows_a_quarter_period_delay():
    time = uneven_time(400e-9, count=20000)
    start = 400e-9 - WINDOW
    cosine = measure.tone_phasor(time, np.cos(2 * np.pi * 12e6 * time), 12e6, start, 400e-9)
    sine = measure.tone_phasor(time, np.sin(2 * np.pi * 12e6 * time), 12e6, start, 400e-9)
    assert math.degrees(np.angle(sine / cosine)) == pytest.approx(-90, abs=0.1)
