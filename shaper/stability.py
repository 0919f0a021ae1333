"""Post step of the stability deck: the loop-gain figures of shaper.loopgain,
refused unless both probe runs were linearised at one regulating point with the
large-signal recovery idle.

Each ac analysis solves an operating point of its own, and one that falls back
to a transient start-up can settle short of the other, so the output and GATE
of the voltage run (op1) and of the current run (op2) must agree. The
recovery's paths conduct only while VA and the shape node stand apart by more
than their dead zones. Each path's rectifier diode sits under its sink in
triode at idle and rises past its threshold once the path conducts, so a run
linearised with a rectifier high has a loop that the small-signal rows do not
describe. The deck writes the five voltages of each point into
operating_points.txt, one a row, in the order of NAMES.

Usage: python3 -m shaper.stability [DIR], with DIR defaulting to $SIGNOFF_DIR.
"""

import os
import sys

import numpy as np

from shaper import loopgain, tables

POINTS_FILE = "operating_points.txt"
POINTS_HEADER = ["point", "point"]
NAMES = ["vout", "gate", "up", "down", "pull-down"]
RECTIFIERS = ["up", "down", "pull-down"]
RUNS = ["voltage", "current"]

# Idle rectifiers read 0.04 to 0.12 V and a conducting one reads over 0.6 V;
# at 0.3 V a rectifier's diode carries well under 1 nA.
IDLE_V = 0.3

# The hinted first operating point and a later one differ by up to 0.12 mV at
# the output. A transient fallback at no load settled 0.7 mV low at the output
# and 7 mV high at GATE, 20% short of the pass device's current.
AGREE_VOUT = 0.3e-3
AGREE_GATE = 1e-3


class PointError(loopgain.LoopGainError):
    pass


def operating_points(path):
    """The two runs' voltages, as one dictionary a run keyed by NAMES."""
    data = tables.headed_rows(path, POINTS_HEADER, loopgain.LoopGainError)
    expected = len(NAMES) * len(RUNS)
    if len(data) != expected:
        raise loopgain.LoopGainError(f"{path}: {len(data)} values, expected {expected}")
    if np.any(data[:, 0] != data[:, 1]):
        raise loopgain.LoopGainError(f"{path}: the two columns differ, so the file is not the deck's")
    values = data[:, 1].reshape(len(RUNS), len(NAMES))
    return [dict(zip(NAMES, run)) for run in values]


def check(folder):
    """Refuse points that disagree or have the recovery conducting; return the highest rectifier."""
    voltage_run, current_run = operating_points(os.path.join(folder, POINTS_FILE))
    for name, limit in (("vout", AGREE_VOUT), ("gate", AGREE_GATE)):
        apart = abs(voltage_run[name] - current_run[name])
        if apart > limit:
            raise PointError(
                f"the two runs' operating points differ by {apart * 1e3:.2f} mV at {name}, over "
                f"{limit * 1e3:g} mV, so the probe runs were not linearised at one point")

    worst, where = max((run[name], (kind, name)) for kind, run in zip(RUNS, (voltage_run, current_run))
                       for name in RECTIFIERS)
    if worst >= IDLE_V:
        raise PointError(
            f"the recovery's {where[1]} rectifier stands at {worst:.3f} V at the {where[0]} run's "
            f"operating point, at or above {IDLE_V:g} V, so the recovery conducts and the loop "
            f"is not the small-signal one")
    return float(worst)


def measure(folder):
    return loopgain.measure(folder), check(folder)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) > 1:
        print("usage: python3 -m shaper.stability [DIR]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stability: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures, rectifier = measure(folder)
    except loopgain.LoopGainError as error:
        print(f"stability: error: {error}", file=sys.stderr)
        return 1

    loopgain.print_figures(figures)
    print(f"recovery_rectifier_v = {rectifier:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
