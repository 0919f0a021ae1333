"""Loop gain, phase margin, unity-gain frequency and phase floor from a Tian probe.

The loop is broken between VOUT, the driving side (pass device, output
capacitor and load), and SENSE, the loop input side (top of the divider).
The probe and the control block below are pasted into the stability deck,
which then writes loop_voltage.txt and loop_current.txt into its current
folder. The probe sources are 0 V and 0 A at DC, so the operating point is
the one of the unbroken loop. Both AC magnitudes must stay at 1, and a
.save line, if the deck has one, must keep v(vout), v(sense) and
i(vprobe). The numdgt setting gives wrdata 16 significant digits, because
the combination below subtracts nearly equal numbers where |T| is small.

    * LOOP-GAIN PROBE
    vprobe sense vout dc 0 ac 1
    iprobe 0 sense dc 0 ac 0

    .control
    set num_threads=1
    set wr_singlescale
    set wr_vecnames
    set numdgt=15
    op
    print v(vout) v(sense)
    ac dec 20 0.1 1g
    wrdata loop_voltage.txt v(vout) v(sense) i(vprobe)
    alter vprobe acmag=0
    alter iprobe acmag=1
    ac dec 20 0.1 1g
    wrdata loop_current.txt v(vout) v(sense) i(vprobe)
    .endc

The method is the one of M. Tian, V. Visvanathan, J. Hantgan and K. Kundert,
"Striving for small-signal stability", IEEE Circuits and Devices Magazine,
2001. T is positive at DC for negative feedback, and PM = 180 + angle(T) at
a unity crossing.

Usage: python3 -m shaper.loopgain [DIR], with DIR defaulting to $SIGNOFF_DIR.
"""

import os
import sys

import numpy as np

from shaper import tables

VOLTAGE_FILE = "loop_voltage.txt"
CURRENT_FILE = "loop_current.txt"
VECTORS = ("v(vout)", "v(sense)", "i(vprobe)")
HEADER = ["frequency"] + [name for name in VECTORS for _ in (0, 1)]

# A regulating loop reads 75 to 115 dB at light load and at least 60 dB at 50 mA,
# while the points linearised during start-up read 34 to 47 dB. 50 dB lies between
# them and under the loop_gain row, so a weak loop that still regulates is reported.
FLOOR_DB = 50.0


class LoopGainError(Exception):
    pass


# READING

def read_run(path):
    """Return the frequency grid and one complex array per probe vector."""
    data = tables.headed_rows(path, HEADER, LoopGainError)
    frequency = data[:, 0]
    tables.check_frequencies(path, frequency, LoopGainError)

    vectors = dict(zip(VECTORS, tables.complex_columns(data, len(VECTORS))))
    return frequency, vectors


# LOOP GAIN

def loop_gain(voltage_run, current_run):
    """Combine the voltage-injection and current-injection runs into T(f)."""
    frequency, first = voltage_run
    frequency_current, second = current_run
    if len(frequency) != len(frequency_current) or not np.allclose(
            frequency, frequency_current, rtol=1e-9, atol=0):
        raise LoopGainError("frequency grids of the two runs differ")

    # probe state check
    # A swapped pair of files or a missing alter shows up here, before it
    # turns into a plausible-looking but wrong loop gain.
    injected = first["v(sense)"] - first["v(vout)"]
    scale = np.maximum(np.abs(first["v(sense)"]), np.abs(first["v(vout)"]))
    if np.any(np.abs(injected - 1) > 1e-6 + 1e-6 * scale):
        raise LoopGainError(f"{VOLTAGE_FILE}: probe voltage is not 1 V in every point")
    residual = second["v(sense)"] - second["v(vout)"]
    scale = np.maximum(np.abs(second["v(sense)"]), np.abs(second["v(vout)"]))
    if np.any(np.abs(residual) > 1e-9 + 1e-6 * scale):
        raise LoopGainError(f"{CURRENT_FILE}: probe voltage is not 0 V in every point")

    # Middlebrook's combination
    # T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(vout)/v(sense) in the
    # voltage run and Ti = i/(1 - i) in the current run (i through vprobe,
    # 1 A injected). It is multiplied through so that an ideal voltage-source
    # driver (Ti infinite) or v(sense) = 0 divides by nothing.
    sense = first["v(sense)"]
    through = second["i(vprobe)"]
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = (injected * through - sense) / (injected * (1 - through) + sense)
    if not np.all(np.isfinite(gain)):
        raise LoopGainError("loop gain is not finite at some frequency")
    return frequency, gain


