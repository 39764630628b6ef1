# ---------------------------------------------------------------------------
# supply.py  slice common mode against vcm with vdd_mix off vdd_bb
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from pocmix import measure
from pocmix.startup import read_operating_point

CASES = {"high": "supply_high.txt", "low": "supply_low.txt"}
GROUPS = {"sa": "v(xdut.xcore.sa)", "sb": "v(xdut.xcore.sb)", "sc": "v(xdut.xcore.sc)"}
TIES = ("v(xdut.tie15)", "v(xdut.tie37)")
VCM = "v(xdut.vcm)"

# lo0 closes set A onto node 1, set B onto node 0 and set C onto node 7.
SWITCHES = (("v(xdut.xcore.sa)", "v(xdut.bb1)"), ("v(xdut.xcore.sb)", "v(xdut.bb0)"), ("v(xdut.xcore.sc)", "v(xdut.bb7)"))
THRESHOLD = "v(vth_drain)"
THRESHOLD_SOURCE_V = 0.4

HELD_BAND_V = 0.02


def value(point, name):
    if name not in point:
        raise measure.MeasureError(f"the operating point holds no {name}")
    return point[name]


def case_figures(point):
    """Figures of one held operating point: group errors from vcm, switch drive, phase-0 hold."""
    vcm = value(point, VCM)
    figures = {f"{group}_error_mv": 1e3 * (value(point, probe) - vcm) for group, probe in GROUPS.items()}
    figures["tie_error_mv"] = 1e3 * (sum(value(point, probe) for probe in TIES) / len(TIES) - vcm)
    figures["vbp_v"] = value(point, "v(xdut.vbp)")
    figures["i_slices_ma"] = -1e3 * value(point, "i(vdd_mix)")
    figures["vdd_mix_v"] = value(point, "v(vdd_mix)")

    gate = value(point, "v(xdut.lo0)")
    threshold = value(point, THRESHOLD) - THRESHOLD_SOURCE_V
    figures["switch_overdrive_v"] = min(gate - min(value(point, group), value(point, node)) - threshold
                                        for group, node in SWITCHES)

    high = gate - value(point, "v(vdd_lo)")
    low = max(value(point, f"v(xdut.lo{line})") for line in range(1, 8))
    figures["lo0_from_vdd_mv"] = 1e3 * high
    figures["lo_others_max_mv"] = 1e3 * low
    figures["phase0_held"] = float(abs(high) < HELD_BAND_V and low < HELD_BAND_V)
    return figures


def supply(folder):
    """Every case's figures, then the worst group error over both cases and the least drive."""
    cases = {case: case_figures(read_operating_point(folder / file)) for case, file in CASES.items()}
    if not cases["high"]["vdd_mix_v"] > cases["low"]["vdd_mix_v"]:
        raise measure.MeasureError("vdd_mix is not higher in the high case than in the low case")

    errors = {}
    for case, figures in cases.items():
        for name, number in figures.items():
            if not math.isfinite(number):
                raise measure.MeasureError(f"{name} of the {case} case is not finite")
            print(f"{name}_{case} = {number:.6g}")
        for group in GROUPS:
            errors[f"{group}_{case}"] = abs(figures[f"{group}_error_mv"])

    worst = max(errors, key=errors.get)
    print(f"cm_error_mv = {errors[worst]:.6g}")
    print(f"cm_error_worst: {worst}")
    print(f"switch_overdrive_v = {min(figures['switch_overdrive_v'] for figures in cases.values()):.6g}")
    print(f"phase0_held = {min(figures['phase0_held'] for figures in cases.values()):g}")


def main():
    try:
        supply(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except measure.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        raise SystemExit(1) from None


if __name__ == "__main__":
    main()
