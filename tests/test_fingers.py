# ---------------------------------------------------------------------------
# test_fingers.py  merging the parallel fingers of an extraction
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from pocmix import fingers
from pocmix.netlist import number

CASE = Path(__file__).resolve().parent / "cases" / "fingers_extracted.spice"


def merged():
    lines, count, devices, dropped = fingers.merge(CASE.read_text())
    return lines, count, devices, dropped


def parameters(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def test_counts():
    _, count, devices, dropped = merged()
    assert (count, devices, dropped) == (3, 2, 2)


def test_fingers_in_either_orientation_add_up():
    lines, *_ = merged()
    slice_line = next(line for line in lines if line.startswith("X0 "))
    assert slice_line.split()[:6] == ["X0", "sa", "gn1", "vss", "vss", "sg13_lv_nmos"]
    found = {key: number(text) for key, text in parameters(slice_line).items() if key != "pre_layout"}
    assert found["w"] == pytest.approx(8e-6)
    assert found["l"] == pytest.approx(0.2e-6)
    assert found["ng"] == 2
    # X1 is flipped: its source area lies on sa, the drain of X0
    assert found["ad"] == pytest.approx(1e-12)
    assert found["as"] == pytest.approx(5e-12)
    assert found["pd"] == pytest.approx(6e-6)
    assert found["ps"] == pytest.approx(18e-6)
    assert parameters(slice_line)["pre_layout"] == "0"


def test_continuation_lines_are_read():
    lines, *_ = merged()
    switch = next(line for line in lines if " lo0 " in line and "sg13" in line)
    assert parameters(switch)["ng"] == "1"
    assert number(parameters(switch)["w"]) == pytest.approx(5e-6)


def test_other_lines_kept_and_dummies_left_out():
    lines, *_ = merged()
    text = "\n".join(lines)
    assert "X5 bb1 vss cap_cmim l=40.8u w=40.8u" in text
    assert "Cw0 lo0 vss 1.2e-14" in text and "Cw1 sa bb1 3.4e-16" in text
    assert "X3 " not in text and "X4 " not in text
    assert lines[-1] == ".ends core"


def test_unreadable_finger_fails():
    with pytest.raises(fingers.NetlistError, match="four nets"):
        fingers.merge("X0 sa gn1 vss sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(fingers.NetlistError, match="not a number"):
        fingers.merge("X0 sa gn1 vss vss sg13_lv_nmos w=1x l=1u\n")
    with pytest.raises(fingers.NetlistError, match="no w"):
        fingers.merge("X0 sa gn1 vss vss sg13_lv_nmos l=1u\n")


def test_main_fails_without_fingers(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt core a b\nC0 a b 1f\n.ends\n")
    assert fingers.main(["fingers", str(empty)]) == 1
    assert fingers.main(["fingers", str(tmp_path / "missing.spice")]) == 1