# PHASE MARGIN

def unwrapped_phase(gain):
    """Phase in degrees, unwrapped upward from the lowest frequency.

    The first point is placed in [-270, 90) deg. A negative-feedback loop
    starts near 0 deg, while a loop with negative DC gain (positive feedback)
    starts near -180 deg, so its margin comes out at or below 0 deg.
    """
    phase = np.degrees(np.unwrap(np.angle(gain)))
    start = (phase[0] + 270) % 360 - 270
    return phase - phase[0] + start


def crossings(frequency, gain):
    """Every unity crossing as (ugf_hz, pm_deg), interpolated in log frequency."""
    # A loop gain below print resolution, far above crossover, can come out
    # as exactly 0. It reads as -inf dB and stays below unity.
    with np.errstate(divide="ignore"):
        magnitude = 20 * np.log10(np.abs(gain))
    phase = unwrapped_phase(gain)
    logf = np.log10(frequency)
    above = magnitude >= 0

    found = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        ugf = 10 ** (logf[k] + fraction * (logf[k + 1] - logf[k]))
        angle = phase[k] + fraction * (phase[k + 1] - phase[k])
        found.append((ugf, 180 + angle))
    return found


def margins(frequency, gain):
    """Return (pm_deg, loop_gain_db, ugf_hz) for the worst unity crossing."""
    found = crossings(frequency, gain)
    if not found:
        raise LoopGainError(
            f"loop gain never crosses unity between {frequency[0]:g} and "
            f"{frequency[-1]:g} Hz, so the phase margin is undefined")
    ugf, pm = min(found, key=lambda crossing: crossing[1])
    return pm, 20 * np.log10(abs(gain[0])), ugf


def phase_floor(frequency, gain):
    """Return (phase_deg, frequency_hz) of the least phase of T where |T| >= 1.

    The unity crossings count at their interpolated phase, so a loop whose
    phase falls steadily reads the phase at its crossover, PM - 180. A floor
    at or below -180 deg is a conditionally stable loop.
    """
    with np.errstate(divide="ignore"):
        magnitude = 20 * np.log10(np.abs(gain))
    phase = unwrapped_phase(gain)
    candidates = [(margin - 180, ugf) for ugf, margin in crossings(frequency, gain)]
    above = magnitude >= 0
    if np.any(above):
        k = int(np.argmin(np.where(above, phase, np.inf)))
        candidates.append((phase[k], frequency[k]))
    if not candidates:
        raise LoopGainError("loop gain is below unity at every frequency, so it has no phase floor")
    floor, where = min(candidates)
    return float(floor), float(where)


def regulating(frequency, gain):
    """Refuse a loop whose gain at the lowest frequency is under FLOOR_DB."""
    with np.errstate(divide="ignore"):
        low_gain = 20 * np.log10(abs(gain[0]))
    if not low_gain >= FLOOR_DB:
        raise LoopGainError(
            f"loop gain is {low_gain:.1f} dB at {frequency[0]:g} Hz, below the "
            f"{FLOOR_DB:g} dB floor, so the operating point is not regulating")
    return low_gain


def measure(folder):
    voltage_run = read_run(os.path.join(folder, VOLTAGE_FILE))
    current_run = read_run(os.path.join(folder, CURRENT_FILE))
    frequency, gain = loop_gain(voltage_run, current_run)
    found = margins(frequency, gain)
    regulating(frequency, gain)
    return found + phase_floor(frequency, gain)


# COMMAND LINE

def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) > 1:
        print("usage: python3 -m shaper.loopgain [DIR]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loopgain: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = measure(folder)
    except LoopGainError as error:
        print(f"loopgain: error: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


def print_figures(figures):
    pm, dc_gain, ugf, floor, floor_frequency = figures
    print(f"pm_deg = {pm:.3f}")
    print(f"loop_gain_db = {dc_gain:.3f}")
    print(f"ugf_hz = {ugf:.6g}")
    print(f"phase_floor_deg = {floor:.3f}")
    print(f"phase_floor_hz = {floor_frequency:.6g}")


if __name__ == "__main__":
    sys.exit(main())
