# ---------------------------------------------------------------------------
# model.py  block model of the two-stage harmonic-rejection mixer
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import scipy.linalg

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHM = 50.0

SLOTS = 8
GROUPS = ("a", "b", "c")
# lo[q] closes set A onto node q+1, set B onto node q and set C onto node q-1
NODE_OFFSET = {"a": 1, "b": 0, "c": -1}
TWO_STAGE_UNITS = {"a": 2, "b": 3, "c": 2}
SUMS = ("sum_ip", "sum_in", "sum_qp", "sum_qn")


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Response:
    """A complex transfer sampled against frequency, read by interpolation."""

    freq: tuple
    value: tuple

    def __post_init__(self):
        if len(self.freq) < 2 or len(self.freq) != len(self.value):
            raise ModelError("a response needs two or more frequencies, each with one value")
        if any(b <= a for a, b in zip(self.freq, self.freq[1:])):
            raise ModelError("response frequencies must rise")
        if not all(np.isfinite(complex(v)) for v in self.value):
            raise ModelError("a response value is not finite")

    def __call__(self, freq):
        if not self.freq[0] <= freq <= self.freq[-1]:
            raise ModelError(f"{freq:g} Hz lies outside the response, {self.freq[0]:g} to {self.freq[-1]:g} Hz")
        x = np.log(self.freq)
        value = np.asarray(self.value, complex)
        magnitude = np.interp(math.log(freq), x, np.log(np.abs(value)))
        phase = np.interp(math.log(freq), x, np.unwrap(np.angle(value)))
        return complex(np.exp(magnitude + 1j * phase))


@dataclasses.dataclass(frozen=True)
class Lna:
    gain: Response          # v(rf) over the source EMF, with the slices as load
    pin_gain: Response      # v(rf) over the RF pin
    noise_factor: float     # at the RF, the source's own noise counted once
    iip3_v: float           # EMF peak of each tone at the intercept


@dataclasses.dataclass(frozen=True)
class Slice:
    gm: Response            # one unit slice, output current over v(rf)
    g_out: float            # one unit slice's output conductance, S
    c_out: float            # and its own part of the group node's capacitance, F
    iip3_v: float           # v(rf) peak of each tone at the intercept, with switches and node
    noise_a2: float         # output current noise of one unit slice at the RF, A2/Hz


@dataclasses.dataclass(frozen=True)
class Switch:
    g_on: float             # on conductance, S
    dg_dv: float            # its change with gate overdrive, S/V
    c_set: float = 0.0      # the eight switches of a set on their group node, F


@dataclasses.dataclass(frozen=True)
class Pulse:
    period: float           # LO period, s
    gap: float              # non-overlap between adjacent phases at the switch threshold, s
    slope_rise: float       # LO slope at the threshold, V/s
    slope_fall: float


@dataclasses.dataclass(frozen=True)
class Tia:
    z_t: complex            # differential output over the difference of the input currents
    y_in: complex           # input admittance of each summing node
    iip3_a: float           # input current peak of each tone at the intercept
    noise_v2: float         # differential output noise at baseband, switches open, V2/Hz


@dataclasses.dataclass(frozen=True)
class Resistor:
    a: str
    b: str
    conductance: float
    sigma: float = 0.0      # relative


@dataclasses.dataclass(frozen=True)
class Mixer:
    """Slices, switches, nodes and summing network of one design at one corner."""

    units: dict             # unit slices of each group
    slice: Slice
    switch: Switch
    pulse: Pulse
    nodes: tuple            # capacitance of each of the eight nodes
    resistors: tuple
    tia: Tia


# ---------------------------------------------------------------------------
# Harmonic transfer of the switched network
# ---------------------------------------------------------------------------

