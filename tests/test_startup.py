# ---------------------------------------------------------------------------
# test_startup.py  tests of the start-up settling figures
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pocmix import measure, startup

from printout import figures

RAMP = 1e-6
RELEASE = 6.12e-6
LO_RST_RELEASE = RELEASE + 80e-9
STOP = RELEASE + 3.2e-6
TIME = np.linspace(0, STOP, 4661)
LOG = "ramp_end_us = 1\n"
VDD = 1.2
CLOCK_BIAS_TAU = 20e-9

LEVELS = {
    "v(xdut.vcm)": 0.40, "v(xdut.vbn)": 0.587, "v(xdut.vbp)": 0.584, "v(xdut.tie15)": 0.399,
    "v(xdut.tie37)": 0.401, "v(xdut.xbias.trim)": 0.448, "v(rf_in)": 0.523,
    "v(xdut.rf)": 0.523, "v(xdut.xlna.load_ac)": 0.523, "v(xdut.xlna.gate_p)": 0.533,
    "v(xdut.xlna.bias_p)": 0.533, "v(xdut.xtia_i.pbf)": 0.649, "v(xdut.xtia_q.pbf)": 0.649,
    "v(xdut.xtia_i.cmo)": 0.471, "v(xdut.xtia_q.cmo)": 0.471, "v(i_p)": 0.401, "v(i_n)": 0.402,
    "v(q_p)": 0.402, "v(q_n)": 0.402, "v(xdut.xpg.g1)": 1.065,
}


def settling(final, after_ramp):
    """A first-order rise from zero that enters the 1 % band exactly after_ramp past the ramp end."""
    tau = after_ramp / math.log(100)
    return final * (1 - np.exp(-np.clip(TIME - RAMP, 0, None) / tau))


def pin(release):
    """A control pin that follows the supply ramp and falls through vdd/2 exactly at release."""
    return np.interp(TIME, [0, RAMP, release - 1e-9, release + 1e-9, STOP], [0, VDD, VDD, 0, 0])


def clock_bias(after_ramp=0.5e-6, held=1.065, free=0.535):
    """The clock input bias, pulled up while lo_rst is high and falling to its own level after."""
    later = np.clip(TIME - LO_RST_RELEASE, 0, None)
    return np.where(TIME < LO_RST_RELEASE, settling(held, after_ramp), free + (held - free) * np.exp(-later / CLOCK_BIAS_TAU))


def kicked(final, size, tau):
    """A settled node kicked by size x final at the settle release, decaying with tau."""
    return final * (1 + size * np.where(TIME >= RELEASE, np.exp(-(TIME - RELEASE) / tau), 0.0))


