import json
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy import integrate

VOUT = 1.8
INPUT_RANGE = (2.5, 3.6)
LOAD_RANGE = (1e-4, 50e-3)
NOISE_BAND = (10.0, 100e3)
SIGMAS = 3.0


@dataclass
class Parameters:
    corner: str
    vin: float

    # divider
    beta: float                      # FB / VOUT
    divider_resistance: float        # ohm, SENSE to VSS
    divider_sigma: float             # sigma of beta / beta

    # amplifier and follower at each load point
    load: list                       # A, load current without the divider
    gate: list                       # V, gate voltage the pass device needs
    amp_gain: list                   # dVA / dFB
    follower_gain: list              # dGATE / dVA
    pass_gm: list                    # S
    pass_gds: list                   # S

    # amplifier frequency response at full load
    amp_mid: float                   # gain above the shaping zero
    shaping_zero_hz: float
    va_pole_hz: float                # VA node, above the mid band
    gate_pole_hz: float              # follower into the pass gate

    # offsets and supply
    offset_systematic: float         # V at FB, at 1 mA
    offset_sigma: float              # V at FB
    core_supply_gain: float          # dGATE / dVIN at fixed FB, 1 mA
    pass_supply_gain: float          # dVgate / dVIN at fixed current, 1 mA

    # reference pin
    reference_current: float         # A, drawn by the core from VREF at 1 mA
    reference_resistance: float      # ohm, source resistance of VREF

    # output network, by default that of the noise testbench
    cout: float = 4.7e-6
    esr: float = 1e-3
    cbyp: float = 0.0                # bypass capacitor beside cout
    bypass_esr: float = 5e-3

    # input-referred noise at FB, V^2/Hz, by group
    noise_frequency: list = field(default_factory=list)
    noise_groups: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("load", "gate", "amp_gain", "follower_gain", "pass_gm", "pass_gds"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        self.noise_frequency = np.asarray(self.noise_frequency, dtype=float)
        self.noise_groups = {name: np.asarray(value, dtype=float)
                             for name, value in self.noise_groups.items()}
        self.check()

    def check(self):
        points = len(self.load)
        if points < 3:
            raise ValueError("model: fewer than three load points")
        for name in ("gate", "amp_gain", "follower_gain", "pass_gm", "pass_gds"):
            if len(getattr(self, name)) != points:
                raise ValueError(f"model: {name} has {len(getattr(self, name))} points, load has {points}")
        if np.any(np.diff(self.load) <= 0):
            raise ValueError("model: load points must rise")
        for name in ("load", "amp_gain", "follower_gain", "pass_gm", "pass_gds"):
            if np.any(getattr(self, name) <= 0):
                raise ValueError(f"model: {name} must be positive")
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, float) and not np.isfinite(value):
                raise ValueError(f"model: {item.name} is not a number")
            if isinstance(value, np.ndarray) and not np.all(np.isfinite(value)):
                raise ValueError(f"model: {item.name} holds a value that is not a number")
        for name, value in self.noise_groups.items():
            if value.shape != self.noise_frequency.shape or not np.all(np.isfinite(value)):
                raise ValueError(f"model: noise group {name} does not match the frequencies")
        if not 0 < self.beta < 1:
            raise ValueError(f"model: divider ratio {self.beta} outside 0 to 1")
        if self.divider_resistance <= 0 or self.cout <= 0:
            raise ValueError("model: divider resistance and output capacitor must be positive")
        if self.reference_current < 0 or self.reference_resistance <= 0:
            raise ValueError("model: the core must draw current from VREF, through a positive source resistance")
        if self.esr < 0 or self.cbyp < 0 or self.bypass_esr < 0:
            raise ValueError("model: ESR and bypass values must not be negative")

    def to_json(self):
        data = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, np.ndarray):
                value = value.tolist()
            elif isinstance(value, dict):
                value = {name: array.tolist() for name, array in value.items()}
            data[item.name] = value
        return json.dumps(data, indent=1)


def read_parameters(path):
    text = Path(path).read_text()
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"model: {path} is not a parameter file: {error}") from None
    if not isinstance(data, dict):
        raise ValueError(f"model: {path} is not a parameter file")
    names = {item.name for item in fields(Parameters)}
    unknown = set(data) - names
    if unknown:
        raise ValueError(f"model: {path} has unknown parameters {sorted(unknown)}")
    try:
        return Parameters(**data)
    except TypeError as error:
        raise ValueError(f"model: {path}: {error}") from None


# LOAD POINTS
def _at_load(p, values, current):
    """Interpolates a load-point table in log-log, where gm and the gains are near power laws."""
    return np.exp(np.interp(np.log(current), np.log(p.load), np.log(values)))


def forward_gain(p, current):
    """FB to GATE at DC, A0 Af."""
    return _at_load(p, p.amp_gain * p.follower_gain, current)


def output_conductance(p, current):
    return _at_load(p, p.pass_gds, current) + 1 / p.divider_resistance


