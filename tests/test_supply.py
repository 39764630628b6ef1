# ---------------------------------------------------------------------------
# test_supply.py  tests of the supply bench figures
# ---------------------------------------------------------------------------

import pytest

from pocmix import measure, supply

from printout import figures

VCM = 0.400


def point(vdd_mix, sa=VCM, sb=VCM, sc=VCM, lo0=1.2, others=0.0, vth=0.45):
    values = {
        "v(xdut.vcm)": VCM, "v(xdut.vbp)": vdd_mix - 0.62, "v(xdut.xcore.sa)": sa, "v(xdut.xcore.sb)": sb,
        "v(xdut.xcore.sc)": sc, "v(xdut.bb0)": VCM, "v(xdut.bb1)": VCM, "v(xdut.bb7)": VCM,
        "v(xdut.tie15)": VCM, "v(xdut.tie37)": VCM, "v(xdut.lo0)": lo0, "v(vdd_mix)": vdd_mix, "v(vdd_bb)": 1.2,
        "v(vdd_lo)": 1.2, "v(vth_drain)": 0.4 + vth, "i(vdd_mix)": -3.6e-3,
        **{f"v(xdut.lo{line})": others for line in range(1, 8)},
    }
    return values


def write(folder, name, values):
    names = list(values)
    (folder / name).write_text(" ".join(names) + "\n" + " ".join(f"{values[key]:.9e}" for key in names) + "\n")


def run(tmp_path, capsys, high, low):
    write(tmp_path, "supply_high.txt", high)
    write(tmp_path, "supply_low.txt", low)
    supply.supply(tmp_path)
    return figures(capsys.readouterr().out)


def test_group_error_in_millivolts(tmp_path, capsys):
    found = run(tmp_path, capsys, point(1.26, sb=VCM + 4e-3), point(1.14))
    assert found["sb_error_mv_high"] == pytest.approx(4.0)
    assert found["cm_error_mv"] == pytest.approx(4.0)


@pytest.mark.parametrize("high, low, worst", [(-7e-3, 3e-3, 7.0), (3e-3, -7e-3, 7.0), (2e-3, 6e-3, 6.0)])
def test_worst_magnitude_over_both_cases(tmp_path, capsys, high, low, worst):
    found = run(tmp_path, capsys, point(1.26, sc=VCM + high), point(1.14, sa=VCM + low))
    assert found["cm_error_mv"] == pytest.approx(worst)


def test_switch_source_is_the_lower_terminal(tmp_path, capsys):
    # lo0 1.2 V, threshold 0.45 V, nodes at 0.40 V
    found = run(tmp_path, capsys, point(1.26, sa=0.43, sb=0.43, sc=0.43), point(1.14, sa=0.38, sb=0.38, sc=0.38))
    assert found["switch_overdrive_v_high"] == pytest.approx(1.2 - 0.40 - 0.45)
    assert found["switch_overdrive_v_low"] == pytest.approx(1.2 - 0.38 - 0.45)


@pytest.mark.parametrize("high, low", [(0.45, 0.50), (0.50, 0.45)])
def test_least_switch_overdrive_over_both_cases(tmp_path, capsys, high, low):
    found = run(tmp_path, capsys, point(1.26, vth=high), point(1.14, vth=low))
    assert found["switch_overdrive_v"] == pytest.approx(1.2 - 0.40 - 0.50)


@pytest.mark.parametrize("lo0, others, held", [(1.2, 0.0, 1), (1.17, 0.0, 0), (1.2, 0.03, 0), (1.19, 0.019, 1)])
def test_phase0_held(tmp_path, capsys, lo0, others, held):
    found = run(tmp_path, capsys, point(1.26), point(1.14, lo0=lo0, others=others))
    assert found["phase0_held"] == held


def test_swapped_cases_fail(tmp_path, capsys):
    with pytest.raises(measure.MeasureError, match="not higher"):
        run(tmp_path, capsys, point(1.14), point(1.26))


def test_missing_case_fails(tmp_path):
    write(tmp_path, "supply_high.txt", point(1.26))
    with pytest.raises(measure.MeasureError, match="not written"):
        supply.supply(tmp_path)


def test_missing_probe_fails(tmp_path, capsys):
    low = point(1.14)
    del low["v(xdut.xcore.sb)"]
    with pytest.raises(measure.MeasureError, match="xcore.sb"):
        run(tmp_path, capsys, point(1.26), low)


def test_garbled_value_fails(tmp_path):
    write(tmp_path, "supply_low.txt", point(1.14))
    (tmp_path / "supply_high.txt").write_text("v(xdut.vcm) v(xdut.vbp)\n0.4 nan?\n")
    with pytest.raises(measure.MeasureError):
        supply.supply(tmp_path)
