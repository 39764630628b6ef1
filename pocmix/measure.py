# ---------------------------------------------------------------------------
# measure.py  tone, noise-figure and loop-margin measurements
# ---------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0


class MeasureError(Exception):
    """A figure that cannot be measured from what the simulator wrote."""


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)[:80]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    # A complex vector is written as two columns under one name, real part first.
    table, column = {}, 0
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def printed(log, name):
    """The last value that ngspice printed as 'name = number' in a log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if not found:
        raise MeasureError(f"the run printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {found[-1]} is not finite")
    return value


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}; there are {', '.join(table)}") from None


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------

def tone_phasor(time, signal, freq, start, stop):
    """Complex peak amplitude of one tone: the DFT bin of a window that holds whole periods.

    The samples may be unevenly spaced. The product with the complex exponential is
    integrated by trapezoids over the samples, with both ends interpolated in.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal, non-empty vectors")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    periods = freq * (stop - start)
    if freq <= 0 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"{freq:g} Hz does not fit whole periods in {stop - start:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    phasor = np.exp(-2j * math.pi * freq * grid)
    return complex(2 * np.trapezoid(values * phasor, grid) / (stop - start))


def tone_amplitude(time, signal, freq, start, stop):
    return abs(tone_phasor(time, signal, freq, start, stop))


def ratio_db(wanted, unwanted):
    if wanted <= 0 or unwanted <= 0:
        raise MeasureError(f"amplitudes {wanted:g} and {unwanted:g} must both be positive")
    return 20 * math.log10(wanted / unwanted)


def rejection_db(out_ref, out_image, in_ref, in_image):
    """Conversion gain of the wanted tone over that of the unwanted one, in dB."""
    return ratio_db(out_ref / in_ref, out_image / in_image)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def noise_figure_db(input_noise, source_ohm, temp_c):
    """Noise figure from the input-referred noise density of a .noise run, in V^2/Hz.

    The simulator heats the source resistor to the circuit temperature. The figure is
    referred to a source at 290 K, so only the excess over that resistor's own noise
    counts.
    """
    if input_noise <= 0 or source_ohm <= 0:
        raise MeasureError("input noise and source resistance must be positive")
    source = 4 * BOLTZMANN * (temp_c + 273.15) * source_ohm
    excess = input_noise - source
    if excess < -1e-6 * source:
        raise MeasureError(f"input noise {input_noise:g} V2/Hz lies below the source's own {source:g} V2/Hz")
    return 10 * math.log10(1 + max(excess, 0.0) / (4 * BOLTZMANN * T0_KELVIN * source_ohm))


# ---------------------------------------------------------------------------
# Loops
# ---------------------------------------------------------------------------

def phase_margin_deg(freq, loop_gain):
    """Least phase margin over every unity crossing of a loop gain.

    loop_gain is the return ratio, positive and real at low frequency for negative
    feedback. A loop whose gain never crosses unity has no margin to measure.
    """
    freq, loop_gain = np.asarray(freq, float), np.asarray(loop_gain, complex)
    if freq.shape != loop_gain.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise and match the loop gain")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {freq[0]:g} Hz is not above unity")
    if abs(np.angle(loop_gain[0], deg=True)) > 90:
        raise MeasureError("loop gain is negative at low frequency: the sign of the return ratio is wrong")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossings.size == 0:
        raise MeasureError(f"loop gain stays above unity up to {freq[-1]:g} Hz")
    margins = []
    for index in crossings:
        low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
        share = low / (low - high)
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        # A notch in the loop gain can send the unwrapped phase a whole turn up,
        # so the margin is taken modulo one turn.
        margins.append((margin + 180) % 360 - 180)
    return float(min(margins))


def crossover_hz(freq, loop_gain):
    magnitude = np.abs(np.asarray(loop_gain, complex))
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never falls through unity")
    index = crossings[0]
    low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    share = low / (low - high)
    return float(10 ** (np.log10(freq[index]) + share * (np.log10(freq[index + 1]) - np.log10(freq[index]))))


# ---------------------------------------------------------------------------
# Worst of several
# ---------------------------------------------------------------------------

def least(named):
    """The name and value of the smallest of several named figures."""
    if not named:
        raise MeasureError("nothing to choose from")
    for name, value in named.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    name = min(named, key=named.get)
    return name, named[name]
