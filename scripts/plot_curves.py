"""Bode plot of the loop gain and load-regulation curves for the datasheet.

Runs the stability and dc benches through `signoff sim` and writes PNG files
into doc/. Every figure names the corner and operating point it was run at.
"""
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from shaper import loopgain

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ldo.toml"
LOOP_POINTS = [
    ("tt", {"vdd": 2.5, "iload": 0.05, "esr": 1, "cbyp": 2.2e-7}),
    ("ss_cold", {"vdd": 3.6, "iload": 0.05, "esr": 0, "cbyp": 0}),
    ("tt", {"vdd": 2.5, "iload": 0, "esr": 0, "cbyp": 2.2e-6}),
]
CORNERS = ["tt", "ss_cold", "ff_hot"]


def simulate(bench, corner, values):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    for name, value in values.items():
        command += ["--at", f"{name}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"plot_curves: {' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    runs = sorted((ROOT / "build" / "signoff" / f"ldo.sim.{bench}" / "spec" / bench).glob(f"{corner}*"))
    if len(runs) != 1:
        sys.exit(f"plot_curves: expected one run folder for {bench} at {corner}, found {len(runs)}")
    return runs[0]


def label(corner, values):
    return corner + ", " + ", ".join(f"{name}={value:g}" for name, value in values.items())


# LOOP GAIN
figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
for corner, values in LOOP_POINTS:
    folder = simulate("stability", corner, values)
    frequency, gain = loopgain.loop_gain(loopgain.read_run(folder / loopgain.VOLTAGE_FILE),
                                         loopgain.read_run(folder / loopgain.CURRENT_FILE))
    margin, _, crossing = loopgain.margins(frequency, gain)
    text = f"{label(corner, values)}: PM {margin:.1f} deg at {crossing / 1e3:.3g} kHz"
    magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=text)
    phase.semilogx(frequency, loopgain.unwrapped_phase(gain))
magnitude.axhline(0, color="grey", linewidth=0.5)
magnitude.set_ylabel("loop gain (dB)")
magnitude.set_ylim(-60, 120)
magnitude.legend(fontsize=7)
phase.axhline(-180, color="grey", linewidth=0.5)
phase.set_ylabel("phase (deg)")
phase.set_xlabel("frequency (Hz)")
phase.set_ylim(-360, 90)
figure.suptitle("Loop gain by Tian's method, extracted core")
figure.tight_layout()
figure.savefig(ROOT / "doc" / "loop_gain.png", dpi=90)

# LOAD REGULATION
figure, axis = plt.subplots(figsize=(7, 4))
for corner in CORNERS:
    folder = simulate("dc", corner, {"vdd": 2.5})
    data = np.loadtxt(folder / "load_regulation.txt")
    axis.plot(data[:, 0] * 1e3, (data[:, 1] - data[0, 1]) * 1e3, label=f"{corner}, VIN 2.5 V")
axis.set_xlabel("load current (mA)")
axis.set_ylabel("output change from 0.1 mA (mV)")
axis.set_title("Load regulation, extracted core")
axis.legend()
figure.tight_layout()
figure.savefig(ROOT / "doc" / "load_regulation.png", dpi=90)

# OUTPUT AT LOW INPUT
figure, axis = plt.subplots(figsize=(7, 4))
for corner in CORNERS:
    folder = simulate("low_input", corner, {})
    data = np.loadtxt(folder / "low_input.txt")
    line, = axis.plot(data[:, 1], data[:, 3], label=f"{corner}, output")
    axis.plot(data[:, 1], data[:, 5], linestyle="--", color=line.get_color(), label=f"{corner}, GATE")
axis.plot([1.6, 2.2], [1.6, 2.2], color="grey", linewidth=0.5, label="output = input")
axis.set_xlim(1.6, 2.6)
axis.set_xlabel("input (V)")
axis.set_ylabel("voltage (V)")
axis.set_title("Output and GATE with the input swept down at 0.1 mA, extracted core")
axis.legend(fontsize=7)
figure.tight_layout()
figure.savefig(ROOT / "doc" / "low_input.png", dpi=90)
