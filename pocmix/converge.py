# ---------------------------------------------------------------------------
# converge.py  hr at the chain's setting against a tight one
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

from pocmix import measure
from pocmix.post import printed

LIMIT_DB = 1.0
FIGURES = ("hr3_i_db", "hr5_i_db", "hr3_q_db", "hr5_q_db", "hr_worst_db")


def figures(folder):
    """The hr figures of the one nominal run under a signoff sim folder."""
    logs = sorted(Path(folder).glob("spec/hr/*/post.log"))
    if len(logs) != 1:
        raise measure.MeasureError(f"{folder} holds {len(logs)} hr runs, not one")
    text = logs[0].read_text()
    return {name: printed(text, name) for name in FIGURES}


def compare(loose, tight):
    """Lines of the comparison and whether every figure agrees within the limit."""
    lines, agree = [], True
    for name in FIGURES:
        difference = tight[name] - loose[name]
        agree &= abs(difference) <= LIMIT_DB
        lines.append(f"{name:12s} {loose[name]:8.2f} {tight[name]:8.2f} {difference:+7.2f}")
    return lines, agree


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m pocmix.converge LOOSE_DIR TIGHT_DIR")
    try:
        lines, agree = compare(figures(argv[1]), figures(argv[2]))
    except measure.MeasureError as error:
        raise SystemExit(f"Error: {error}") from None
    print(f"{'figure':12s} {'loose':>8s} {'tight':>8s} {'change':>7s}")
    print("\n".join(lines))
    if agree:
        print(f"converge PASS: every figure within {LIMIT_DB} dB")
    else:
        print(f"converge FAIL: a figure moves by more than {LIMIT_DB} dB")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