def write_table(path, waves, time=TIME):
    names = ["time", *waves]
    rows = np.column_stack([time, *waves.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, ramp=None, latch=None, operating_point=None):
    """The three files of one start-up run. Every probe settles 0.5 us after the ramp unless given."""
    def waves(given):
        nodes = {probe: settling(level, 0.5e-6) for probe, level in LEVELS.items()}
        nodes["v(xdut.xpg.g1)"] = clock_bias()
        return nodes | {"v(settle)": pin(RELEASE), "v(lo_rst)": pin(LO_RST_RELEASE)} | (given or {})

    write_table(folder / "startup_ramp.txt", waves(ramp))
    write_table(folder / "startup_latch.txt", waves(latch))
    values = LEVELS | (operating_point or {})
    names = ["xdut.vcm", *values]
    row = [values["v(xdut.vcm)"], *values.values()]
    (folder / "startup_op.txt").write_text(" ".join(names) + "\n" + " ".join(f"{value:.10e}" for value in row) + "\n")


def run(folder, capsys, log=LOG):
    startup.startup(folder, log)
    return figures(capsys.readouterr().out)


# ---------------------------------------------------------------------------
# One node
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("after_ramp", [0.4e-6, 0.8e-6, 1.7e-6])
def test_first_order_rise_settles_when_it_enters_the_band(after_ramp):
    value = startup.settle_time(TIME, settling(0.4, after_ramp), 0.4, RAMP)
    assert value == pytest.approx(after_ramp, rel=2e-3)


def test_node_inside_its_band_from_the_ramp_end_gives_zero():
    wave = np.where(TIME < RAMP, 0.0, 0.4 * 1.005)
    assert startup.settle_time(TIME, wave, 0.4, RAMP) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_at_the_release_moves_the_figure(sign):
    # 2 % decaying with 50 ns leaves the 1 % band 50 ns x ln 2 after the release.
    wave = kicked(0.6, sign * 0.02, 50e-9)
    expected = RELEASE - RAMP + 50e-9 * math.log(2)
    assert startup.settle_time(TIME, wave, 0.6, RAMP) == pytest.approx(expected, rel=1e-4)


def test_kick_inside_the_band_leaves_the_figure():
    wave = np.minimum(settling(0.6, 0.3e-6), 0.6) + kicked(0.6, 0.005, 50e-9) - 0.6
    assert startup.settle_time(TIME, wave, 0.6, RAMP) == pytest.approx(0.3e-6, rel=2e-3)


def test_waveform_that_ends_outside_its_band_fails():
    with pytest.raises(measure.MeasureError, match="ends outside"):
        startup.settle_time(TIME, settling(0.4, 0.5e-6), 0.5, RAMP)


# ---------------------------------------------------------------------------
# Whole run
# ---------------------------------------------------------------------------

def test_known_run_gives_the_slowest_node(tmp_path, capsys):
    write_run(tmp_path, ramp={"v(xdut.vbp)": settling(0.584, 1.2e-6)}, latch={"v(xdut.vcm)": settling(0.40, 0.9e-6)})
    found = run(tmp_path, capsys)
    assert found["settle_ramp_us"] == pytest.approx(1.2, rel=2e-3)
    assert found["settle_latch_us"] == pytest.approx(0.9, rel=2e-3)
    assert found["settle_us"] == pytest.approx(1.2, rel=2e-3)


@pytest.mark.parametrize("slow, fast", [("v(xdut.vbn)", "v(xdut.xpg.g1)"), ("v(xdut.xpg.g1)", "v(xdut.vbn)")])
def test_worst_node_wins_in_either_order(tmp_path, capsys, slow, fast):
    given = {slow: settling(LEVELS[slow], 1.5e-6), fast: settling(LEVELS[fast], 0.7e-6)}
    write_run(tmp_path, ramp=given, latch=given)
    assert run(tmp_path, capsys)["settle_us"] == pytest.approx(1.5, rel=2e-3)


def test_slice_common_mode_is_the_mean_of_the_two_tie_nodes(tmp_path, capsys):
    # Each tie node alone leaves the band at the release, their mean stays inside it.
    given = {"v(xdut.tie15)": kicked(0.399, 0.015, 50e-9), "v(xdut.tie37)": kicked(0.401, -0.015, 50e-9)}
    write_run(tmp_path, ramp=given, latch=given)
    assert run(tmp_path, capsys)["settle_us"] == pytest.approx(0.5, rel=2e-3)


def test_servo_node_is_judged(tmp_path, capsys):
    write_run(tmp_path, ramp={"v(xdut.xbias.trim)": settling(0.448, 1.8e-6)})
    found = run(tmp_path, capsys)
    assert found["settle_us"] == pytest.approx(1.8, rel=2e-3)


@pytest.mark.parametrize("ramp, latch", [(1.1e-6, 1.6e-6), (1.6e-6, 1.1e-6)])
def test_worse_run_wins_in_either_order(tmp_path, capsys, ramp, latch):
    write_run(tmp_path, ramp={"v(xdut.xtia_q.cmo)": settling(0.471, ramp)},
              latch={"v(xdut.xtia_q.cmo)": settling(0.471, latch)})
    found = run(tmp_path, capsys)
    assert found["settle_ramp_us"] == pytest.approx(ramp * 1e6, rel=2e-3)
    assert found["settle_latch_us"] == pytest.approx(latch * 1e6, rel=2e-3)
    assert found["settle_us"] == pytest.approx(1.6, rel=2e-3)


def test_late_kick_in_one_run_sets_the_figure(tmp_path, capsys):
    write_run(tmp_path, latch={"v(xdut.xtia_i.pbf)": kicked(0.649, 0.03, 40e-9)})
    expected = (RELEASE - RAMP + 40e-9 * math.log(3)) * 1e6
    assert run(tmp_path, capsys)["settle_us"] == pytest.approx(expected, rel=1e-4)


def test_output_common_mode_is_the_mean_of_both_pins(tmp_path, capsys):
    # A differential swing of 10 % on each pin leaves the common mode still.
    swing = 0.04 * np.where(TIME >= RELEASE, np.exp(-(TIME - RELEASE) / 1e-6), 0.0)
    write_run(tmp_path, ramp={"v(i_p)": settling(0.402, 0.5e-6) + swing, "v(i_n)": settling(0.402, 0.5e-6) - swing},
              operating_point={"v(i_p)": 0.402, "v(i_n)": 0.402})
    assert run(tmp_path, capsys)["settle_us"] == pytest.approx(0.5, rel=2e-3)


@pytest.mark.parametrize("offset, passes", [(0.04, True), (-0.04, True), (0.06, False), (-0.06, False)])
def test_final_value_far_from_the_operating_point_fails(tmp_path, capsys, offset, passes):
    write_run(tmp_path, operating_point={"v(xdut.xtia_i.cmo)": 0.471 * (1 + offset)})
    if passes:
        assert run(tmp_path, capsys)["settle_us"] == pytest.approx(0.5, rel=2e-3)
    else:
        with pytest.raises(measure.MeasureError, match="tia_i_cmfb"):
            run(tmp_path, capsys)
        assert "settle_us" not in capsys.readouterr().out


def test_latched_output_fails_though_it_settles(tmp_path, capsys):
    # Outputs stuck near the supply are steady, so only the operating point catches them.
    write_run(tmp_path, latch={"v(q_p)": np.full_like(TIME, 1.1), "v(q_n)": np.full_like(TIME, 1.1)})
    with pytest.raises(measure.MeasureError, match=r"tia_q_out_cm \(latch\)"):
        run(tmp_path, capsys)


def test_transient_operating_point_fails(tmp_path, capsys):
    write_run(tmp_path)
    with pytest.raises(measure.MeasureError, match="transient"):
        run(tmp_path, capsys, log="Note: Transient op started\n" + LOG)


def test_run_shorter_than_the_tail_fails(tmp_path, capsys):
    write_run(tmp_path)
    short = TIME <= RELEASE + 2e-6
    waves = {probe: np.full(short.sum(), level) for probe, level in LEVELS.items()}
    waves |= {"v(settle)": pin(RELEASE)[short], "v(lo_rst)": pin(LO_RST_RELEASE)[short]}
    write_table(tmp_path / "startup_latch.txt", waves, TIME[short])
    with pytest.raises(measure.MeasureError, match="before 3 us"):
        run(tmp_path, capsys)


@pytest.mark.parametrize("file", ["startup_ramp.txt", "startup_latch.txt", "startup_op.txt"])
def test_missing_file_fails(tmp_path, capsys, file):
    write_run(tmp_path)
    (tmp_path / file).unlink()
    with pytest.raises(measure.MeasureError, match="not written"):
        run(tmp_path, capsys)


def test_garbled_table_fails(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / "startup_ramp.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        run(tmp_path, capsys)


def test_garbled_operating_point_fails(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / "startup_op.txt"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(measure.MeasureError, match="one row"):
        run(tmp_path, capsys)


def test_missing_probe_fails(tmp_path, capsys):
    write_run(tmp_path)
    waves = {probe: np.full_like(TIME, level) for probe, level in LEVELS.items() if probe != "v(xdut.xpg.g1)"}
    waves |= {"v(settle)": pin(RELEASE), "v(lo_rst)": pin(LO_RST_RELEASE)}
    write_table(tmp_path / "startup_ramp.txt", waves)
    with pytest.raises(measure.MeasureError, match="no column v\\(xdut.xpg.g1\\)"):
        run(tmp_path, capsys)


# ---------------------------------------------------------------------------
# Release of the control pins
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("release", [RELEASE, 5.5e-6, 6.5e-6])
def test_release_is_read_from_the_pin(release):
    assert startup.release_time(TIME, pin(release)) == pytest.approx(release, abs=1e-12)


@pytest.mark.parametrize("wave, message", [
    (np.interp(TIME, [0, RAMP, STOP], [0, VDD, VDD]), "never released"),
    (np.zeros_like(TIME), "never rises"),
    (np.interp(TIME, [0, RAMP, RELEASE, RELEASE + 2e-9, 6.5e-6, 6.502e-6, 7e-6, 7.002e-6, STOP],
               [0, VDD, VDD, 0, 0, VDD, VDD, 0, 0]), "more than once"),
    (np.where(TIME > 8e-6, VDD, pin(RELEASE)), "never released"),
])
def test_pin_without_one_clean_release_fails(wave, message):
    with pytest.raises(measure.MeasureError, match=message):
        startup.release_time(TIME, wave)


def test_release_times_are_printed_from_the_ramp_end(tmp_path, capsys):
    write_run(tmp_path)
    found = run(tmp_path, capsys)
    assert found["settle_release_ramp_us"] == pytest.approx((RELEASE - RAMP) * 1e6, rel=1e-9)
    assert found["lo_rst_release_latch_us"] == pytest.approx((LO_RST_RELEASE - RAMP) * 1e6, rel=1e-9)


def test_clock_bias_is_judged_while_held_and_timed_after_the_lo_rst_release(tmp_path, capsys):
    # The held level matches the operating point with lo_rst high, and the free level
    # is far from it, so a node judged past the release would fail.
    write_run(tmp_path)
    found = run(tmp_path, capsys)
    assert found["settle_us"] == pytest.approx(0.5, rel=2e-3)
    expected = CLOCK_BIAS_TAU * math.log(0.53 / (0.01 * 0.535)) * 1e9
    assert found["clock_bias_after_lo_rst_ramp_ns"] == pytest.approx(expected, rel=1e-2)


def test_lo_rst_released_before_settle_fails(tmp_path, capsys):
    write_run(tmp_path, ramp={"v(lo_rst)": pin(RELEASE - 100e-9)})
    with pytest.raises(measure.MeasureError, match="before settle"):
        run(tmp_path, capsys)


def test_settle_that_is_never_released_fails(tmp_path, capsys):
    write_run(tmp_path, latch={"v(settle)": np.interp(TIME, [0, RAMP, STOP], [0, VDD, VDD])})
    with pytest.raises(measure.MeasureError, match="never released"):
        run(tmp_path, capsys)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_deck_holds_the_fixture_and_pocmix_ctrl_without_includes():
    text = startup.deck("* header\n.param vdd=1.14\n", ".subckt lna a b\n.ends lna\n")
    lines = text.splitlines()
    assert lines[0].startswith("startup")
    assert not any(line.lower().startswith(".include") for line in lines)
    assert ".param vdd=1.14" in lines and not any(line.startswith(".param vdd ") for line in lines)
    assert any("d_cosim" in line for line in lines)
    assert any(line.startswith("xdut") for line in lines)


def test_command_reads_the_timing_from_the_log(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, ramp={"v(xdut.vbn)": settling(0.587, 1.3e-6)})
    monkeypatch.setattr(startup, "simulate", lambda folder, header, cells: LOG)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main()
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(1.3, rel=2e-3)


def assert_command_fails(tmp_path, capsys, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        startup.main()
    assert stop.value.code == 1
    assert "settle_us" not in capsys.readouterr().out


@pytest.mark.parametrize("log", ["", "ramp_end_us = nan us\n"])
def test_command_exits_nonzero_without_its_timing(tmp_path, capsys, monkeypatch, log):
    write_run(tmp_path)
    monkeypatch.setattr(startup, "simulate", lambda folder, header, cells: log)
    assert_command_fails(tmp_path, capsys, monkeypatch)


def test_failed_simulation_exits_nonzero(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(startup, "RUN_SECONDS", 5)
    monkeypatch.setattr(startup, "CTRL_SOURCES", [tmp_path / "missing.sv"])
    assert_command_fails(tmp_path, capsys, monkeypatch)
