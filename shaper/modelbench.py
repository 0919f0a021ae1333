import dataclasses
import os
import re
import subprocess
import sys
from concurrent import futures
from pathlib import Path

import numpy as np

from shaper import loopgain, model, rawfile, stability, tables

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
LOADS = np.geomspace(model.LOAD_RANGE[0], model.LOAD_RANGE[1], 15)
LIGHT_LOAD = 1e-3
SAMPLES = 30
SUPPLY_STEP = 5e-3
NGSPICE_MINUTES = 10
# How far GATE may settle from its target in a run with the loop closed around
# the core. It settles as far off as FB is from the reference: a few
# millivolts, and some 25 mV for a mismatch sample under the planted
# degeneration fault, where a tolerance of 20 mV refused samples. On the current
# limit's branch or with GATE at VIN it lies 0.39 V or more off.
GATE_TOLERANCE = 0.1
# How often, and by how much, FB may fall back as GATE's target rises in the
# closed-loop sweep across the load range (fit_window), and how far from a load
# point its fit may move to miss a fall. The sweep runs at reltol 1e-6, so FB
# is settled to about a microvolt: falls under 100 nV are the solver's (the
# sweep under the planted degeneration fault at ff_hot fell by 1.4 and 2.7 nV),
# while the falls where gmin stepping was needed are 10 to 40 uV (5 at ff_hot,
# 11 there under the fault). 30 falls and 30 steps of shift are 1% of the
# 3,000 steps.
MAX_FB_STEPS = 30
MAX_FB_STEP = 300e-6
FB_RESOLUTION = 1e-7
MAX_WINDOW_SHIFT = 30
# Leading steps of that sweep that may miss their target (first_on_target).
MAX_LEADING = 100

# The runs of one corner go two at a time, each an ngspice of one thread, so
# the bench's four corners together stay within eight cores.
PROCESSES = 2

# The stability run that the model's loop gain is held to: the point of the
# loop_gain row, on the stability deck's own frequency grid.
STABILITY_POINT = {"vdd": 2.5, "iload": 50e-3, "esr": 0.0, "cbyp": 0.0}
STABILITY_FREQUENCY = np.logspace(-1, 9, 201)

# The reference reaches the core's VREF pin through rref, as it will on the
# chip. The current is read at the source, so that it is the core's alone.
REFERENCE_READOUT = """
let reference_current = -i(vrefsource)
let reference_resistance = @rref[resistance]
echo "reference_current = $&reference_current"
echo "reference_resistance = $&reference_resistance"
"""

# NOISE GROUPS
# Devices of the extracted core are grouped by the nets on their pins. The
# extraction may swap drain and source, so both are tested as a set.
def core_group(pins):
    nets = set(pins)
    gate = pins[1] if len(pins) == 4 else None
    channel = {pins[0], pins[2]} if len(pins) == 4 else nets
    if any(net.startswith("xlimit_") for net in nets):
        return "current limit"
    if any(net.startswith("xamp_xrecovery_") for net in nets):
        return "recovery"
    if gate in ("FB", "xamp_refslow") and any(net.startswith("xamp_fold") for net in channel):
        return "input pair"
    if nets & {"xamp_atail", "xamp_arefd", "xamp_fbside", "dropout"}:
        return "detector"
    if "xamp_refslow" in nets:
        return "soft start"
    if nets >= {"xamp_tail1", "xamp_tail2"}:
        return "degeneration"
    if gate == "IBN" and channel & {"xamp_tail1", "xamp_tail2"}:
        return "tails"
    if gate == "xamp_nbias" and any(net.startswith("xamp_fold") for net in channel):
        return "sinks"
    if gate == "xamp_ncasc" and any(net.startswith("xamp_fold") for net in channel):
        return "cascodes"
    if "xamp_shape" in nets:
        return "shaping"
    if gate == "xamp_mirror":
        return "mirror"
    if any(net.startswith("xbuffer_") for net in nets) or nets & {"GATE", "hold"}:
        return "buffer"
    if nets & {"IBN", "xamp_nbias", "xamp_ncasc"}:
        return "core bias"
    return "other"


class BenchError(Exception):
    pass


# SIMULATION
class Simulator:
    def __init__(self, header, netlist, folder, values):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.values = values

    def deck(self, name, circuit, control, header=None, options="reltol=1e-6"):
        params = " ".join(f"{key}={num(value)}" for key, value in self.values.items())
        body = (DECKS / circuit).read_text() if circuit.endswith(".cir") else circuit
        lines = [
            f"* model block {name}",
            f".include {header or self.header}",
            f".include {self.netlist}",
            f".param {params}",
            body,
            ".control",
            "set num_threads=1",
            f"option method=gear rshunt=1e12 pivrel=1e-6 itl2=400 {options}",
            control.strip(),
            ".endc",
            ".end",
        ]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def ngspice(self, name, path):
        """Runs one deck in the run folder and keeps its output as NAME.log."""
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=NGSPICE_MINUTES * 60, env=ngspice_environment())
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        return result

    def run(self, name, circuit, control, expect=(), **keywords):
        path = self.deck(name, circuit, control, **keywords)
        log = self.folder / f"{name}.log"
        result = self.ngspice(name, path)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if line.lower().startswith("error") or "simulation interrupted" in line.lower()]
        if errors:
            raise BenchError(f"{name}: {errors[0].strip()} (see {log})")
        figures = parse_figures(result.stdout)
        require(figures, expect, name)
        return figures


