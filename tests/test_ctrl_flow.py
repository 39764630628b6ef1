# ---------------------------------------------------------------------------
# test_ctrl_flow.py  tests of the pocmix_ctrl flow report readers
# ---------------------------------------------------------------------------

import pytest

from pocmix import ctrl_flow
from pocmix.measure import MeasureError


def section(check, corner, *slacks):
    paths = "".join(f"Startpoint: a\nEndpoint: b\n-------\n {value:12.4f}   slack ({'MET' if value >= 0 else 'VIOLATED'})\n\n"
                    for value in slacks)
    return f"== {check} {corner}\n{paths}"


TIMING = (section("setup", "slow", 7.7016, 6.7852) + section("hold", "slow", 0.5861, 0.4869)
          + section("setup", "fast", 7.7688, 7.4551) + section("hold", "fast", 0.1025, 0.0781))

VIOLATIONS = """\
violation type: Short
    srcs: net12 net30
    bbox = ( 40.32, 61.74 ) - ( 40.53, 61.95 ) on Layer Metal2
violation type: Metal Spacing
    srcs: net7 PIN/VDD
    bbox = ( 51.1, 20.2 ) - ( 51.3, 20.4 ) on Layer Metal1
"""

ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 4.\n[INFO DRT-0199]   Number of violations = {}.\n"


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def test_worst_slack_over_corners_and_groups():
    assert ctrl_flow.worst_slacks(TIMING) == (6.7852, 0.0781)


def test_negative_slack_is_read():
    text = TIMING.replace(section("hold", "slow", 0.5861, 0.4869), section("hold", "slow", 0.5861, -0.0312))
    assert ctrl_flow.worst_slacks(text) == (6.7852, -0.0312)


@pytest.mark.parametrize("text, message", [
    ("", "no setup section"),
    (TIMING.replace("== hold fast", "== hold typ"), "no hold section for fast"),
    (TIMING + section("setup", "slow", 1.0), "repeats"),
    (TIMING.replace(section("setup", "fast", 7.7688, 7.4551), "== setup fast\nNo paths found.\n"), "no slack"),
    (TIMING.replace("7.4551   slack (MET)", "-7.4551   slack (MET)"), "reads"),
    (TIMING.replace("0.0781", "0.07x1"), "not a number"),
    (TIMING.replace("6.7852", "inf"), "reads"),
])
def test_missing_or_garbled_timing_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        ctrl_flow.worst_slacks(text)


# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------

def test_empty_report_is_a_clean_route():
    assert ctrl_flow.route_violations("", ROUTE_LOG.format(0)) == 0


def test_violations_are_counted():
    assert ctrl_flow.route_violations(VIOLATIONS, ROUTE_LOG.format(2)) == 2


@pytest.mark.parametrize("report, log, message", [
    ("garbled\n", ROUTE_LOG.format(0), "no violation entry"),
    (VIOLATIONS, ROUTE_LOG.format(0), "log states 0"),
    ("", "", "no count"),
])
def test_report_that_disagrees_or_is_garbled_fails(report, log, message):
    with pytest.raises(MeasureError, match=message):
        ctrl_flow.route_violations(report, log)


# ---------------------------------------------------------------------------
# Work folder
# ---------------------------------------------------------------------------

def write_work(folder, timing=TIMING, report="", log=ROUTE_LOG.format(0)):
    design = ("ihp-sg13g2", "pocmix_ctrl", "base")
    (folder / "timing.log").write_text(timing)
    for part, text in (("reports", report), ("logs", log)):
        path = folder.joinpath(part, *design)
        path.mkdir(parents=True)
        name = "5_route_drc.rpt" if part == "reports" else "5_2_route.log"
        (path / name).write_text(text)


def test_known_work_folder(tmp_path):
    write_work(tmp_path)
    assert ctrl_flow.figures(tmp_path) == {"setup_slack_ns": 6.7852, "hold_slack_ns": 0.0781, "route_violations": 0}


@pytest.mark.parametrize("missing", ["timing.log", "reports/ihp-sg13g2/pocmix_ctrl/base/5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, missing):
    write_work(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError, match="not written"):
        ctrl_flow.figures(tmp_path)


def test_failed_flow_exits_nonzero(tmp_path, monkeypatch, capsys):
    script = tmp_path / "flow.sh"
    script.write_text("#!/bin/sh\nexit 2\n")
    script.chmod(0o755)
    monkeypatch.setattr(ctrl_flow, "SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        ctrl_flow.main()
    assert stop.value.code == 1
    assert "slack" not in capsys.readouterr().out
