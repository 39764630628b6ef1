# ---------------------------------------------------------------------------
# post.py  figures of the whole-chain benches from their waveforms
# ---------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from pocmix import measure, noise, toneplan
from pocmix.measure import printed



def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value in (None, ""):
        raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def window(table, length):
    time = measure.column(table, "time")
    return time, time[-1] - length, time[-1]


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def gain(folder, flo, vdd):
    table = measure.read_table(folder / "gain.txt")
    time, start, stop = window(table, 25 / flo)
    fbb, frf = flo / 25, flo * 26 / 25
    rf = measure.tone_phasor(time, measure.column(table, "rf"), frf, start, stop)
    in_phase = measure.tone_phasor(time, measure.column(table, "vi"), fbb, start, stop)
    quadrature = measure.tone_phasor(time, measure.column(table, "vq"), fbb, start, stop)
    inside = (time >= start) & (time <= stop)

    def mean(name):
        return float(np.trapezoid(measure.column(table, name)[inside], time[inside]) / (stop - start))

    currents = {block: mean(f"i_{block}") for block in ("rf", "mix", "bb", "lo", "bias")}
    figures = {
        "gain_db": measure.ratio_db(abs(in_phase), abs(rf)),
        "q_gain_db": measure.ratio_db(abs(quadrature), abs(rf)),
        "iq_phase_deg": math.degrees(np.angle(quadrature / in_phase)),
        "power_mw": 1e3 * vdd * sum(currents.values()),
        "i_lna_ma": 1e3 * currents["rf"],
        "i_slices_ma": 1e3 * currents["mix"],
        "i_baseband_ma": 1e3 * currents["bb"],
        "i_lo_ma": 1e3 * currents["lo"],
    }
    figures["switch_overdrive_v"] = switch_overdrive(table, inside)
    figures.update(slice_headroom(table, inside, (folder / "run.log").read_text()))

    emf = measure.tone_phasor(time, measure.column(table, "emf"), frf, start, stop)
    ranked = noise_figures(folder, abs(in_phase) / abs(emf), abs(in_phase) / abs(rf), figures)
    report(figures)
    for side, parts in ranked.items():
        for rank, (name, part) in enumerate(parts[:5], start=1):
            print(f"{side} {rank}: {name} {100 * part:.1f} % of the {side} term")


def noise_figures(folder, conversion_gain, pin_gain, figures):
    """Noise estimate of the held runs into figures; the largest contributors of each side."""
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise measure.MeasureError(f"{netlist} was not written")
    result = noise.estimate(noise.read_listing(folder / "noise_ahead.txt"),
                            noise.read_listing(folder / "noise_behind.txt"), conversion_gain,
                            noise.rules_for(netlist.read_text()))
    figures["nf_db"] = 10 * math.log10(result["factor"])
    figures["nf_ssb_db"] = 10 * math.log10(2 * result["factor"])
    figures["nf_ahead"] = result["ahead"]
    figures["nf_behind"] = result["behind"]

    # The first cut charged the whole held figure on I the static gain ratio.
    held = noise.listed_value(folder / "noise_first_cut.txt", "inoise_spectrum")
    static_gain = noise.listed_value(folder / "held_gain.txt", "static_gain")
    static_over_conv = measure.ratio_db(static_gain, pin_gain)
    figures["nf_first_cut_db"] = measure.noise_figure_db(held ** 2, noise.SOURCE_OHM, measure.T0_KELVIN - 273.15) \
        + static_over_conv
    figures["static_over_conv_db"] = static_over_conv
    return {"ahead": result["ahead_parts"], "behind": result["behind_parts"]}


def slice_headroom(table, inside, log):
    """Slice NMOS drain headroom over its saturation voltage, held and in the window.

    The deck prints the saturation voltage of a slice NMOS copy at the slices' gate
    bias with its drain at vcm. The least drain voltage of the three groups in the
    window takes the clocked swing into account.
    """
    vdsat = printed(log, "slice_vdsat_v")
    least = min(float(np.min(measure.column(table, group)[inside])) for group in ("sa", "sb", "sc"))
    return {"slice_headroom_v": printed(log, "slice_vds_v") - vdsat,
            "slice_drain_min_v": least,
            "slice_headroom_min_v": least - vdsat}


def switch_overdrive(table, inside):
    """Least V_GS - V_th of the three switches that lo0 closes, while lo0 is high.

    lo0 closes set A onto node 1, set B onto node 0 and set C onto node 7. The source
    of each is whichever of its two terminals is lower at that instant.
    """
    gate = measure.column(table, "lo0")[inside]
    threshold = measure.column(table, "vth")[inside]
    on = gate > 0.9 * gate.max()
    if not on.any():
        raise measure.MeasureError("lo0 never rose above 90 % of its peak in the window")
    least = np.inf
    for group, node in (("sa", "bb1"), ("sb", "bb0"), ("sc", "bb7")):
        source = np.minimum(measure.column(table, group)[inside], measure.column(table, node)[inside])
        least = min(least, float(np.min((gate - source - threshold)[on])))
    return least


