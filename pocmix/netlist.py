# ---------------------------------------------------------------------------
# netlist.py  numbers of SPICE netlists
# ---------------------------------------------------------------------------

import re
from pathlib import Path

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


def without_includes(path):
    """A netlist file's text with its .include lines left out."""
    return "\n".join(line for line in Path(path).read_text().splitlines()
                     if not line.lower().startswith(".include"))


def subcircuit(text, name):
    """The logical lines of one subcircuit, from .subckt to .ends."""
    lines, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise NetlistError(f"no complete subcircuit {name}")


def parameters(words):
    """The name=value words of an instance line, names in lower case."""
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found
