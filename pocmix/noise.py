# ---------------------------------------------------------------------------
# noise.py  noise-figure estimate from the held .noise runs
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from pocmix.measure import BOLTZMANN, T0_KELVIN, MeasureError
from pocmix.netlist import logical_lines

SOURCE_OHM = 50.0
SLOT_WEIGHTS = (41, 29, 0, -29, -41, -29, 0, 29)
EDGE_SLICE_WEIGHT = 49 / 25


# ---------------------------------------------------------------------------
# Contributors
# ---------------------------------------------------------------------------

# Instance-path rules, matched against the listing name without its onoise_
# prefix and device letter. Exactly one rule must match each contributor. A
# device of slice A or C is an edge_slice, which takes the edge weight.
# hr_core's own devices are placed by core_rules.
RULES = (
    # pattern                                                       place
    (r"rsource$",                                                   "source"),
    (r"xdut\.xlna\.",                                               "ahead"),
    (r"xdut\.xsbias\.x(?:cc[np]|rb[np]|sb[nmpq])[ac]\d\.",          "edge_slice"),
    (r"xdut\.xsbias\.x(?:cc[np]|rb[np]|sb[nmpq])b\d\.",             "ahead"),
    (r"xdut\.xsbias\.xset[np]\.",                                   "ahead"),
    (r"xdut\.xrnet\.",                                              "behind"),
    (r"xdut\.xtia_[iq]\.",                                          "behind"),
    (r"rload_[iq]$",                                                "behind"),
    (r"xdut\.xbias\.",                                              "both"),
    (r"xdut\.xsoft_",                                               "both"),
    (r"xdut\.xpg\.",                                                "both"),
    (r"rclock$",                                                    "both"),
    (r"xvth\.",                                                     "outside"),
    (r"xhead\.",                                                    "outside"),
)

# Bench devices with no path to the outputs may add at most this share.
OUTSIDE_SHARE = 1e-6


def place(name, rules=RULES):
    """Place of one contributor and its weight before the folding factor."""
    path = re.sub(r"^[a-z]\.", "", name)
    found = [rule_place for pattern, rule_place in rules if re.match(pattern, path)]
    if len(found) != 1:
        what = "no rule" if not found else f"{len(found)} rules"
        raise MeasureError(f"noise contributor {name} matches {what}")
    if found[0] == "edge_slice":
        return "ahead", EDGE_SLICE_WEIGHT
    return found[0], 1.0


# ---------------------------------------------------------------------------
# hr_core devices
# ---------------------------------------------------------------------------

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
EDGE_GATES = (1, 2, 6, 7)


def core_devices(netlist_text):
    """Name, nets and model of every instance in the hr_core subcircuit of a netlist."""
    body = re.search(r"(?ims)^\.subckt\s+hr_core\b.*?$(.*?)^\.ends", netlist_text)
    if not body:
        raise MeasureError("the netlist holds no hr_core")
    devices = []
    for line in logical_lines(body[1]):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        words = [word for word in words if "=" not in word]
        if len(words) < 4:
            raise MeasureError(f"cannot read hr_core line '{line[:80]}'")
        devices.append((words[0].lower(), [net.lower() for net in words[1:-1]], words[-1].lower()))
    if not devices:
        raise MeasureError("hr_core holds no device")
    return devices


def core_rules(netlist_text):
    """Rules for hr_core's devices from their connections.

    Extraction renames the devices of the drawn core, so a slice transistor is
    known by its gate net, a switch by its LO gate and a dummy by its shorted
    terminals.
    """
    rules = []
    for name, nets, model in core_devices(netlist_text):
        if model == "cap_cmim":
            where = "behind"
        elif model in MOS_MODELS:
            drain, gate, source = nets[:3]
            slice_gate = re.fullmatch(r"g[np]([1-7])", gate)
            if drain == gate == source:
                where = "outside"
            elif slice_gate:
                where = "edge_slice" if int(slice_gate[1]) in EDGE_GATES else "ahead"
            elif re.fullmatch(r"lo[0-7]", gate):
                where = "behind"
            else:
                raise MeasureError(f"hr_core device {name} has its gate on {gate}")
        else:
            raise MeasureError(f"hr_core device {name} is a {model}")
        rules.append((rf"xdut\.xcore\.{re.escape(name)}\.", where))
    return tuple(rules)


def rules_for(netlist_text):
    return RULES + core_rules(netlist_text)