def require(figures, names, run):
    missing = [key for key in names if key not in figures]
    if missing:
        raise BenchError(f"{run}: ngspice printed no {', '.join(missing)}")


def ngspice_environment():
    """The regulator decks include their shared files through $ROOT."""
    return dict(os.environ, ROOT=str(ROOT))


def num(value):
    return f"{float(value):.12g}"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable figure line: {line.strip()}") from None
    return figures


def read_table(path, columns):
    data = tables.numeric_rows(path, tables.text_lines(path, BenchError), columns, BenchError)
    if data.shape[0] < 3:
        raise BenchError(f"{Path(path).name} has {data.shape[0]} rows, expected at least 3")
    return data


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch libraries and one seed."""
    lines = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0].lower() == ".lib" and re.search(r"corner(MOS|RES|CAP|HBT)", parts[1]):
            line = f"{parts[0]} {parts[1]} {parts[2]}_mismatch"
        elif line.lower().startswith(".option seed"):
            line = f".option seed={seed}"
        lines.append(line)
    if not any(line.endswith("_mismatch") for line in lines):
        raise BenchError("the corner header names no MOS or resistor library")
    return "\n".join(lines) + "\n"


# BLOCKS
def pass_device(sim, vin, divider_current):
    """Gate voltage, gm and gds at each load, and the gate's supply gain."""
    low, high = vin - 1.6, vin - 0.05
    sweeps = {}
    for name, supply, vout in (("nominal", vin, 1.8), ("low", vin, 1.79), ("high", vin, 1.81),
                               ("supply", vin + SUPPLY_STEP, 1.8)):
        shift = supply - vin
        control = f"""
alter vsupply dc = {num(supply)}
alter vout dc = {num(vout)}
dc vgate {num(low + shift)} {num(high + shift)} 1m
wrdata pass_{name}.txt i(vout)
"""
        sim.run(f"pass_{name}", "pass.cir", control)
        data = read_table(sim.folder / f"pass_{name}.txt", 2)
        sweeps[name] = (data[:, 0] - shift, data[:, 1])

    # Near the cut-off the drain current is leakage of either sign, so the
    # tables keep only the conducting part of each sweep.
    for name, (gate, current) in sweeps.items():
        conducting = current > 1e-7
        if conducting.sum() < 100:
            raise BenchError(f"pass sweep {name} has too few conducting points")
        sweeps[name] = (gate[conducting], current[conducting])
    gate, current = sweeps["nominal"]
    if np.any(np.diff(current) >= 0):
        raise BenchError("pass current does not fall with the gate voltage")
    targets = LOADS + divider_current
    if targets[-1] > current[0] or targets[0] < current[-1]:
        raise BenchError("pass sweep does not span the load range")
    gates = np.interp(np.log(targets), np.log(current[::-1]), gate[::-1])
    gm = np.interp(gates, gate, -np.gradient(current, gate))
    low_current = np.interp(gates, *sweeps["low"])
    high_current = np.interp(gates, *sweeps["high"])
    gds = (low_current - high_current) / 0.02
    supply_gate, supply_current = sweeps["supply"]
    light = LIGHT_LOAD + divider_current
    gate_light = np.interp(np.log(light), np.log(current[::-1]), gate[::-1])
    gate_light_supply = np.interp(np.log(light), np.log(supply_current[::-1]), supply_gate[::-1]) + SUPPLY_STEP
    return gates, gm, gds, (gate_light_supply - gate_light) / SUPPLY_STEP, gate_light


def divider(sim):
    control = """
op
let ratio = v(fb) / v(sense)
let resistance = -v(sense) / i(vsense)
echo "ratio = $&ratio"
echo "resistance = $&resistance"
noise v(fb) vsense dec 20 10 100k
setplot noise1
wrdata divider_noise.txt onoise_spectrum
"""
    figures = sim.run("divider", "divider.cir", control, expect=("ratio", "resistance"))
    noise = read_table(sim.folder / "divider_noise.txt", 2)
    return figures["ratio"], figures["resistance"], noise[:, 0], noise[:, 1] ** 2


