"""Post step of the stability deck: the loop-gain figures of shaper.loopgain,
refused unless the large-signal recovery is idle at both operating points.

The recovery's paths conduct only while VA and the shape node stand apart by
more than their dead zones. An AC run linearised where one conducts has a loop
that the small-signal rows do not describe. Each path's rectifier diode sits
under its sink in triode at idle and rises past its threshold once the path
conducts, so the deck writes the three rectifier voltages of each run's
operating point (the voltage run's op1 and the current run's op2) into
recovery_op.txt, one value a row.

Usage: python3 -m shaper.stability [DIR], with DIR defaulting to $SIGNOFF_DIR.
"""

import os
import sys

import numpy as np

from shaper import loopgain, tables

RECOVERY_FILE = "recovery_op.txt"
RECOVERY_HEADER = ["rectifier", "rectifier"]
RECTIFIERS = 6                # up, down and pull-down, at each of the two operating points

# Idle rectifiers read 0.04 to 0.12 V and a conducting one reads over 0.6 V;
# at 0.3 V a rectifier's diode carries well under 1 nA.
IDLE_V = 0.3


class RecoveryActive(loopgain.LoopGainError):
    pass


def rectifier_voltages(path):
    """The rectifier voltages that the deck wrote, in its order."""
    data = tables.headed_rows(path, RECOVERY_HEADER, loopgain.LoopGainError)
    if len(data) != RECTIFIERS:
        raise loopgain.LoopGainError(f"{path}: {len(data)} rectifier voltages, expected {RECTIFIERS}")
    if np.any(data[:, 0] != data[:, 1]):
        raise loopgain.LoopGainError(f"{path}: the two columns differ, so the file is not the deck's")
    return data[:, 1]


def idle(folder):
    """Highest rectifier voltage, refused at or above IDLE_V."""
    voltages = rectifier_voltages(os.path.join(folder, RECOVERY_FILE))
    worst = int(np.argmax(voltages))
    if voltages[worst] >= IDLE_V:
        run = "voltage" if worst < RECTIFIERS // 2 else "current"
        raise RecoveryActive(
            f"a recovery rectifier stands at {voltages[worst]:.3f} V at the {run} run's operating point, "
            f"at or above {IDLE_V:g} V, so the recovery conducts and the loop is not the small-signal one")
    return float(voltages[worst])


def measure(folder):
    return loopgain.measure(folder), idle(folder)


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
