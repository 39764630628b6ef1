# ---------------------------------------------------------------------------
# test_model.py  known answers of the block model
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from pocmix import model

FLO = 300e6
UNIT_S = 1 / 3450
# equal offsets, so the baseband roll-off is the same for every harmonic
OFFSETS = {1: 1e3, 3: 1e3, 5: 1e3}
TARGET = {0: "sum_ip", 4: "sum_in", 2: "sum_qp", 6: "sum_qn", 1: "tie15", 5: "tie15", 3: "tie37", 7: "tie37"}


def summing_network(weights=(5, 7, 5)):
    resistors = []
    for centre in range(8):
        for shift, units in zip((-1, 0, 1), weights):
            resistors.append(model.Resistor(f"bb{(centre + shift) % 8}", TARGET[centre], units * UNIT_S, 0.002))
    return tuple(resistors)


def ideal_mixer():
    flat = model.Response((1e6, 1e10), (1e-3, 1e-3))
    return model.Mixer(
        units=dict(model.TWO_STAGE_UNITS),
        slice=model.Slice(gm=flat, g_out=1e-9, c_out=1e-17, iip3_v=1.0, noise_a2=1e-22),
        switch=model.Switch(g_on=1.0, dg_dv=0.0),
        pulse=model.Pulse(period=1 / FLO, gap=1e-15, slope_rise=3e10, slope_fall=3e10),
        nodes=(10e-12,) * 8,
        resistors=summing_network(),
        tia=model.Tia(z_t=500.0, y_in=1e3, iip3_a=1.0, noise_v2=0.0))


def staircase_hr(weights, harmonic):
    """Rejection of a staircase of equal slots: the ratio of its Fourier coefficients."""
    weights = np.asarray(weights, float)
    phase = 2 * np.pi * np.arange(weights.size) / weights.size

    def coefficient(h):
        return abs(np.sum(weights * np.exp(-1j * h * phase))) * abs(np.sinc(h / weights.size)) / weights.size

    return 20 * math.log10(coefficient(1) / coefficient(harmonic))


def unit_resistor():
    return model.Resistor("bb0", "sum_ip", 17 * UNIT_S / 17, 0.002)


# ---------------------------------------------------------------------------
# Harmonic rejection
# ---------------------------------------------------------------------------

def test_two_stage_weights_give_the_analytic_rejection():
    mixer = ideal_mixer()
    figures = model.rejection(mixer, model.nominal_draw(mixer), FLO, OFFSETS)
    weights = (41, 29, 0, -29, -41, -29, 0, 29)
    assert figures["hr3_i"] == pytest.approx(staircase_hr(weights, 3), abs=0.3)
    assert figures["hr5_i"] == pytest.approx(staircase_hr(weights, 5), abs=0.3)
    assert figures["hr3_q"] == pytest.approx(figures["hr3_i"], abs=0.3)


def test_slot_waveform_is_29_41_29():
    waves, total = model.slot_waveforms(ideal_mixer())
    ratio = total / np.max(np.abs(total))
    expected = np.array((41, 29, 0, -29, -41, -29, 0, 29)) / 41
    rotation = int(np.argmax(total))
    assert np.allclose(np.roll(ratio, -rotation), expected, atol=1e-6)


def test_single_stage_with_exact_weights_rejects_fully():
    single = model.single_stage(ideal_mixer(), unit_resistor())
    figures = model.rejection(single, model.nominal_draw(single), FLO, OFFSETS)
    assert figures["hr3_i"] > 110
    assert figures["hr5_i"] > 110
    assert single.units["b"] / single.units["a"] == pytest.approx(math.sqrt(2))
    assert sum(single.units.values()) == pytest.approx(7)


def test_a_slice_gain_error_is_rejected_again_by_the_second_stage():
    mixer = ideal_mixer()
    single = model.single_stage(mixer, unit_resistor())
    two_draw = dataclasses.replace(model.nominal_draw(mixer), gm={"a": (1.01, 1.0), "b": (1.0,) * 3, "c": (1.0, 1.0)})
    one_draw = dataclasses.replace(model.nominal_draw(single), gm={"a": (1.01 * 2.05 / 2.05,), "b": (1.0,), "c": (1.0,)})
    two = model.rejection(mixer, two_draw, FLO, OFFSETS)["hr3_i"]
    one = model.rejection(single, one_draw, FLO, OFFSETS)["hr3_i"]
    clean = model.rejection(mixer, model.nominal_draw(mixer), FLO, OFFSETS)["hr3_i"]
    assert one < 55
    assert two > clean - 1
    assert two > one + 20


def test_a_summing_resistor_error_moves_the_two_stage_rejection():
    mixer = ideal_mixer()
    scales = [1.0] * len(mixer.resistors)
    scales[0] = 7 / 5
    draw = dataclasses.replace(model.nominal_draw(mixer), resistors=tuple(scales))
    clean = model.rejection(mixer, model.nominal_draw(mixer), FLO, OFFSETS)["hr3_i"]
    assert model.rejection(mixer, draw, FLO, OFFSETS)["hr3_i"] < clean - 10


