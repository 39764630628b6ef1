# ---------------------------------------------------------------------------
# ctrl_flow.py  slack and route violations of the routed pocmix_ctrl
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from pocmix.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "ctrl_flow.sh"
FLOW_SECONDS = 1200
CORNERS = ("slow", "fast")

SECTION = re.compile(r"^== (setup|hold) (\w+)\s*$", re.M)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
VIOLATION = re.compile(r"^\s*violation type:", re.M)
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

def worst_slacks(text):
    """Worst setup and hold slack over the slow and fast corners, from the timing log.

    The log holds one section a check and corner, each with the worst path of
    every path group. A section that is missing, repeated or holds no slack fails.
    """
    marks = list(SECTION.finditer(text))
    sections = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        key = (mark[1], mark[2])
        if key in sections:
            raise MeasureError(f"the timing log repeats the {key[0]} section of {key[1]}")
        sections[key] = text[mark.end():following.start() if following else len(text)]
    worst = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in sections:
                raise MeasureError(f"the timing log holds no {check} section for {corner}")
            body = sections[(check, corner)]
            slacks = []
            for value, state in SLACK.findall(body):
                try:
                    slack = float(value)
                except ValueError:
                    raise MeasureError(f"{check} slack at {corner} is not a number: {value}") from None
                if not math.isfinite(slack) or (slack < 0) != (state == "VIOLATED"):
                    raise MeasureError(f"{check} slack at {corner} reads {value} {state}")
                slacks.append(slack)
            if not slacks:
                raise MeasureError(f"the {check} section for {corner} holds no slack")
            worst[check] = min(worst.get(check, math.inf), min(slacks))
    return worst["setup"], worst["hold"]


def route_violations(report, log):
    """Violations in the detailed router's report, which must agree with its log.

    An empty report is a clean route. A report with text but no violation entries,
    or a log that states another count, fails.
    """
    count = len(VIOLATION.findall(report))
    if report.strip() and count == 0:
        raise MeasureError("the route report holds text but no violation entry")
    stated = ROUTER_COUNT.findall(log)
    if not stated:
        raise MeasureError("the route log states no count of violations")
    if int(stated[-1]) != count:
        raise MeasureError(f"the route report lists {count} violations and its log states {stated[-1]}")
    return count


def read(path):
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    return path.read_text(errors="replace")


def figures(work):
    design = ("ihp-sg13g2", "pocmix_ctrl", "base")
    setup, hold = worst_slacks(read(work / "timing.log"))
    violations = route_violations(read(work.joinpath("reports", *design, "5_route_drc.rpt")),
                                  read(work.joinpath("logs", *design, "5_2_route.log")))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_flow")) / "flow"
    try:
        try:
            result = subprocess.run([str(SCRIPT), str(work)], timeout=FLOW_SECONDS)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"the flow did not finish in {FLOW_SECONDS} s") from None
        if result.returncode != 0:
            raise MeasureError(f"the flow exited with {result.returncode}, see {work}/flow.log")
        found = figures(work)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        raise SystemExit(1) from None
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")


if __name__ == "__main__":
    main()
