# ---------------------------------------------------------------------------
# lo_cap.py  spread of the extracted LO line capacitances
# ---------------------------------------------------------------------------

import os
import sys

from pocmix.netlist import NetlistError, number

LO_NETS = [f"lo{q}" for q in range(8)]


def farads(text):
    return number(text, unit="f")


def statements(text):
    """Logical lines, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def line_capacitance(text):
    """Total capacitance in F of every capacitor touching each LO net."""
    total = {net: 0.0 for net in LO_NETS}
    seen = set()
    for line in statements(text):
        words = line.lower().split()
        seen.update(words[1:])
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line too short: {line}")
        value = farads(words[3].removeprefix("c="))
        ends = set(words[1:3])
        for net in ends & set(LO_NETS):
            total[net] += value
    missing = [net for net in LO_NETS if net not in seen]
    if missing:
        raise NetlistError(f"no net {', '.join(missing)} in the netlist")
    return total


def spread_pct(total):
    mean = sum(total.values()) / len(total)
    return 100 * max(abs(value - mean) for value in total.values()) / mean


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST", "")
    try:
        if not path or not os.path.isfile(path):
            raise NetlistError(f"no netlist at '{path}'")
        with open(path) as file:
            total = line_capacitance(file.read())
    except NetlistError as problem:
        print(f"lo_cap: {problem}", file=sys.stderr)
        return 1
    for net in LO_NETS:
        print(f"{net}_ff = {total[net] * 1e15:.4f}")
    print(f"lo_cap_spread_pct = {spread_pct(total):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