def reduced_network(resistors, y_in):
    """(Y, S): node admittance of the summing network and its sum-current transfer.

    Every net that is not a node bb0 to bb7 is eliminated. The four sums load it
    with the TIA input admittance, and S gives the current into each TIA from
    the node voltages.
    """
    names = [f"bb{k}" for k in range(SLOTS)]
    inner = sorted({net for r in resistors for net in (r.a, r.b)} - set(names) - {"0"})
    for total in SUMS:
        if total not in inner:
            raise ModelError(f"the summing network has no {total}")
    order = names + inner
    index = {name: i for i, name in enumerate(order)}
    y = np.zeros((len(order), len(order)), complex)
    for r in resistors:
        if r.conductance <= 0:
            raise ModelError(f"a resistor between {r.a} and {r.b} has no conductance")
        for net in (r.a, r.b):
            if net != "0":
                y[index[net], index[net]] += r.conductance
        if "0" not in (r.a, r.b):
            y[index[r.a], index[r.b]] -= r.conductance
            y[index[r.b], index[r.a]] -= r.conductance
    for total in SUMS:
        y[index[total], index[total]] += y_in

    kept, gone = slice(0, SLOTS), slice(SLOTS, len(order))
    inner_of_nodes = -np.linalg.solve(y[gone, gone], y[gone, kept])
    reduced = y[kept, kept] + y[kept, gone] @ inner_of_nodes
    rows = [index[total] - SLOTS for total in SUMS]
    return reduced, y_in * inner_of_nodes[rows]


@dataclasses.dataclass(frozen=True)
class Draw:
    """One set of mismatch: relative gm of every slice, and timing of every switch."""

    gm: dict                # group -> tuple of relative gm, one per unit slice or one per group
    switch_dv: np.ndarray   # (3, 8) threshold offset of each switch, V
    rise: np.ndarray        # (8,) edge shift of each phase's rise, s
    fall: np.ndarray        # (8,) and of its fall
    resistors: tuple        # relative conductance of each resistor


def nominal_draw(mixer):
    return Draw(gm={g: (1.0,) * max(1, round(mixer.units[g])) for g in GROUPS},
                switch_dv=np.zeros((3, SLOTS)), rise=np.zeros(SLOTS), fall=np.zeros(SLOTS),
                resistors=(1.0,) * len(mixer.resistors))


def switch_windows(mixer, draw):
    """On time and off time of each switch within one LO period, and its conductance.

    Phase q conducts from q T/8 + gap/2 to (q + 1) T/8 - gap/2 at the switch
    threshold, so the period starts inside a gap and no window wraps around.
    """
    pulse, switch = mixer.pulse, mixer.switch
    slot = pulse.period / SLOTS
    windows = []
    for row, group in enumerate(GROUPS):
        for q in range(SLOTS):
            dv = draw.switch_dv[row, q]
            start = q * slot + pulse.gap / 2 + draw.rise[q] + dv / pulse.slope_rise
            stop = (q + 1) * slot - pulse.gap / 2 + draw.fall[q] - dv / pulse.slope_fall
            if not 0 < start < stop < pulse.period:
                raise ModelError(f"switch {group}{q} has no window inside the period")
            node = (q + NODE_OFFSET[group]) % SLOTS
            windows.append((row, node, start, stop, switch.g_on - switch.dg_dv * dv))
    return windows


def harmonic_transfer(mixer, draw, harmonic, offset, rf_freq):
    """Baseband currents into the four TIA inputs per volt at v(rf).

    The tone sits at harmonic x f_LO + offset. With v = exp(j offset t) u, the
    node voltages u are periodic in the LO period, and the network is linear and
    constant between switch edges, so each stretch is one matrix exponential.
    The mean of the sum currents over a period is the baseband phasor.
    """
    period = mixer.pulse.period
    omega = 2 * math.pi / period
    groups = len(GROUPS)
    size = groups + SLOTS

    resistors = [dataclasses.replace(r, conductance=r.conductance * scale)
                 for r, scale in zip(mixer.resistors, draw.resistors)]
    y_nodes, to_sums = reduced_network(resistors, mixer.tia.y_in)

    capacitance = np.concatenate([[mixer.slice.c_out * mixer.units[g] + mixer.switch.c_set for g in GROUPS],
                                  mixer.nodes])
    if np.any(capacitance <= 0):
        raise ModelError("every node of the switched network needs a capacitance")
    static = np.zeros((size, size), complex)
    for row, group in enumerate(GROUPS):
        static[row, row] = mixer.slice.g_out * mixer.units[group]
    static[groups:, groups:] = y_nodes

    gm = mixer.slice.gm(rf_freq)
    drive = np.zeros(size, complex)
    for row, group in enumerate(GROUPS):
        share = mixer.units[group] / len(draw.gm[group])
        drive[row] = gm * share * sum(draw.gm[group])

    windows = switch_windows(mixer, draw)
    edges = sorted({0.0, period, *[w[2] for w in windows], *[w[3] for w in windows]})

    full = size + 1 + len(SUMS)
    state = np.eye(full, dtype=complex)
    for start, stop in zip(edges, edges[1:]):
        middle = 0.5 * (start + stop)
        conductance = static.copy()
        for row, node, on, off, g in windows:
            if on < middle < off:
                column = groups + node
                conductance[row, row] += g
                conductance[column, column] += g
                conductance[row, column] -= g
                conductance[column, row] -= g
        system = np.zeros((full, full), complex)
        system[:size, :size] = -conductance / capacitance[:, None] - 1j * offset * np.eye(size)
        system[:size, size] = drive / capacitance
        system[size, size] = 1j * harmonic * omega
        system[size + 1:, groups:size] = to_sums
        state = scipy.linalg.expm(system * (stop - start)) @ state

    periodic = np.linalg.solve(np.eye(size) - state[:size, :size], state[:size, size])
    charge = state[size + 1:, :size] @ periodic + state[size + 1:, size]
    return charge / period


