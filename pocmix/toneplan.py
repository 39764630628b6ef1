# ---------------------------------------------------------------------------
# toneplan.py  harmonic-rejection tone plan and its intermodulation search
# ---------------------------------------------------------------------------

import itertools

# offsets from LO, 3 LO and 5 LO, and the baseband bins they land on
OFFSETS = {"ref": (1, 18e6), "hr3": (3, 24e6), "hr5": (5, 30e6)}
WINDOW_S = 1 / 6e6
PASSED_HARMONICS = (1, 7, 9)


def tones(flo, plan=OFFSETS):
    return {name: harmonic * flo + offset for name, (harmonic, offset) in plan.items()}


def collisions(flo, plan=OFFSETS, order=5, harmonics=PASSED_HARMONICS):
    """Products of the tones up to the given order that reach a measured bin.

    Each product is translated by every LO harmonic that the mixer passes. A hit is
    (name of the bin, coefficients, harmonic). The bare tone on its own bin is not
    a product.
    """
    frequencies = tones(flo, plan)
    names = list(frequencies)
    bins = {name: abs(offset) for name, (_, offset) in plan.items() if name != "ref"}
    hits = []
    span = range(-order, order + 1)
    for coefficients in itertools.product(span, repeat=len(names)):
        size = sum(map(abs, coefficients))
        if size == 0 or size > order:
            continue
        if size == 1:
            continue
        product = sum(c * frequencies[name] for c, name in zip(coefficients, names))
        for harmonic in harmonics:
            for landed in (abs(product - harmonic * flo), abs(product + harmonic * flo)):
                for name, frequency in bins.items():
                    if abs(landed - frequency) < 1.0:
                        hits.append((name, coefficients, harmonic))
    return hits
