# ---------------------------------------------------------------------------
# netlist.py  numbers of SPICE netlists
# ---------------------------------------------------------------------------

import re

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """The lines of a netlist with each continuation joined to the line before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text, unit=""):
    """A SPICE number with its scale suffix, and the unit letter after it where one is given."""
    tail = f"{re.escape(unit)}?" if unit else ""
    match = re.fullmatch(rf"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?{tail}", text, re.I)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE[(match[2] or "").lower()]