def test_the_worse_of_i_and_q_is_kept_in_either_order(monkeypatch):
    answers = iter([{"hr3_i": 60, "hr3_q": 70, "hr5_i": 80, "hr5_q": 75},
                    {"hr3_i": 72, "hr3_q": 61, "hr5_i": 74, "hr5_q": 81}])
    monkeypatch.setattr(model, "rejection", lambda *args: next(answers))
    sigmas = model.Sigmas(slice_unit=0.01, switch_dv=1e-3, rise=1e-13, fall=1e-13)
    hr3, hr5 = model.hr3_draws(ideal_mixer(), sigmas, FLO, OFFSETS, 2, 1, per_unit=True)
    assert list(hr3) == [60, 61]
    assert list(hr5) == [75, 74]


def test_advantage_takes_medians_in_any_order():
    two, one = [70.0, 64.0, 68.0], [51.0, 55.0, 40.0]
    assert model.advantage(two, one) == (68.0, 51.0, 17.0)
    assert model.advantage(two[::-1], one[::-1]) == (68.0, 51.0, 17.0)
    assert model.advantage(one, two)[2] == -17.0
    with pytest.raises(model.ModelError):
        model.advantage([], one)


def test_draws_repeat_with_their_seed():
    mixer = ideal_mixer()
    mixer = dataclasses.replace(mixer, pulse=dataclasses.replace(mixer.pulse, gap=20e-12))
    sigmas = model.Sigmas(slice_unit=0.005, switch_dv=1.7e-3, rise=3e-13, fall=3e-13)
    first = model.hr3_draws(mixer, sigmas, FLO, OFFSETS, 3, 7, per_unit=True)[0]
    again = model.hr3_draws(mixer, sigmas, FLO, OFFSETS, 3, 7, per_unit=True)[0]
    assert np.array_equal(first, again)
    assert len(set(np.round(first, 6))) == 3


# ---------------------------------------------------------------------------
# Gain, intercept and noise
# ---------------------------------------------------------------------------

def test_ideal_gain_follows_the_slot_formula():
    mixer = ideal_mixer()
    lna = model.Lna(gain=model.Response((1e6, 1e10), (1.0, 1.0)), pin_gain=model.Response((1e6, 1e10), (2.0, 2.0)),
                    noise_factor=1.0, iip3_v=1.0)
    # 7 units at 1 mS, fundamental of the 2:3:2 slots 0.71, 28.1 of 17 units reach I, 500 ohm
    slots = (3 + 2 * math.sqrt(2)) / 8 * np.sinc(1 / 8)
    reach = 2 * (7 + 10 / math.sqrt(2)) / 17
    expected = 20 * math.log10(2 * 1e-3 * slots * reach * 500)
    assert model.conversion_gain_db(lna, mixer, FLO, 1e3) == pytest.approx(expected, abs=0.1)
    assert model.conversion_gain_db(lna, mixer, FLO, 1e3, from_pin=False) == pytest.approx(expected - 6.0206, abs=0.1)


def test_cascade_of_two_equal_stages_loses_3_db():
    one = model.cascade_iip3_dbm([(0.1, 1.0)])
    assert one == pytest.approx(10 * math.log10(0.01 / 400 / 1e-3))
    assert model.cascade_iip3_dbm([(0.1, 1.0), (0.2, 2.0)]) == pytest.approx(one - 10 * math.log10(2))
    assert model.cascade_iip3_dbm([(0.2, 2.0), (0.1, 1.0)]) == pytest.approx(one - 10 * math.log10(2))
    with pytest.raises(model.ModelError):
        model.cascade_iip3_dbm([(0.0, 1.0)])


def test_noise_folding_of_the_weighting():
    _, total = model.slot_waveforms(ideal_mixer())
    fold = np.mean(total ** 2) / (2 * model.fundamental(total) ** 2)
    assert fold == pytest.approx(1.054, abs=0.002)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def test_response_reads_between_and_refuses_outside():
    response = model.Response((1e6, 1e8), (1.0, 1j * 100))
    assert abs(response(1e7)) == pytest.approx(10, rel=1e-9)
    with pytest.raises(model.ModelError):
        response(1e9)
    with pytest.raises(model.ModelError):
        model.Response((1e8, 1e6), (1.0, 1.0))
    with pytest.raises(model.ModelError):
        model.Response((1e6, 1e8), (1.0, float("nan")))


def test_a_network_without_its_sums_fails():
    mixer = ideal_mixer()
    broken = tuple(r for r in mixer.resistors if "sum_qn" not in (r.a, r.b))
    with pytest.raises(model.ModelError):
        model.reduced_network(broken, 1e3)


def test_a_window_past_the_period_fails():
    mixer = ideal_mixer()
    draw = dataclasses.replace(model.nominal_draw(mixer), rise=np.full(8, -1e-9))
    with pytest.raises(model.ModelError):
        model.switch_windows(mixer, draw)