def outputs(mixer, draw, harmonic, offset, rf_freq):
    """(I, Q): differential baseband outputs per volt at v(rf)."""
    sums = harmonic_transfer(mixer, draw, harmonic, offset, rf_freq)
    z_t = mixer.tia.z_t
    return z_t * (sums[0] - sums[1]), z_t * (sums[2] - sums[3])


# ---------------------------------------------------------------------------
# Whole-chain figures
# ---------------------------------------------------------------------------

def conversion_gain_db(lna, mixer, flo, offset, from_pin=True):
    """Gain from the RF pin, or from the source EMF, to differential I, tone at flo + offset."""
    rf = flo + offset
    i_out, _ = outputs(mixer, nominal_draw(mixer), 1, offset, rf)
    front = lna.pin_gain(rf) if from_pin else lna.gain(rf)
    return 20 * math.log10(abs(front * i_out))


def rejection(mixer, draw, flo, offsets):
    """HR3 and HR5 of the mixer alone, on I and on Q, in dB, from v(rf).

    offsets maps each harmonic (1, 3, 5) to its tone's offset. The LNA is left out,
    so the figure is the mixer's, equal for any front end.
    """
    reference = outputs(mixer, draw, 1, offsets[1], flo + offsets[1])
    figures = {}
    for harmonic in (3, 5):
        image = outputs(mixer, draw, harmonic, offsets[harmonic], harmonic * flo + offsets[harmonic])
        for label, wanted, unwanted in zip("iq", reference, image):
            if abs(unwanted) == 0 or abs(wanted) == 0:
                raise ModelError(f"HR{harmonic} on {label.upper()} has no tone to compare")
            figures[f"hr{harmonic}_{label}"] = 20 * math.log10(abs(wanted) / abs(unwanted))
    return figures


def cascade_iip3_dbm(stages):
    """Input intercept of a cascade, third-order products adding in phase.

    stages holds (intercept, gain ahead of the stage) pairs, each intercept in the
    units of the stage's own input and each gain from the source EMF to that input.
    """
    inverse = 0.0
    for intercept, gain_ahead in stages:
        if not intercept > 0:
            raise ModelError(f"intercept {intercept:g} is not positive")
        inverse += (abs(gain_ahead) / intercept) ** 2
    emf = 1 / math.sqrt(inverse)
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_OHM) / 1e-3)


def iip3_dbm(lna, mixer, flo, offset):
    rf = flo + offset
    i_out, _ = outputs(mixer, nominal_draw(mixer), 1, offset, rf)
    a_lna = lna.gain(rf)
    sums = harmonic_transfer(mixer, nominal_draw(mixer), 1, offset, rf)
    tia_input = abs(sums[0] - sums[1]) / 2
    return cascade_iip3_dbm([(lna.iip3_v, 1.0),
                             (mixer.slice.iip3_v, a_lna),
                             (mixer.tia.iip3_a, a_lna * tia_input)])


def slot_waveforms(mixer):
    """Weight of each unit slice's current on I in each LO slot, and of all of them together.

    A slice of group g feeds node q + offset in slot q, and the node reaches I
    through the summing network's static transfer.
    """
    y_nodes, to_sums = reduced_network(list(mixer.resistors), mixer.tia.y_in)
    node_to_i = (to_sums[0] - to_sums[1]) @ np.linalg.inv(y_nodes)
    waves = {}
    for group in GROUPS:
        waves[group] = np.real([node_to_i[(q + NODE_OFFSET[group]) % SLOTS] for q in range(SLOTS)])
    total = sum(mixer.units[g] * waves[g] for g in GROUPS)
    return waves, total