def closed_core(vref, target=0.0, held=False):
    """The core deck with its loop closed at DC: FB follows GATE's distance from
    the voltage of the source vtarget with a gain of one, so GATE settles as far
    from that voltage as FB is from the reference, a few millivolts, and FB is
    where the core's open transfer brings GATE there, to within 1/2,000 of that
    distance (the core's gain from FB to GATE is about 2,000).

    held: the feedback reaches FB through 1 kOhm onto 1 MF, a pole at 0.2 nHz,
    and vfb (AC 1) in series, so the loop is closed at the operating point and
    open for the AC and noise runs from 10 mHz up.
    """
    circuit = (DECKS / "core.cir").read_text()
    line = "vfb fb 0 dc {fb} ac 1"
    if line not in circuit:
        raise BenchError("the core deck has no FB source to close the loop on")
    feedback = f"vtarget target 0 dc {num(target)}\n"
    if held:
        feedback += (f"bfb fbclosed 0 v = {num(vref)} + (v(target) - v(gate))\n"
                     "rhold fbclosed fbheld 1k noisy=0\nchold fbheld 0 1e6\nvfb fb fbheld dc 0 ac 1")
    else:
        feedback += f"bfb fb 0 v = {num(vref)} + (v(target) - v(gate))"
    return circuit.replace(line, feedback) + f".nodeset v(gate)={num(target)}\n"


def located(feedback, gate, target, vref):
    """FB of one closed-loop point, refused where GATE missed its target or FB lies over 10 mV from the reference."""
    if abs(gate - target) > GATE_TOLERANCE or abs(feedback - vref) > 0.01:
        raise BenchError(f"GATE settled at {gate:.4f} V against its target {target:.4f} V with FB at "
                         f"{feedback:.5f} V: the core does not reach the pass gate voltages within 10 mV "
                         "of the reference")
    return feedback


def first_on_target(gate, target, most=MAX_LEADING):
    """The first step of a closed-loop sweep whose GATE is on its target.

    The sweep's first operating point can fail its stepping and end ngspice's
    short transient fallback with the soft-started reference unsettled and GATE
    at VIN; the steps after it start from that point, and at tt and 2.5 V input
    the first 10 of 3,000 missed their target. Such leading steps are dropped,
    at most MOST of them, and a miss after the first hit is refused.
    """
    off = np.abs(gate - target) > GATE_TOLERANCE
    if np.all(off):
        raise BenchError("no step of the closed-loop sweep has GATE on its target")
    first = int(np.argmax(~off))
    if first > most:
        raise BenchError(f"the first {first} steps of the closed-loop sweep miss their target")
    if np.any(off[first:]):
        raise BenchError("GATE leaves its target within the closed-loop sweep")
    return first


def fit_window(k, steps, half=5, most=MAX_WINDOW_SHIFT):
    """The 2 half + 1 sweep steps nearest step k over which FB rises throughout.

    steps[i] is true where FB fell from step i to step i + 1. At ff_hot and
    ss_cold a few operating points of the closed-loop sweep needed gmin
    stepping, and FB fell back there by up to 125 uV while GATE went on rising,
    so the gains are fitted beside such a step, never across it, and at most
    MOST steps away from step k.
    """
    length = len(steps) + 1
    for shift in range(most + 1):
        for start in (k - half - shift, k - half + shift):
            if 0 <= start and start + 2 * half < length and not np.any(steps[start:start + 2 * half]):
                return slice(start, start + 2 * half + 1)
    raise BenchError(f"no stretch of the sweep within {most} steps of a load point over which FB rises throughout")


def gains_of_sweep(feedback, va, gate, gates, gate_light, steps):
    """Amplifier and follower gains at each load's gate voltage, the FB of each, and FB at 1 mA."""
    points = np.interp(gates, gate, feedback)
    amp_gain, follower_gain = [], []
    for target_gate in gates:
        window = fit_window(int(np.searchsorted(gate, target_gate)), steps)
        amp_gain.append(np.polyfit(feedback[window], va[window], 1)[0])
        follower_gain.append(np.polyfit(va[window], gate[window], 1)[0])
    fb_light = float(np.interp(gate_light, gate, feedback))
    return np.array(amp_gain), np.array(follower_gain), points, fb_light


def locate(sim, vref, gate_targets):
    """FB values that bring GATE to each target, by a coarse sweep."""
    control = f"""
dc vfb {num(vref - 0.01)} {num(vref + 0.01)} 20u
wrdata core_coarse.txt v(gate)
"""
    sim.run("core_coarse", "core.cir", control, options="reltol=1e-5")
    data = read_table(sim.folder / "core_coarse.txt", 2)
    feedback, gate = data[:, 0], data[:, 1]
    if not (gate.min() < min(gate_targets) and gate.max() > max(gate_targets)):
        raise BenchError("GATE does not reach the pass gate voltages within 10 mV of the reference")
    return [crossing(feedback, gate, target) for target in gate_targets]


