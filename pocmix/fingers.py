# ---------------------------------------------------------------------------
# fingers.py  parallel fingers of an extracted netlist merged
# ---------------------------------------------------------------------------

import sys
from collections import defaultdict

from pocmix.netlist import NetlistError, logical_lines, number

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("as", "ad", "ps", "pd")


def finger(line):
    """Name, nets, model and parameters of one MOS line, or None for any other line."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    nets = [word for word in words[1:] if "=" not in word]
    if len(nets) < 2 or nets[-1].lower() not in MOS_MODELS:
        return None
    if len(nets) != 5:
        raise NetlistError(f"a MOS line needs four nets: {line[:80]}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{words[0]} has no {key}")
    return words[0], [net.lower() for net in nets[:4]], nets[4].lower(), parameters


def merge(text):
    """The netlist with every set of parallel MOS fingers as one device and shorted dummies left out."""
    groups = defaultdict(list)
    order = []
    kept = []
    dropped = 0
    for line in logical_lines(text):
        found = finger(line)
        if found is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = found
        if drain == gate == source:
            dropped += 1
            continue
        key = (model, gate, bulk, frozenset((drain, source)), number(parameters["l"]), number(parameters["w"]))
        if key not in groups:
            order.append(key)
            kept.append(key)
        groups[key].append((name, drain, source, parameters))

    lines = []
    for entry in kept:
        if not isinstance(entry, tuple):
            lines.append(entry)
            continue
        lines.append(device(entry, groups[entry]))
    merged = sum(len(groups[key]) for key in order)
    return lines, merged, len(order), dropped


def device(key, fingers):
    """One instance for the fingers of a group, with the junctions of every finger added up."""
    model, gate, bulk, _, length, width = key
    name, drain, source, first = fingers[0]
    total = dict.fromkeys(JUNCTION, 0.0)
    for _, finger_drain, _, parameters in fingers:
        flipped = finger_drain != drain
        for key_name in JUNCTION:
            side = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key_name] if flipped else key_name
            total[key_name] += number(parameters.get(side, "0"))
    extra = " ".join(f"{key_name}={text}" for key_name, text in first.items()
                     if key_name not in ("w", "l", "ng", "m") + JUNCTION)
    count = len(fingers)
    line = (f"{name} {drain} {gate} {source} {bulk} {model} w={width * count:.6g} l={length:.6g} ng={count}"
            + "".join(f" {key_name}={total[key_name]:.6g}" for key_name in JUNCTION))
    return line + (f" {extra}" if extra else "")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m pocmix.fingers EXTRACTED.spice > MERGED.spice")
    try:
        with open(argv[1]) as file:
            lines, merged, devices, dropped = merge(file.read())
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    if not devices:
        print(f"fingers: {argv[1]} holds no MOS finger", file=sys.stderr)
        return 1
    print(f"* Written by pocmix/fingers.py from {argv[1]}: {merged} parallel fingers")
    print(f"* merged into {devices} devices, {dropped} shorted dummy fingers left out, every other line kept.")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