# DC LOOP
def loop_gain_dc(p, current):
    """beta A0 Af gm / (gds + 1/Rdiv), with an ideal current load."""
    gm = _at_load(p, p.pass_gm, current)
    return p.beta * forward_gain(p, current) * gm / output_conductance(p, current)


def closed_loop_resistance(p, current):
    gm = _at_load(p, p.pass_gm, current)
    return 1 / (output_conductance(p, current) + p.beta * forward_gain(p, current) * gm)


def load_regulation(p, light=LOAD_RANGE[0], heavy=LOAD_RANGE[1]):
    """Output drop from light to heavy load, the integral of the closed-loop resistance.

    Integrated in log current, where the tables are smooth.
    """
    if not p.load[0] <= light < heavy <= p.load[-1]:
        raise ValueError(f"model: loads {light} to {heavy} A outside the table {p.load[0]} to {p.load[-1]} A")
    value, _ = integrate.quad(lambda x: closed_loop_resistance(p, np.exp(x)) * np.exp(x),
                              np.log(light), np.log(heavy), limit=200)
    return value


def line_regulation(p, current=1e-3):
    """Output change per volt of input: the pass gate must track VIN, the core moves GATE by its own supply gain."""
    return (p.pass_supply_gain - p.core_supply_gain) / (p.beta * forward_gain(p, current))


# FREQUENCY RESPONSE
def forward_response(p, frequency):
    """FB to GATE at full load: shaping pole and zero, VA pole, gate pole."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    a0 = p.amp_gain[-1]
    zero = 2 * np.pi * p.shaping_zero_hz
    pole = zero * p.amp_mid / a0
    amplifier = a0 * (1 + s / zero) / ((1 + s / pole) * (1 + s / (2 * np.pi * p.va_pole_hz)))
    follower = p.follower_gain[-1] / (1 + s / (2 * np.pi * p.gate_pole_hz))
    return amplifier * follower


def output_impedance(p, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    admittance = 1 / (p.esr + 1 / (s * p.cout))
    if p.cbyp > 0:
        admittance = admittance + 1 / (p.bypass_esr + 1 / (s * p.cbyp))
    return 1 / (p.pass_gds[-1] + 1 / p.divider_resistance + admittance)


def loop_gain(p, frequency):
    """Loop gain at full load, beta H(f) gm Z(f)."""
    return p.beta * forward_response(p, frequency) * p.pass_gm[-1] * output_impedance(p, frequency)


# NOISE
def noise_transfer(p, frequency):
    """FB-referred noise to VOUT: (1/beta) T / (1 + T)."""
    gain = loop_gain(p, frequency)
    return np.abs(gain / (1 + gain)) / p.beta


def output_noise(p):
    """Output noise density of each group, V^2/Hz, on the model's frequencies."""
    transfer = noise_transfer(p, p.noise_frequency) ** 2
    return {name: density * transfer for name, density in p.noise_groups.items()}


def integrated_noise(frequency, density, band=NOISE_BAND):
    """RMS of a V^2/Hz density over the band, trapezoids in log-log segments."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2 or frequency[inside][0] > band[0] * 1.001 or frequency[inside][-1] < band[1] * 0.999:
        raise ValueError(f"model: noise spectrum does not span {band[0]:g} to {band[1]:g} Hz")
    f = frequency[inside]
    d = density[inside]
    if np.any(d <= 0):
        raise ValueError("model: noise density must be positive")
    total = 0.0
    for f1, f2, d1, d2 in zip(f[:-1], f[1:], d[:-1], d[1:]):
        slope = np.log(d2 / d1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += d1 * f1 * np.log(f2 / f1)
        else:
            total += d1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return np.sqrt(total)


def noise_contributors(p):
    """Each group's rms output noise over the band, largest first."""
    groups = output_noise(p)
    ranked = [(name, integrated_noise(p.noise_frequency, density)) for name, density in groups.items()]
    return sorted(ranked, key=lambda item: item[1], reverse=True)


def total_noise(p):
    groups = output_noise(p)
    if not groups:
        raise ValueError("model: no noise groups")
    return integrated_noise(p.noise_frequency, sum(groups.values()))


# ERROR BUDGET
def error_budget(p):
    """Output error terms in V, and their worst-case and root-sum-square totals.

    Offset and divider terms are taken at three sigma. The reference voltage
    itself is outside the budget, but the drop that the core's current makes
    across the reference's source resistance is inside it.
    """
    terms = {
        "systematic_offset": abs(p.offset_systematic) / p.beta,
        "reference_load": p.reference_current * p.reference_resistance / p.beta,
        "offset_mismatch": SIGMAS * p.offset_sigma / p.beta,
        "divider_mismatch": SIGMAS * p.divider_sigma * VOUT,
        "load_regulation": abs(load_regulation(p)),
        "line_regulation": abs(line_regulation(p)) * (INPUT_RANGE[1] - INPUT_RANGE[0]),
    }
    worst = sum(terms.values())
    rss = float(np.sqrt(sum(value ** 2 for value in terms.values())))
    return terms, worst, rss
