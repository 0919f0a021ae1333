import os
import sys

import numpy as np

from shaper import tables

WAVEFORM_FILE = "load_step.txt"
FINAL_FILE = "load_step_dc.txt"
WAVEFORM_HEADER = ["time", "v(vout)", "iload"]
FINAL_HEADER = ["i-sweep", "v(vout)"]
BAND = 2e-3                   # settling window about the final value, V
RECOVERY = 50e-6              # start of the deviation window after each edge, s
REGULATING = (1.7, 1.9)       # output window of the load_step deck, V


class SettlingError(Exception):
    pass


class Undecided(SettlingError):
    """The waveform is read correctly but does not decide this one figure."""


# READING

def read_table(path, header):
    """Return the rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    data = tables.headed_rows(path, header, SettlingError)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SettlingError(f"{path}: first column is not increasing")
    return data


def read_waveform(path):
    """Return time, output and load current of the transient."""
    data = read_table(path, WAVEFORM_HEADER)
    return data[:, 0], data[:, 1], data[:, 2]


def read_final(path):
    """Return the DC output at the light and the heavy load, keyed by load current."""
    data = read_table(path, FINAL_HEADER)
    if len(data) != 2:
        raise SettlingError(f"{path}: {len(data)} load points, expected 2")
    for load, vout in data:
        if not REGULATING[0] <= vout <= REGULATING[1]:
            raise SettlingError(
                f"{path}: output {vout:.4f} V at {load * 1e3:g} mA is outside "
                f"{REGULATING[0]:g} to {REGULATING[1]:g} V, so the regulator is not regulating")
    return {load: vout for load, vout in data}


# EDGES

def crossing(time, values, level, index):
    """Time at which values pass level between samples index and index + 1."""
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, load):
    """Start times of the one rising and the one falling load edge."""
    low, high = load.min(), load.max()
    middle = (low + high) / 2
    above = load > middle
    changes = np.nonzero(above[:-1] != above[1:])[0]
    rising = [k for k in changes if above[k + 1]]
    falling = [k for k in changes if not above[k + 1]]
    if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        raise SettlingError(
            f"load has {len(rising)} rising and {len(falling)} falling edges, "
            "expected one step up followed by one release")

    # Each edge is timed from its last sample at the old level, not from its
    # mid-point, because the ESR moves the output as soon as the load moves.
    tolerance = 0.01 * (high - low)
    step, release = rising[0], falling[0]
    while step > 0 and load[step] > low + tolerance:
        step -= 1
    while release > 0 and load[release] < high - tolerance:
        release -= 1
    return time[step], time[release]


def final_at(finals, load):
    """DC output at the load level that the transient holds."""
    swing = max(finals) - min(finals)
    for current, vout in finals.items():
        if abs(current - load) <= 0.01 * swing:
            return vout
    raise SettlingError(
        f"load of {load * 1e3:g} mA in the transient has no DC point among "
        + ", ".join(f"{current * 1e3:g}" for current in sorted(finals)) + " mA")


# SETTLING

def settling_time(time, vout, start, stop, final, band=BAND):
    """Time from start until vout stays within band of final, up to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SettlingError(f"fewer than two samples between {start:g} and {stop:g} s")
    time, vout = time[inside], vout[inside]

    error = vout - final
    if abs(error[-1]) > band:
        raise Undecided(
            f"output is {error[-1] * 1e3:+.2f} mV from its final {final:.5f} V at "
            f"{time[-1] * 1e3:.3f} ms, outside the {band * 1e3:g} mV band, so it has not settled")
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return 0.0

    last = outside[-1]
    edge = final + np.copysign(band, error[last])
    return crossing(time, vout, edge, last) - start


def overshoot(time, vout, start, final):
    """Largest rise of vout above final after start."""
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise SettlingError(f"fewer than two samples after {start:g} s")
    peak = int(np.argmax(vout[after]))
    if peak == np.count_nonzero(after) - 1:
        raise Undecided("output is still rising at the end of the run")
    return vout[after][peak] - final


def deviation(time, vout, start, stop, final):
    """Largest distance of vout from final between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise SettlingError(
            f"the run from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")

    # The output is interpolated at both ends, because it can still move fast
    # at the start, and the first sample past it may lie a whole step later.
    inside = (time > start) & (time < stop)
    values = np.concatenate([np.interp([start, stop], time, vout), vout[inside]])
    return np.max(np.abs(values - final))


def measure(folder):
    time, vout, load = read_waveform(os.path.join(folder, WAVEFORM_FILE))
    finals = read_final(os.path.join(folder, FINAL_FILE))
    step, release = edges(time, load)

    held = load[(time > step) & (time < release)]
    heavy = final_at(finals, np.median(held))
    light = final_at(finals, load[0])
    if final_at(finals, load[-1]) != light:
        raise SettlingError("load after the release differs from the load before the step")

    before_release = np.interp(release, time, vout)
    readings = {
        "settling_ms": lambda: settling_time(time, vout, step, release, heavy) * 1e3,
        "release_settling_ms": lambda: settling_time(time, vout, release, time[-1], light) * 1e3,
        "release_overshoot_mv": lambda: overshoot(time, vout, release, light) * 1e3,
        "step_deviation_mv": lambda: deviation(time, vout, step + RECOVERY, release, heavy) * 1e3,
        "release_deviation_mv": lambda: deviation(time, vout, release + RECOVERY, time[-1], light) * 1e3,
        "release_peak_mv": lambda: overshoot(time, vout, release, before_release) * 1e3,
    }

    # A figure that this waveform does not decide is withheld alone, so an
    # output that never settles still gives its deviations.
    figures, undecided = {}, {}
    for name, reading in readings.items():
        try:
            figures[name] = reading()
        except Undecided as reason:
            undecided[name] = str(reason)
    return figures, undecided


# COMMAND LINE

def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) > 1:
        print("usage: python3 -m shaper.settling [DIR]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("settling: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures, undecided = measure(folder)
    except SettlingError as error:
        print(f"settling: error: {error}", file=sys.stderr)
        return 1

    digits = {"settling_ms": 4, "release_settling_ms": 4}
    for name, value in figures.items():
        print(f"{name} = {value:.{digits.get(name, 3)}f}")
    for name, reason in undecided.items():
        print(f"settling: {name} withheld: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
