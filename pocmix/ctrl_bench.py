# ---------------------------------------------------------------------------
# ctrl_bench.py  Icarus run of the pocmix_ctrl testbench
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from pocmix.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "pocmix_ctrl.sv", ROOT / "rtl" / "tb_pocmix_ctrl.sv"]
TOP = "tb_pocmix_ctrl"
COMPILE_SECONDS = 60
RUN_SECONDS = 300
PRINTED = 20

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")
FAILURES = re.compile(r"^failures = (\d+)$")
CHECKS = re.compile(r"^checks = (\d+)\b")


# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------

def parse_log(text):
    """Failed checks from the testbench log, whose last line must be 'failures = N'.

    Icarus's own $finish notice may follow that line. A log with no checks, with
    more than one count or with anything after the count fails.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    while lines and FINISH.match(lines[-1]):
        lines.pop()
    if not lines:
        raise MeasureError("the testbench printed nothing")
    found = FAILURES.match(lines[-1])
    if not found:
        raise MeasureError(f"the testbench did not end with 'failures = N' but with: {lines[-1][:80]}")
    if sum(1 for line in lines if line.startswith("failures")) != 1:
        raise MeasureError("the testbench printed more than one failure count")
    checks = [CHECKS.match(line) for line in lines]
    checks = [int(match[1]) for match in checks if match]
    if len(checks) != 1 or checks[0] == 0:
        raise MeasureError("the testbench printed no count of its checks, or made none")
    return int(found[1])


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def run(command, seconds, log):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=seconds)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} did not finish in {seconds} s") from None
    except OSError as error:
        raise MeasureError(f"{command[0]} did not start: {error}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise MeasureError(f"{command[0]} exited with {result.returncode}:\n{tail}")
    return result.stdout


def bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_pocmix_ctrl.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image), *map(str, SOURCES)],
        COMPILE_SECONDS, folder / "compile.log")
    text = run(["vvp", "-n", str(image)], RUN_SECONDS, folder / "bench.log")
    failures = parse_log(text)
    for line in [line for line in text.splitlines() if line.startswith("FAIL")][:PRINTED]:
        print(line)
    return failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl"))
    try:
        failures = bench(folder)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        raise SystemExit(1) from None
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