def read_listing(path):
    """Output noise power density of each device in a .noise listing, in V^2/Hz.

    The listing holds every noise vector of the run as 'name = value', in
    V/sqrt(Hz). A device's parts follow its total under the total's name with a
    suffix, so only the names that extend no other name are kept.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\S.*?)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        # inoise of a run whose output has no static gain may read infinite
        if math.isnan(value) or (match[1].startswith("onoise_") and not 0 <= value < math.inf):
            raise MeasureError(f"{path}:{number}: cannot read '{line[:80]}'")
        values.setdefault(match[1], value)

    if "onoise_spectrum" not in values:
        raise MeasureError(f"{path} holds no onoise_spectrum")
    total = values["onoise_spectrum"] ** 2
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = {name[len("onoise_"):]: values[name] ** 2 for name in names
               if not any(other != name and name.startswith(other + "_") for other in names)}
    if not devices:
        raise MeasureError(f"{path} lists no noise source")

    # A listing cut short or edited no longer adds up to its own total.
    if not math.isclose(sum(devices.values()), total, rel_tol=1e-3):
        raise MeasureError(f"{path}: devices add up to {sum(devices.values()):.4g} V2/Hz, "
                           f"the listing's total is {total:.4g} V2/Hz")
    return devices


def sort_sides(devices, rules=RULES):
    """Split a listing into weighted power densities ahead of and behind the switches."""
    sides = {"source": {}, "ahead": {}, "behind": {}, "outside": {}}
    for name, power in devices.items():
        where, weight = place(name, rules)
        for side in ("ahead", "behind") if where == "both" else (where,):
            sides[side][name] = weight * power
    sides["ahead"].update(sides["source"])
    leak = sum(sides["outside"].values())
    if leak > OUTSIDE_SHARE * sum(devices.values()):
        raise MeasureError(f"bench devices outside the chain add {leak:.3g} V2/Hz at the output")
    return sides


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

def folding(weights=SLOT_WEIGHTS):
    """Noise folded by a staircase LO waveform over its fundamental: mean(w^2) / (2 |c1|^2).

    Each weight holds for one equal slot of the LO period, so the fundamental
    carries the slot's sinc.
    """
    weights = np.asarray(weights, float)
    slots = weights.size
    phase = 2 * np.pi * np.arange(slots) / slots
    sinc = np.sinc(1 / slots)
    fundamental = abs(np.sum(weights * np.exp(-1j * phase))) / slots * sinc
    if fundamental < 1e-9 * np.sqrt(np.mean(weights ** 2)):
        raise MeasureError("the slot weights have no fundamental")
    return float(np.mean(weights ** 2) / (2 * fundamental ** 2))


def estimate(ahead_listing, behind_listing, conversion_gain, rules=RULES, weights=SLOT_WEIGHTS):
    """Double-sideband noise factor and its parts.

    ahead_listing is the held run on I at the RF, behind_listing the held run on
    Q at LO/25, conversion_gain the clocked gain from the source EMF to I.
    """
    if not conversion_gain > 0:
        raise MeasureError(f"conversion gain {conversion_gain:g} is not positive")
    ahead = sort_sides(ahead_listing, rules)["ahead"]
    behind = sort_sides(behind_listing, rules)["behind"]
    source = [name for name in ahead_listing if place(name, rules)[0] == "source"]
    if len(source) != 1 or ahead_listing[source[0]] <= 0:
        raise MeasureError("the ahead listing must hold exactly one noisy source resistor")

    k = folding(weights)
    source_noise = ahead_listing[source[0]]
    converted_source = 2 * conversion_gain ** 2 * 4 * BOLTZMANN * T0_KELVIN * SOURCE_OHM
    ahead_factor = k * sum(ahead.values()) / source_noise
    behind_factor = sum(behind.values()) / converted_source
    return {
        "factor": ahead_factor + behind_factor,
        "ahead": ahead_factor,
        "behind": behind_factor,
        "folding": k,
        "ahead_parts": share(ahead),
        "behind_parts": share(behind),
    }


def share(parts):
    total = sum(parts.values())
    if total <= 0:
        return []
    return sorted(((name, power / total) for name, power in parts.items()), key=lambda pair: -pair[1])


def listed_value(path, name):
    """One 'name = value' line of an ngspice print to a file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text())
    if len(found) != 1:
        raise MeasureError(f"{path} holds {len(found)} lines for {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value