def fundamental(weights):
    weights = np.asarray(weights, float)
    phase = 2 * np.pi * np.arange(weights.size) / weights.size
    return abs(np.sum(weights * np.exp(-1j * phase))) / weights.size * np.sinc(1 / weights.size)


def noise_factor(lna, mixer, flo, offset):
    """Double-sideband noise factor: ahead of the switches, then behind them.

    Noise common to every slice folds with the whole slot waveform, k =
    mean(W^2) / (2 |c1|^2). A slice's own noise folds with its group's
    waveform alone. Noise behind the switches is referred through the
    conversion gain.
    """
    rf = flo + offset
    waves, total = slot_waveforms(mixer)
    c1 = fundamental(total)
    k = np.mean(total ** 2) / (2 * c1 ** 2)
    source = 4 * BOLTZMANN * T0_KELVIN * SOURCE_OHM
    converted_source = source * abs(lna.gain(rf) * mixer.slice.gm(rf)) ** 2 * 2 * c1 ** 2
    slices = sum(mixer.units[g] * mixer.slice.noise_a2 * np.mean(waves[g] ** 2) for g in GROUPS)
    gain = 10 ** (conversion_gain_db(lna, mixer, flo, offset, from_pin=False) / 20)
    ahead = k * lna.noise_factor + slices / converted_source
    behind = mixer.tia.noise_v2 / (2 * gain ** 2 * source)
    return {"factor": ahead + behind, "ahead": ahead, "behind": behind, "folding": k}


# ---------------------------------------------------------------------------
# Mismatch draws and the single-stage mixer
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Sigmas:
    slice_unit: float       # relative gm of one unit slice
    switch_dv: float        # threshold of one switch, V
    rise: float             # LO rise edge of one phase at the switches, s
    fall: float


def single_stage(mixer, unit_resistor):
    """The 1:sqrt(2):1 mixer of equal slice area, with the same switches, phases and node loads.

    Its three groups share the seven units of slice. Each node reaches its own
    output through one resistor of the 17 units that every node of the
    two-stage design sees, so I is node 0 less node 4 and Q node 2 less node 6.
    """
    area = sum(mixer.units.values())
    unit = area / (2 + math.sqrt(2))
    units = {"a": unit, "b": math.sqrt(2) * unit, "c": unit}
    outputs_of = {0: "sum_ip", 4: "sum_in", 2: "sum_qp", 6: "sum_qn"}
    resistors = []
    for node in range(SLOTS):
        target = outputs_of.get(node, "0")
        resistors.append(Resistor(f"bb{node}", target, 17 * unit_resistor.conductance,
                                  unit_resistor.sigma / math.sqrt(17)))
    return dataclasses.replace(mixer, units=units, resistors=tuple(resistors))


def draw(mixer, sigmas, rng, per_unit):
    """One mismatch draw. per_unit draws each unit slice of a group apart (two-stage);
    otherwise each group is one slice of its whole area (single-stage)."""
    gm = {}
    for group in GROUPS:
        units = mixer.units[group]
        if per_unit:
            count = round(units)
            gm[group] = tuple(1 + sigmas.slice_unit * rng.standard_normal(count))
        else:
            gm[group] = (1 + sigmas.slice_unit / math.sqrt(units) * rng.standard_normal(),)
    return Draw(gm=gm,
                switch_dv=sigmas.switch_dv * rng.standard_normal((3, SLOTS)),
                rise=sigmas.rise * rng.standard_normal(SLOTS),
                fall=sigmas.fall * rng.standard_normal(SLOTS),
                resistors=tuple(1 + r.sigma * rng.standard_normal() for r in mixer.resistors))


def advantage(two_stage, single_stage):
    """Median HR3 of each design and their difference, in dB."""
    if len(two_stage) == 0 or len(single_stage) == 0:
        raise ModelError("a design has no draws")
    two, one = float(np.median(two_stage)), float(np.median(single_stage))
    return two, one, two - one


def hr3_draws(mixer, sigmas, flo, offsets, count, seed, per_unit):
    """Worst of I and Q HR3 over count seeded draws, and HR5 the same way."""
    rng = np.random.default_rng(seed)
    hr3, hr5 = [], []
    for _ in range(count):
        figures = rejection(mixer, draw(mixer, sigmas, rng, per_unit), flo, offsets)
        hr3.append(min(figures["hr3_i"], figures["hr3_q"]))
        hr5.append(min(figures["hr5_i"], figures["hr5_q"]))
    return np.array(hr3), np.array(hr5)