def crossing(x, y, target):
    """First x where y rises through target, linear between points."""
    above = np.nonzero((y[:-1] < target) & (y[1:] >= target))[0]
    if len(above) == 0:
        raise BenchError(f"no rising crossing of {target:.4f}")
    k = above[0]
    return x[k] + (target - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def core_gains(sim, vref, gates, gate_light):
    """Amplifier and follower gains at each load point, from a fine sweep across the load range.

    The sweep runs with the loop closed around the core (closed_core), GATE's
    target from 20 mV beyond the heaviest load's gate voltage to 20 mV beyond
    the lightest's, reading FB, VA and GATE. At tt its gains agree with an open
    FB sweep's within 0.1%, in 21 s against 60 s, and at ff_hot and ss_hot the
    open sweep needed gmin stepping at many steps and ran past its 10 minutes.
    Where the closed loop finds no operating point (tt, 2.5 V input), the
    open sweep runs instead. Each is refused on its own checks.
    """
    try:
        return core_gains_closed(sim, vref, gates, gate_light)
    except BenchError as closed:
        try:
            return core_gains_open(sim, vref, gates, gate_light)
        except BenchError as opened:
            raise BenchError(f"closed-loop sweep: {closed}; open sweep: {opened}") from None


def core_gains_closed(sim, vref, gates, gate_light):
    low, high = gates[-1] - 0.02, max(gates[0], gate_light) + 0.02
    control = f"""
dc vtarget {num(low)} {num(high)} {num((high - low) / 3000)}
set numdgt=15
wrdata core_dc_closed.txt v(fb) v(xcore.va) v(gate)
"""
    sim.run("core_dc_closed", closed_core(vref, low), control)
    data = read_table(sim.folder / "core_dc_closed.txt", 6)
    target, feedback, va, gate = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    first = first_on_target(gate, target)
    target, feedback, va, gate = target[first:], feedback[first:], va[first:], gate[first:]
    for end in (0, -1):
        located(feedback[end], gate[end], target[end], vref)
    if gate[0] > min(gates) or gate[-1] < max(gates):
        raise BenchError("the closed-loop sweep does not span the load range")
    if np.any(np.diff(gate) <= 0):
        raise BenchError("GATE does not rise steadily with its target over the load range")
    steps = np.diff(feedback) < -FB_RESOLUTION
    if np.count_nonzero(steps) > MAX_FB_STEPS or np.any(np.diff(feedback)[steps] < -MAX_FB_STEP):
        raise BenchError("FB does not rise steadily with GATE over the load range")
    return gains_of_sweep(feedback, va, gate, gates, gate_light, steps)


def core_gains_open(sim, vref, gates, gate_light):
    """The same gains from an open fine FB sweep, placed by an open coarse sweep."""
    heavy, light = locate(sim, vref, [gates[-1] - 0.02, max(gates[0], gate_light) + 0.02])
    step = (light - heavy) / 3000
    control = f"""
dc vfb {num(heavy)} {num(light)} {num(step)}
wrdata core_dc.txt v(xcore.va) v(gate)
"""
    sim.run("core_dc", "core.cir", control)
    data = read_table(sim.folder / "core_dc.txt", 4)
    feedback, va, gate = data[:, 0], data[:, 1], data[:, 3]
    if np.any(np.diff(gate) <= 0):
        raise BenchError("GATE does not rise steadily with FB over the load range")
    points = np.interp(gates, gate, feedback)
    amp_gain, follower_gain = [], []
    for point in points:
        k = int(np.clip(np.searchsorted(feedback, point), 5, len(feedback) - 6))
        window = slice(k - 5, k + 6)
        amp_gain.append(np.polyfit(feedback[window], va[window], 1)[0])
        follower_gain.append(np.polyfit(va[window], gate[window], 1)[0])
    fb_light = float(np.interp(gate_light, gate, feedback))
    return np.array(amp_gain), np.array(follower_gain), points, fb_light


def core_supply(sim, vin, fb_light, gate_light):
    """GATE's supply gain at fixed FB, and the current that the core draws from VREF, at the 1 mA point.

    The operating point has the loop closed at DC and held open above it
    (closed_core, held), and the gain is GATE's response at 10 mHz to the
    supply. An operating point at a fixed FB in the open core lands 0.1 V of
    GATE away at ss_hot, since 50 uV of FB is that much of GATE; it runs only
    where the closed loop finds no operating point, and is refused where GATE
    misses its target.
    """
    control = f"""
op
echo "gate_low = $&v(gate)"
{REFERENCE_READOUT.strip()}
alter vfb acmag=0
alter vsupply acmag=1
ac lin 1 10m 10m
let supply_gain = real(v(gate))
echo "supply_gain = $&supply_gain"
"""
    try:
        figures = sim.run("core_supply", closed_core(sim.values["vref"], gate_light, held=True), control,
                          expect=("gate_low", "supply_gain", "reference_current", "reference_resistance"))
        located(fb_light, figures["gate_low"], gate_light, sim.values["vref"])
        return figures["supply_gain"], figures["reference_current"], figures["reference_resistance"]
    except BenchError as closed:
        try:
            gain, current, resistance, gate = core_supply_open(sim, vin, fb_light)
            located(fb_light, gate, gate_light, sim.values["vref"])
            return gain, current, resistance
        except BenchError as opened:
            raise BenchError(f"closed-loop supply point: {closed}; open: {opened}") from None


def core_supply_open(sim, vin, fb_light):
    """The same at a fixed FB in the open core, with GATE there."""
    control = f"""
alter vfb dc = {num(fb_light)}
op
echo "gate_low = $&v(gate)"
{REFERENCE_READOUT.strip()}
alter vsupply dc = {num(vin + SUPPLY_STEP)}
op
echo "gate_high = $&v(gate)"
"""
    figures = sim.run("core_supply", "core.cir", control,
                      expect=("gate_low", "gate_high", "reference_current", "reference_resistance"))
    gain = (figures["gate_high"] - figures["gate_low"]) / SUPPLY_STEP
    return gain, figures["reference_current"], figures["reference_resistance"], figures["gate_low"]


def pin_offset(fb, vref, reference_current, reference_resistance):
    """FB less the voltage at the VREF pin, which sits I R below the reference source.

    The offset is then the amplifier's own, and the drop is a budget term of its own.
    """
    return fb - (vref - reference_current * reference_resistance)


def core_response(sim, fb_heavy, gate_heavy, netlist):
    """Frequency response and FB-referred noise of the core at full load.

    The operating point has the loop closed at DC and held open above it
    (closed_core, held); the open core at a fixed FB runs only where that
    finds no operating point.
    """
    control = f"""
op
let gate_op = v(gate)
echo "gate_op = $&gate_op"
ac dec 20 10m 100meg
wrdata core_ac.txt v(xcore.va) v(gate)
noise v(gate) vfb dec 20 10 100k 1
setplot noise1
set filetype=binary
write core_noise.raw
"""
    try:
        figures = sim.run("core_ac", closed_core(sim.values["vref"], gate_heavy, held=True), control,
                          expect=("gate_op",))
        if abs(figures["gate_op"] - gate_heavy) > 0.05:
            raise BenchError(f"core AC point has GATE at {figures['gate_op']:.3f} V, not {gate_heavy:.3f} V")
    except BenchError:
        figures = sim.run("core_ac", "core.cir", f"alter vfb dc = {num(fb_heavy)}\n" + control,
                          expect=("gate_op",))
    if abs(figures["gate_op"] - gate_heavy) > 0.05:
        raise BenchError(f"core AC point has GATE at {figures['gate_op']:.3f} V, not {gate_heavy:.3f} V")
    data = read_table(sim.folder / "core_ac.txt", 6)
    frequency = data[:, 0]
    va = data[:, 1] + 1j * data[:, 2]
    gate = data[:, 4] + 1j * data[:, 5]
    response = shaping_response(frequency, va, gate)

    noise = rawfile.read(sim.folder / "core_noise.raw")
    noise_frequency = noise["frequency"]
    forward = np.interp(noise_frequency, frequency, np.abs(gate))
    groups = {}
    for device, density in device_densities(noise).items():
        group = device_group(device, netlist)
        groups[group] = groups.get(group, 0) + density ** 2 / forward ** 2
    return response, noise_frequency, groups


def shaping_response(frequency, va, gate):
    """A0, mid-band gain, shaping zero, VA pole and gate pole from the core's AC."""
    amplifier = np.abs(va)
    follower = np.abs(gate / va)
    a0 = amplifier[0]
    mid = float(np.interp(np.log(20e3), np.log(frequency), amplifier))
    zero = falling_crossing(frequency, amplifier, np.sqrt(2) * mid)
    va_pole = falling_crossing(frequency[frequency > 20e3], amplifier[frequency > 20e3], mid / np.sqrt(2))
    follower_dc = float(np.interp(np.log(1e3), np.log(frequency), follower))
    upper = frequency > 1e3
    gate_pole = falling_crossing(frequency[upper], follower[upper], follower_dc / np.sqrt(2))
    if not a0 > 10 * mid:
        raise BenchError(f"amplifier DC gain {a0:.1f} is not above its mid-band gain {mid:.1f}")
    return {"amp_dc": a0, "amp_mid": mid, "shaping_zero_hz": zero, "va_pole_hz": va_pole,
            "gate_pole_hz": gate_pole}


def falling_crossing(frequency, magnitude, level):
    below = np.nonzero((magnitude[:-1] > level) & (magnitude[1:] <= level))[0]
    if len(below) == 0:
        raise BenchError(f"response never falls through {level:.3g}")
    k = below[0]
    x = np.log([frequency[k], frequency[k + 1]])
    y = np.log([magnitude[k], magnitude[k + 1]])
    return float(np.exp(x[0] + (np.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def device_densities(noise):
    """Each device's total output density: the onoise vectors that are no other's generator."""
    names = [name for name in noise if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not names:
        raise BenchError("the noise run holds no device contributions")
    totals = {}
    for name in names:
        if not any(name.startswith(other + "_") for other in names if other != name):
            totals[name[len("onoise_"):]] = noise[name]
    return totals


def core_pins(netlist):
    """Instance name to pin nets, for the extracted core."""
    pins = {}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "XxRrCc":
            nets = [word for word in words[1:] if "=" not in word]
            pins[words[0].lower()] = nets[:-1] if words[0][0] in "Xx" else nets[:2]
    if not pins:
        raise BenchError("no subcircuit core in the netlist")
    return pins


def device_group(device, pins):
    """Group of a noise device name such as n.xcore.x12.nsg13_hv_pmos."""
    path = device.split(".")
    if len(path) < 3:
        return "other"
    if path[1] == "xbias":
        return "bias reference"
    if path[1] == "xpass":
        return "pass device"
    if path[1] != "xcore":
        return "other"
    nets = pins.get(path[2])
    if nets is None:
        raise BenchError(f"noise device {device} is not in the core netlist")
    return core_group(nets)


def mismatch_sample(sim, seed, gate_light):
    """Offset at FB and divider ratio of one seed of the kit's mismatch libraries, in a folder of its own."""
    folder = sim.folder / f"mismatch_{seed}"
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(mismatch_header(sim.header.read_text(), seed))
    sample = Simulator(sim.header, sim.netlist, folder, sim.values)
    vref = sim.values["vref"]
    # The loop is closed around the core at DC (closed_core) with GATE's target
    # at its 1 mA value, so GATE settles as far from that value as the offset
    # is (millivolts), and FB there is the sample's offset. An open FB sweep, as
    # before, ran past its 10 minutes at tt: in its 30 mV window below the
    # reference it met the current limit's branch and a solution with GATE at
    # VIN, and fell back to transient operating points at many of its steps.
    # Without the hint on GATE, two of the first 15 samples at tt failed their
    # source stepping, and the transient fallback settled on a second solution,
    # GATE at VIN and FB at 0.64 V.
    circuit = closed_core(vref, gate_light) + (DECKS / "divider.cir").read_text().replace(
        "fb 0 divider", "fbdivider 0 divider")
    control = """
op
let ratio = v(fbdivider) / v(sense)
echo "ratio = $&ratio"
echo "fb_light = $&v(fb)"
echo "gate_reached = $&v(gate)"
"""
    figures = sample.run(f"mismatch_{seed}", circuit, control, expect=("ratio", "fb_light", "gate_reached"),
                         header=header, options="reltol=1e-4")
    if abs(figures["gate_reached"] - gate_light) > GATE_TOLERANCE:
        # ngspice's own transient fallback is short, and a sample whose
        # stepping failed could end it with the soft-started reference near
        # 0 V and GATE at VIN (one sample in 30 at tt). The sample runs once
        # more straight into a transient of 4 ms, as long as the regulator
        # benches' fallback and over 20 soft-start time constants, and is
        # refused if it still misses its target.
        figures = sample.run(f"mismatch_{seed}_settled", circuit, "optran 0 0 0 2u 4m 0\n" + control,
                             expect=("ratio", "fb_light", "gate_reached"), header=header, options="reltol=1e-4")
    return sample_offset(f"mismatch_{seed}", figures, gate_light, vref), figures["ratio"]


def sample_offset(name, figures, gate_light, vref):
    """FB's offset from the reference in a closed-loop offset run, refused where GATE settled off its target."""
    if abs(figures["gate_reached"] - gate_light) > GATE_TOLERANCE:
        raise BenchError(f"{name}: GATE settled at {figures['gate_reached']:.4f} V, "
                         f"not at its 1 mA value {gate_light:.4f} V, so FB there is no offset")
    return figures["fb_light"] - vref


def mismatch_spread(samples):
    """Sigma of the offset, and sigma over mean of the divider ratio, from (offset, ratio) pairs."""
    if len(samples) < 2:
        raise BenchError(f"{len(samples)} mismatch samples, at least 2 are needed for a sigma")
    offsets, ratios = np.array(samples, dtype=float).T
    return float(np.std(offsets, ddof=1)), float(np.std(ratios, ddof=1) / np.mean(ratios))


def regulator_deck(sim, name, bench, header):
    """One of the regulator's own benches, run on the same netlist under the given header."""
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    path = sim.folder / f"{name}.sp"
    path.write_text(f"{title}\n.include {header}\n.include {sim.netlist}\n{body}")
    return sim.ngspice(name, path)


def transistor_load_regulation(sim):
    """The regulator's own load-regulation deck on the same netlist."""
    result = regulator_deck(sim, "regulator_dc", "dc.sp", sim.header)
    figures = parse_figures(result.stdout)
    if result.returncode != 0 or "load_reg_mv" not in figures:
        raise BenchError(f"regulator_dc: no load regulation printed (see {sim.folder / 'regulator_dc.log'})")
    return figures["load_reg_mv"] * 1e-3


# FREQUENCY RESPONSE
def stability_blocks(sim, divider_resistance):
    """Pass device and core at the stability run's input, as fields of the model's parameters.

    Where the corner's input is that input already, nothing is run again.
    """
    vin = STABILITY_POINT["vdd"]
    if abs(vin - sim.values["vin"]) <= 1e-9:
        return {}
    folder = sim.folder / f"vin_{vin:g}"
    folder.mkdir(exist_ok=True)
    other = Simulator(sim.header, sim.netlist, folder, dict(sim.values, vin=vin))
    gates, gm, gds, pass_supply, gate_light = pass_device(other, vin, 1.8 / divider_resistance)
    amp_gain, follower_gain, points, _ = core_gains(other, sim.values["vref"], gates, gate_light)
    response, _, _ = core_response(other, points[-1], gates[-1], core_pins(sim.netlist))
    return dict(vin=vin, gate=gates, amp_gain=amp_gain, follower_gain=follower_gain, pass_gm=gm, pass_gds=gds,
                pass_supply_gain=pass_supply, amp_mid=response["amp_mid"],
                shaping_zero_hz=response["shaping_zero_hz"], va_pole_hz=response["va_pole_hz"],
                gate_pole_hz=response["gate_pole_hz"])


def stability_parameters(parameters, blocks):
    """The model at the stability run's input and with its output network. Only its loop gain is read."""
    # The deck's ESR and bypass floors, since it cannot hold a zero resistor or capacitor
    return dataclasses.replace(parameters, **blocks, esr=max(STABILITY_POINT["esr"], 1e-6),
                               cbyp=max(STABILITY_POINT["cbyp"], 1e-18), bypass_esr=5e-3)


def stability_header(text):
    """The corner's header with the stability point in place of the corner's input."""
    lines = [line for line in text.splitlines() if not re.match(r"\s*\.param\s+vdd\s*=", line, flags=re.I)]
    lines.append(".param " + " ".join(f"{key}={num(value)}" for key, value in STABILITY_POINT.items()))
    return "\n".join(lines) + "\n"


def transistor_stability(sim):
    """The regulator's stability deck and its post step at the stability point, on the same netlist."""
    header_path = sim.folder / "header_stability.spice"
    header_path.write_text(stability_header(sim.header.read_text()))

    log = sim.folder / "regulator_stability.log"
    result = regulator_deck(sim, "regulator_stability", "stability.sp", header_path)
    if result.returncode != 0:
        raise BenchError(f"regulator_stability: ngspice exited with {result.returncode}, see {log}")
    try:
        (pm, dc_gain, ugf, _, _), _ = stability.measure(sim.folder)
    except loopgain.LoopGainError as error:
        raise BenchError(f"regulator_stability: {error} (see {log})") from None
    return {"pm_deg": pm, "loop_gain_db": dc_gain, "ugf_hz": ugf}


def response_report(parameters, transistor):
    """Crossover and margin of the model against the transistors'.

    The errors are printed as magnitudes, so that a row with a max holds both signs.
    """
    pm, _, ugf = loopgain.margins(STABILITY_FREQUENCY, model.loop_gain(parameters, STABILITY_FREQUENCY))
    figures = {
        "crossover_model_hz": ugf,
        "crossover_transistor_hz": transistor["ugf_hz"],
        "crossover_error_pct": abs(ugf / transistor["ugf_hz"] - 1) * 100,
        "pm_model_deg": pm,
        "pm_transistor_deg": transistor["pm_deg"],
        "pm_error_deg": abs(pm - transistor["pm_deg"]),
        "loop_gain_stability_model_db": 20 * np.log10(model.loop_gain_dc(parameters, STABILITY_POINT["iload"])),
        "loop_gain_stability_transistor_db": transistor["loop_gain_db"],
    }
    return figures


# MODEL BENCH
def simulator(environment):
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        vin = float(environment["SIGNOFF_VDD"])
        vref = float(environment["SIGNOFF_VREF"])
        corner = environment["SIGNOFF_CORNER"]
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from None
    return Simulator(header, netlist, folder, {"vin": vin, "vref": vref, "vout": 1.8, "fb": vref}), corner


# PARALLEL RUNS
def guarded(function, *args):
    """Runs one step with the bench's floating-point traps, which a new thread does not inherit."""
    with np.errstate(divide="raise", invalid="raise", over="raise"):
        return function(*args)


def collect(pending):
    """The results of submitted steps, in order. The first failure cancels the steps not yet started."""
    futures.wait(pending, return_when=futures.FIRST_EXCEPTION)
    failed = [future for future in pending
              if future.done() and not future.cancelled() and future.exception() is not None]
    if failed:
        for future in pending:
            future.cancel()
        raise failed[0].exception()
    return [future.result() for future in pending]


def core_steps(sim, gates, gate_light):
    """The core's runs, each placed by the one before it."""
    amp_gain, follower_gain, points, fb_light = core_gains(sim, sim.values["vref"], gates, gate_light)
    supply_gain, reference_current, reference_resistance = core_supply(sim, sim.values["vin"], fb_light, gate_light)
    response, noise_frequency, groups = core_response(sim, points[-1], gates[-1], core_pins(sim.netlist))
    return dict(amp_gain=amp_gain, follower_gain=follower_gain, points=points, fb_light=fb_light,
                supply_gain=supply_gain, reference_current=reference_current,
                reference_resistance=reference_resistance, response=response, noise_frequency=noise_frequency,
                groups=groups)


def build(sim, corner, pool):
    """The model's parameters at one corner and at the stability input, and the transistors' own figures."""
    vin, vref = sim.values["vin"], sim.values["vref"]
    beta, resistance, divider_frequency, divider_density = divider(sim)
    gates, gm, gds, pass_supply, gate_light = pass_device(sim, vin, 1.8 / resistance)

    # The pool starts steps in the order given, so the two long chains go first.
    steps = [pool.submit(guarded, core_steps, sim, gates, gate_light),
             pool.submit(guarded, stability_blocks, sim, resistance),
             pool.submit(guarded, transistor_load_regulation, sim),
             pool.submit(guarded, transistor_stability, sim)]
    steps += [pool.submit(guarded, mismatch_sample, sim, seed, gate_light) for seed in range(1, SAMPLES + 1)]
    core, blocks, transistor, stability, *samples = collect(steps)

    if not np.allclose(core["noise_frequency"], divider_frequency, rtol=1e-6):
        raise BenchError("core and divider noise runs have different frequencies")
    groups = dict(core["groups"], divider=divider_density)
    sigma, divider_sigma = mismatch_spread(samples)
    response = core["response"]

    parameters = model.Parameters(
        corner=corner, vin=vin, beta=beta, divider_resistance=resistance, divider_sigma=divider_sigma,
        load=LOADS, gate=gates, amp_gain=core["amp_gain"], follower_gain=core["follower_gain"],
        pass_gm=gm, pass_gds=gds, amp_mid=response["amp_mid"], shaping_zero_hz=response["shaping_zero_hz"],
        va_pole_hz=response["va_pole_hz"], gate_pole_hz=response["gate_pole_hz"],
        offset_systematic=pin_offset(core["fb_light"], vref, core["reference_current"],
                                     core["reference_resistance"]),
        offset_sigma=sigma,
        core_supply_gain=core["supply_gain"], pass_supply_gain=pass_supply,
        reference_current=core["reference_current"], reference_resistance=core["reference_resistance"],
        noise_frequency=core["noise_frequency"], noise_groups=groups)
    (sim.folder / "parameters.json").write_text(parameters.to_json())
    return parameters, response, transistor, stability_parameters(parameters, blocks), stability


def report(parameters, response, transistor):
    figures = {}
    modelled = model.load_regulation(parameters)
    figures["load_reg_model_mv"] = modelled * 1e3
    figures["load_reg_transistor_mv"] = transistor * 1e3
    figures["load_reg_error_mv"] = abs(modelled - transistor) * 1e3
    if transistor == 0:
        raise BenchError("the transistors' load regulation is 0 mV, so the model has no share to be held to")
    figures["load_reg_error_pct"] = abs(modelled / transistor - 1) * 100
    figures["line_reg_model_mv"] = model.line_regulation(parameters) * 1e3 * (
        model.INPUT_RANGE[1] - model.INPUT_RANGE[0])
    figures["loop_gain_model_db"] = 20 * np.log10(model.loop_gain_dc(parameters, model.LOAD_RANGE[1]))
    figures["amp_dc_db"] = 20 * np.log10(parameters.amp_gain[-1])
    figures["amp_ac_dc_db"] = 20 * np.log10(response["amp_dc"])
    figures["amp_mid"] = parameters.amp_mid
    figures["shaping_zero_hz"] = parameters.shaping_zero_hz
    figures["follower_gain"] = parameters.follower_gain[-1]
    figures["offset_systematic_mv"] = parameters.offset_systematic * 1e3
    figures["offset_sigma_mv"] = parameters.offset_sigma * 1e3
    figures["divider_sigma_pct"] = parameters.divider_sigma * 100
    figures["reference_current_na"] = parameters.reference_current * 1e9
    terms, worst, rss = model.error_budget(parameters)
    for name, value in terms.items():
        figures[f"budget_{name}_mv"] = value * 1e3
    figures["error_worst_mv"] = worst * 1e3
    figures["error_rss_mv"] = rss * 1e3
    figures["noise_model_uvrms"] = model.total_noise(parameters) * 1e6
    for name, value in model.noise_contributors(parameters):
        figures["noise_" + name.replace(" ", "_") + "_uv"] = value * 1e6
    return figures


def write_noise(parameters, path):
    groups = model.output_noise(parameters)
    names = [name for name, _ in model.noise_contributors(parameters)]
    total = sum(groups.values())
    columns = [parameters.noise_frequency, np.sqrt(total)] + [np.sqrt(groups[name]) for name in names]
    header = " ".join(["frequency_hz", "total"] + [name.replace(" ", "_") for name in names])
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def main():
    np.seterr(divide="raise", invalid="raise", over="raise")
    try:
        sim, corner = simulator(os.environ)
        with futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
            parameters, response, transistor, at_stability, stability = build(sim, corner, pool)
        figures = report(parameters, response, transistor)
        figures.update(response_report(at_stability, stability))
        write_noise(parameters, sim.folder / "model_noise.txt")
    except (BenchError, ValueError, FloatingPointError) as error:
        sys.exit(f"model bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
