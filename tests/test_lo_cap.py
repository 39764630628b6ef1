# ---------------------------------------------------------------------------
# test_lo_cap.py  tests of the LO line capacitance spread
# ---------------------------------------------------------------------------

import pathlib

import pytest

from pocmix import lo_cap

from printout import figures

CASES = pathlib.Path(__file__).parent / "cases"


def run(capsys, name):
    code = lo_cap.main([str(CASES / name)])
    return code, capsys.readouterr()


def test_equal_lines_give_no_spread(capsys):
    code, out = run(capsys, "lo_equal.spice")
    found = figures(out.out)
    assert code == 0
    assert found["lo_cap_spread_pct"] == 0
    assert all(found[f"lo{q}_ff"] == pytest.approx(10) for q in range(8))


def test_one_loaded_line(capsys):
    # lo3 carries 0.8 fF more: mean 10.1 fF, deviation 0.7 fF
    code, out = run(capsys, "lo_loaded.spice")
    found = figures(out.out)
    assert code == 0
    assert found["lo3_ff"] == pytest.approx(10.8)
    assert found["lo_cap_spread_pct"] == pytest.approx(100 * 0.7 / 10.1, abs=1e-4)


def test_coupling_counts_on_both_lines(capsys):
    code, out = run(capsys, "lo_coupled.spice")
    found = figures(out.out)
    assert code == 0
    assert found["lo0_ff"] == pytest.approx(10)
    assert found["lo1_ff"] == pytest.approx(10)
    assert found["lo2_ff"] == pytest.approx(8)
    assert found["lo_cap_spread_pct"] == pytest.approx(100 * 1.5 / 8.5, abs=1e-4)


@pytest.mark.parametrize("name", ["lo_missing.spice", "lo_garbled.spice", "no_such_netlist.spice"])
def test_bad_netlists_fail(capsys, name):
    code, out = run(capsys, name)
    assert code != 0
    assert "lo_cap_spread_pct" not in out.out
    assert out.err.startswith("lo_cap:")


def test_environment_names_the_netlist(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "lo_equal.spice"))
    assert lo_cap.main([]) == 0
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert lo_cap.main([]) != 0


@pytest.mark.parametrize("text, value", [("10f", 1e-14), ("1e-14", 1e-14), ("2.5p", 2.5e-12),
                                         ("3fF", 3e-15), ("1meg", 1e6)])
def test_values(text, value):
    assert lo_cap.farads(text) == pytest.approx(value)
