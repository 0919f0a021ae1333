"""Supply rejection and output noise, judged on the operating point of their own runs.

The AC run of the psrr bench and the .noise run of the noise bench each make
an operating point of their own, without the hints of the first op, and one
that fails falls back to a transient from rest. Both benches therefore carry
a readout of the output's DC value into their small-signal results:

    * OPERATING POINT READOUT
    vopprobe opprobe 0 dc 0 ac 1
    bopread opread 0 v = v(vout) + v(opprobe) * v(vout)

opprobe drives nothing but bopread. Its DC value is 0, so opread equals VOUT
at DC, and its small-signal value is VOUT's plus VOUT's DC value times the
probe's. In the AC run opread less VOUT is that DC value. The noise run takes
its output at opread and refers it to vopprobe, so onoise over inoise is the
same DC value, while onoise is VOUT's own.

Usage: python3 -m shaper.regulating psrr|noise [DIR], with DIR defaulting to $SIGNOFF_DIR.
"""

import os
import sys

import numpy as np

from shaper import tables

PSRR_FILE = "psrr_ac.txt"
PSRR_VECTORS = ("v(vout)", "v(vin)", "v(xldo.gate)", "v(opread)")
PSRR_HEADER = ["frequency"] + [name for name in PSRR_VECTORS for _ in (0, 1)]
NOISE_FILE = "noise_readout.txt"
NOISE_HEADER = ["frequency", "onoise_spectrum", "inoise_spectrum", "onoise_integrated"]
NOISE_BAND = (10.0, 100e3)

# The window of the benches' first op.
OUTPUT_WINDOW = (1.7, 1.9)

# Regulating runs reject 72.6 to 76.8 dB at 10 Hz over the four corners, and a
# run with the input at 1.7 V rejects 5.8 dB.
REJECTION_FLOOR_DB = 40.0

# GATE follows the input at 1 kHz while the loop regulates (1.008 to 1.011 over
# the four corners). With the input at 1.7 V it moves 4.4 times as much.
GATE_WINDOW = (0.9, 1.1)

READOUT_TOLERANCE = 1e-6


class RegulatingError(Exception):
    pass


# READING

def read_table(path, header):
    data = tables.headed_rows(path, header, RegulatingError)
    tables.check_frequencies(path, data[:, 0], RegulatingError)
    return data


def at_frequency(frequency, values, target):
    """Linear in log frequency, inside the grid only."""
    if not frequency[0] * (1 - 1e-9) <= target <= frequency[-1] * (1 + 1e-9):
        raise RegulatingError(
            f"the run spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {target:g} Hz")
    return float(np.interp(np.log(target), np.log(frequency), values))


def constant(values, name):
    """The one value that a readout holds at every frequency."""
    value = float(np.median(values))
    if np.any(np.abs(values - value) > READOUT_TOLERANCE * max(1.0, abs(value))):
        raise RegulatingError(f"{name} differs between frequencies, so it is no DC readout")
    return value


def require_window(output, run):
    low, high = OUTPUT_WINDOW
    if not low <= output <= high:
        raise RegulatingError(
            f"not regulating: the {run} run's own operating point has the output at "
            f"{output:.4g} V, outside {low:g} to {high:g} V")


# SUPPLY REJECTION

def psrr(folder):
    data = read_table(os.path.join(folder, PSRR_FILE), PSRR_HEADER)
    frequency = data[:, 0]
    vout, vin, gate, readout = tables.complex_columns(data, len(PSRR_VECTORS))

    offset = readout - vout
    if np.any(np.abs(offset.imag) > READOUT_TOLERANCE):
        raise RegulatingError("v(opread) less v(vout) is not real, so it is no DC readout")
    output = constant(offset.real, "v(opread) less v(vout)")
    require_window(output, "AC")

    with np.errstate(divide="ignore"):
        rejection = -20 * np.log10(np.abs(vout / vin))
    if np.any(np.isnan(rejection)):
        raise RegulatingError("the input's AC value is zero at some frequency")
    follow = np.abs(gate / vin)

    figures = {"vout_ac_v": output}
    figures["psrr_10_db"] = at_frequency(frequency, rejection, 10.0)
    figures["gate_vin_1k"] = at_frequency(frequency, follow, 1e3)
    if not figures["psrr_10_db"] >= REJECTION_FLOOR_DB:
        raise RegulatingError(
            f"not regulating: rejection is {figures['psrr_10_db']:.1f} dB at 10 Hz, "
            f"under {REJECTION_FLOOR_DB:g} dB")
    low, high = GATE_WINDOW
    if not low <= figures["gate_vin_1k"] <= high:
        raise RegulatingError(
            f"not regulating: GATE over VIN is {figures['gate_vin_1k']:.3f} at 1 kHz, "
            f"outside {low:g} to {high:g}")
    figures["psrr_1k_db"] = at_frequency(frequency, rejection, 1e3)
    figures["psrr_100k_db"] = at_frequency(frequency, rejection, 100e3)
    return figures


# OUTPUT NOISE

def noise(folder):
    data = read_table(os.path.join(folder, NOISE_FILE), NOISE_HEADER)
    frequency, output_density, input_density, total = data.T
    low, high = NOISE_BAND
    if abs(frequency[0] / low - 1) > 1e-6 or abs(frequency[-1] / high - 1) > 1e-6:
        raise RegulatingError(
            f"the noise run spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    if np.any(input_density <= 0) or np.any(output_density <= 0):
        raise RegulatingError("noise densities must be positive")

    output = constant(output_density / input_density, "onoise over inoise")
    require_window(output, "noise")
    integrated = constant(total, "onoise_integrated")
    if not integrated > 0:
        raise RegulatingError("the integrated output noise is not positive")
    return {"vout_noise_v": output, "noise_uvrms": integrated * 1e6}


# COMMAND LINE

JUDGES = {"psrr": psrr, "noise": noise}


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if not 1 <= len(arguments) <= 2 or arguments[0] not in JUDGES:
        print("usage: python3 -m shaper.regulating psrr|noise [DIR]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("regulating: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = JUDGES[arguments[0]](folder)
    except RegulatingError as error:
        print(f"regulating: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