def hr(folder):
    table = measure.read_table(folder / "hr.txt")
    log = (folder / "run.log").read_text()
    time, start, stop = window(table, toneplan.WINDOW_S)
    figures = {}
    for branch, name in (("i", "vi"), ("q", "vq")):
        signal = measure.column(table, name)
        tone = {key: measure.tone_amplitude(time, signal, abs(offset), start, stop)
                for key, (_, offset) in toneplan.OFFSETS.items()}
        figures[f"hr3_{branch}_db"] = measure.ratio_db(tone["ref"], tone["hr3"])
        figures[f"hr5_{branch}_db"] = measure.ratio_db(tone["ref"], tone["hr5"])
    worst = measure.least(dict(figures))[1]

    # The front end passes the harmonic tones weaker than the reference, so the
    # mixer's own rejection is the measured one less that roll-off.
    front = {order: printed(log, f"front_hr{order}_db") for order in (3, 5)}
    for branch in ("i", "q"):
        for order in (3, 5):
            figures[f"hr{order}_{branch}_mixer_db"] = figures[f"hr{order}_{branch}_db"] + front[order]

    # A mismatch sample stands for the drawn core only, so on the schematic core
    # its worst figure is printed under another name and the row stays unmet.
    if os.environ.get("SIGNOFF_SEED") and core_is_schematic(folder / "cells.spice"):
        figures["hr_worst_schematic_db"] = worst
        print("note: hr_core is the schematic in this mismatch sample, so hr_worst_db is not printed")
    else:
        figures["hr_worst_db"] = worst
    report(figures)


def core_is_schematic(netlist):
    """Whether the hr_core of a run is the schematic, which has no extracted wire capacitors."""
    if not netlist.is_file():
        raise measure.MeasureError(f"{netlist} was not written")
    body = re.search(r"(?ims)^\.subckt\s+hr_core\b(.*?)^\.ends", netlist.read_text())
    if not body:
        raise measure.MeasureError(f"{netlist} holds no hr_core")
    return re.search(r"(?im)^c\S*\s", body[1]) is None


TWO_TONE = {"tones": (12e6, 18e6), "products": (6e6, 24e6), "window_s": 1 / 6e6}
SMALL_DBM, LARGE_DBM, QUIET_DBM = -40.0, -25.0, -46.0
SLOPE, SLOPE_TOLERANCE = 3.0, 0.5


def intercept_dbm(tone_dbm, fundamental, product):
    """Input third-order intercept from one tone's output and its third-order product."""
    return tone_dbm + measure.ratio_db(fundamental, product) / 2


def two_tone_amplitudes(time, signal, shift=0.0):
    """Amplitudes of both tones and both products in the last window, the tones shifted up by shift."""
    start, stop = time[-1] - TWO_TONE["window_s"], time[-1]
    tones = [measure.tone_amplitude(time, signal, shift + freq, start, stop) for freq in TWO_TONE["tones"]]
    products = [measure.tone_amplitude(time, signal, shift + freq, start, stop) for freq in TWO_TONE["products"]]
    return tones, products


def two_tone(time, signal, tone_dbm, shift=0.0):
    """Lower and upper intercept of a two-tone record, with the tones shifted up by shift."""
    tones, products = two_tone_amplitudes(time, signal, shift)
    return [intercept_dbm(tone_dbm, tone, product) for tone, product in zip(tones, products)]


def product_slopes(quiet, loud, quiet_dbm, loud_dbm):
    """Rise of the lower and upper product in dB per dB of tone power between two records.

    quiet and loud are (time, signal) pairs of the same bench at two tone levels.
    """
    if not loud_dbm > quiet_dbm:
        raise measure.MeasureError("the louder record must have the higher tone level")
    _, low = two_tone_amplitudes(*quiet)
    _, high = two_tone_amplitudes(*loud)
    return [measure.ratio_db(b, a) / (loud_dbm - quiet_dbm) for a, b in zip(low, high)]


def iip3(folder, flo):
    small = measure.read_table(folder / "iip3.txt")
    large = measure.read_table(folder / "iip3_large.txt")
    quiet = measure.read_table(folder / "iip3_quiet.txt")
    time = measure.column(small, "time")
    lower, upper = two_tone(time, measure.column(small, "vi"), SMALL_DBM)
    figures = {"iip3_lower_dbm": lower, "iip3_upper_dbm": upper, "iip3_dbm": min(lower, upper)}

    # where the intercept is lost: LNA output at the RF, capacitor nodes at baseband
    figures["iip3_lna_dbm"] = min(two_tone(time, measure.column(small, "lna"), SMALL_DBM, shift=flo))
    figures["iip3_nodes_dbm"] = min(two_tone(time, measure.column(small, "nodes"), SMALL_DBM))

    figures["iip3_large_dbm"] = min(two_tone(measure.column(large, "time"), measure.column(large, "vi"), LARGE_DBM))

    # slope of the products from -46 to -40 dBm
    slopes = product_slopes((measure.column(quiet, "time"), measure.column(quiet, "vi")),
                            (time, measure.column(small, "vi")), QUIET_DBM, SMALL_DBM)
    figures["iip3_slope_lower"], figures["iip3_slope_upper"] = slopes
    figures["iip3_slope_pass"] = float(all(abs(slope - SLOPE) <= SLOPE_TOLERANCE for slope in slopes))
    report(figures)


BENCHES = {
    "iip3": lambda folder: iip3(folder, setting("flo")),
    "gain": lambda folder: gain(folder, setting("flo"), setting("vdd")),
    "hr": hr,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m pocmix.post {'|'.join(BENCHES)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        raise SystemExit(1) from None


if __name__ == "__main__":
    main(sys.argv)
