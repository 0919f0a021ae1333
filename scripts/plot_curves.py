import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from shaper import loopgain, settling, tables

ROOT = Path(__file__).resolve().parent.parent
CORNERS = [corner["name"] for corner in
           tomllib.loads((ROOT / "signoff" / "ldo.limits.toml").read_text())["corner"]]
DPI = 85
MODEL_NOISE = Path("model") / "tt" / "model_noise.txt"
MODEL_COLUMNS = ["frequency_hz", "total"]
GROUPS_SHOWN = 3


class PlotError(Exception):
    pass


# RUN FOLDERS

def parse_point(name, corners=CORNERS):
    """Corner and parameters of a run folder named CORNER[_NAME_VALUE...]."""
    matching = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not matching:
        raise PlotError(f"run folder {name} does not start with a corner of {', '.join(corners)}")
    corner = max(matching, key=len)

    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2:
        raise PlotError(f"run folder {name} is not CORNER followed by NAME_VALUE pairs")
    values = {}
    for key, value in zip(words[::2], words[1::2]):
        try:
            values[key] = float(value)
        except ValueError:
            raise PlotError(f"run folder {name}: {key} has no number, but {value}") from None
    return corner, values


def describe(corner, values):
    return " ".join([corner, *(f"{key}={value:g}" for key, value in values.items())])


def runs(spec, bench):
    """Every run of bench as (corner, parameters, folder)."""
    folder = spec / bench
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing, so {spec} is not a finished sign-off run")
    found = [(*parse_point(path.name), path) for path in sorted(folder.iterdir()) if path.is_dir()]
    if not found:
        raise PlotError(f"{folder} holds no runs")
    return found


def run_at(spec, bench, corner, **values):
    """The one run folder of bench at corner with exactly these parameters."""
    matches = [path for found_corner, found, path in runs(spec, bench)
               if found_corner == corner and found.keys() == values.keys()
               and all(np.isclose(found[key], value, rtol=1e-9, atol=0) for key, value in values.items())]
    if len(matches) != 1:
        raise PlotError(f"{spec / bench} has {len(matches)} runs at {describe(corner, values)}, expected one")
    return matches[0]


# TABLES

def read_columns(path, names=None):
    """Columns of a whitespace table whose first line names them."""
    lines = tables.text_lines(path, PlotError)
    if not lines:
        raise PlotError(f"{path} is empty")

    header = lines[0].split()
    missing = [name for name in names or [] if name not in header]
    if missing:
        raise PlotError(f"{path}: header '{lines[0].strip()}' has no column {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise PlotError(f"{path}: header '{lines[0].strip()}' names a column twice")
    return dict(zip(header, tables.numeric_rows(path, lines[1:], len(header), PlotError, first_line=2).T))


def read_plain(path, count):
    """Rows of a wrdata file with no header and count columns."""
    return tables.numeric_rows(path, tables.text_lines(path, PlotError), count, PlotError)


# ARITHMETIC

def worst_by_corner(points):
    """The point of least phase margin at each corner, from (corner, margin, ...) tuples."""
    worst = {}
    for point in points:
        if point[0] not in worst or point[1] < worst[point[0]][1]:
            worst[point[0]] = point
    return worst


def largest_groups(table, count=GROUPS_SHOWN):
    """The contributor columns of a model table with the most noise power over its band."""
    frequency = table["frequency_hz"]
    groups = [name for name in table if name not in MODEL_COLUMNS]
    if not groups:
        raise PlotError("the model noise table has no contributor columns beside frequency_hz and total")
    power = {name: np.trapezoid(table[name] ** 2, frequency) for name in groups}
    return sorted(groups, key=lambda name: power[name], reverse=True)[:count]


# FIGURES

def finish(figure, title, run, path):
    figure.suptitle(f"{title}\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def plot_loop_gain(spec, run, out):
    points = []
    for corner, values, folder in runs(spec, "stability"):
        try:
            frequency, gain = loopgain.loop_gain(
                loopgain.read_run(folder / loopgain.VOLTAGE_FILE),
                loopgain.read_run(folder / loopgain.CURRENT_FILE))
            margin, _, crossing = loopgain.margins(frequency, gain)
        except loopgain.LoopGainError as error:
            raise PlotError(f"{folder}: {error}") from None
        points.append((corner, margin, crossing, values, frequency, gain))
    worst = worst_by_corner(points)

    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    for corner in CORNERS:
        if corner not in worst:
            raise PlotError(f"{spec / 'stability'} has no run at {corner}")
        _, margin, crossing, values, frequency, gain = worst[corner]
        text = f"{describe(corner, values)}: PM {margin:.1f} deg at {crossing:.3g} Hz"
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
    return finish(figure, "Loop gain by Tian's method, least phase margin at each corner", run,
                  out / "loop_gain.png")


def plot_load_regulation(spec, run, out):
    figure, axis = plt.subplots(figsize=(7, 4))
    for vdd, style in ((2.5, "-"), (3.6, "--")):
        for number, corner in enumerate(CORNERS):
            data = read_plain(run_at(spec, "dc", corner, vdd=vdd) / "load_regulation.txt", 2)
            axis.plot(data[:, 0] * 1e3, (data[:, 1] - data[0, 1]) * 1e3, style, color=f"C{number}",
                      label=f"{corner}, VIN {vdd:g} V")
    axis.set_xlabel("load current (mA)")
    axis.set_ylabel("output change from 0.1 mA (mV)")
    axis.legend(fontsize=7)
    return finish(figure, "Load regulation", run, out / "load_regulation.png")


def load_step_run(spec, corner):
    """Waveform and figures of the load_step run at corner and 2.5 V input."""
    folder = run_at(spec, "load_step", corner, vdd=2.5)
    try:
        time, vout, current = settling.read_waveform(folder / settling.WAVEFORM_FILE)
        figures, undecided = settling.measure(folder)
        step, release = settling.edges(time, current)
    except settling.SettlingError as error:
        raise PlotError(f"{folder}: {error}") from None
    if undecided:
        raise PlotError(f"{folder}: " + "; ".join(undecided.values()))
    return time, vout, current, figures, (step, release)


ZOOM = (-20e-6, 300e-6)       # window about each edge, s


def edge_panels(axes, time, vout, edges, **style):
    """The output about the step and about the release, in mV from its level before each edge."""
    for axis, edge in zip(axes, edges):
        inside = (time >= edge + ZOOM[0]) & (time <= edge + ZOOM[1])
        before = np.interp(edge, time, vout)
        axis.plot((time[inside] - edge) * 1e6, (vout[inside] - before) * 1e3, **style)


def plot_load_step(spec, run, out):
    figure = plt.figure(figsize=(7, 6))
    grid = figure.add_gridspec(2, 2, height_ratios=[1, 1])
    whole = figure.add_subplot(grid[0, :])
    step_axis, release_axis = figure.add_subplot(grid[1, 0]), figure.add_subplot(grid[1, 1])
    for corner in CORNERS:
        time, vout, _, figures, edges = load_step_run(spec, corner)
        text = (f"{corner}: {figures['step_deviation_mv']:.1f} mV from the final value 50 us after "
                f"the step, release peak {figures['release_peak_mv']:.0f} mV")
        whole.plot(time * 1e3, vout, label=text)
        edge_panels((step_axis, release_axis), time, vout, edges)
    whole.set_ylabel("output (V)")
    whole.set_xlabel("time (ms)")
    whole.legend(fontsize=6)
    for axis, name in ((step_axis, "step to 50 mA"), (release_axis, "release to 1 mA")):
        axis.set_xlabel(f"time after the {name} (us)")
        axis.set_ylabel("output change (mV)")
        axis.grid(True, linewidth=0.3)
    return finish(figure, "Load step of 1 to 50 mA in 1 us, 5 ms hold and release, "
                  "0.1 ohm ESR, VIN 2.5 V", run, out / "load_step.png")


def plot_load_step_before(spec, run, before, before_run, out, corner="tt"):
    """The load step at one corner against the same bench of an earlier run."""
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.5), sharey=True)
    for source, label, style in ((before, before_run, {"color": "grey", "linestyle": "--"}),
                                 (spec, run, {"color": "C0"})):
        time, vout, _, figures, edges = load_step_run(source, corner)
        edge_panels(axes, time, vout, edges, label=label, **style)
    for axis, name in zip(axes, ("step to 50 mA", "release to 1 mA")):
        axis.set_xlabel(f"time after the {name} (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("output change (mV)")
    axes[1].legend(fontsize=6)
    return finish(figure, f"Load step before and after the large-signal recovery, {corner}, VIN 2.5 V, "
                  "0.1 ohm ESR, no bypass", f"solid: {run}; dashed: {before_run}",
                  out / "load_step_before_after.png")


def plot_psrr(spec, run, out):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        table = read_columns(run_at(spec, "psrr", corner, iload=0.05, vdd=2.5) / "psrr.txt",
                             ["frequency", "rejection"])
        axis.semilogx(table["frequency"], table["rejection"], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.legend(fontsize=7)
    return finish(figure, "Supply rejection at 50 mA, VIN 2.5 V", run, out / "psrr.png")


def plot_noise(spec, run, out):
    bench = read_columns(run_at(spec, "noise", "tt", iload=0.05) / "noise_spectrum.txt",
                         ["frequency", "onoise_spectrum"])
    model = read_columns(spec / MODEL_NOISE, MODEL_COLUMNS)

    figure, axis = plt.subplots(figsize=(7, 4))
    axis.loglog(bench["frequency"], bench["onoise_spectrum"] * 1e9, color="black",
                label="noise bench, transistors")
    axis.loglog(model["frequency_hz"], model["total"] * 1e9, color="C0", label="model, total")
    for number, name in enumerate(largest_groups(model), start=1):
        axis.loglog(model["frequency_hz"], model[name] * 1e9, "--", color=f"C{number}",
                    label=f"model, {name}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.legend(fontsize=7)
    return finish(figure, "Output noise density at tt, 50 mA, reference excluded", run, out / "noise.png")


def plot_startup(spec, run, out):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(8, 4))
    for axis, ramp in zip(axes, (1e-6, 1e-3)):
        for number, corner in enumerate(CORNERS):
            table = read_columns(run_at(spec, "startup", corner, ramp=ramp) / "startup.txt",
                                 ["time", "v(vout)", "v(vin)"])
            axis.plot(table["time"] * 1e3, table["v(vout)"], color=f"C{number}", label=f"{corner}, output")
            axis.plot(table["time"] * 1e3, table["v(vin)"], ":", color=f"C{number}", label=f"{corner}, input")
        axis.set_title(f"input ramp {ramp * 1e6:g} us", fontsize=8)
        axis.set_xlabel("time (ms)")
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(fontsize=7)
    return finish(figure, "Cold start at 1 mA, input and reference ramped together", run,
                  out / "startup.png")


def plot_restart(spec, run, out):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(8, 4))
    cases = [(axes[0], "v(vout)", "v(vin)", "input dip to 0 V for 50 us at 4 ms"),
             (axes[1], "v(lateout)", "v(latevin)", "input at 2 ms, reference already up")]
    for number, corner in enumerate(CORNERS):
        table = read_columns(run_at(spec, "restart", corner) / "restart.txt",
                             ["time", "v(vout)", "v(vin)", "v(lateout)", "v(latevin)"])
        for axis, output, supply, _ in cases:
            axis.plot(table["time"] * 1e3, table[output], color=f"C{number}", label=f"{corner}, output")
            axis.plot(table["time"] * 1e3, table[supply], ":", color=f"C{number}", label=f"{corner}, input")
    for axis, _, _, title in cases:
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("time (ms)")
    axes[0].set_xlim(3.5, 7.1)
    axes[1].set_xlim(1.5, 5.1)
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(fontsize=7)
    return finish(figure, "Restart at 1 mA", run, out / "restart.png")


def plot_low_input(spec, run, out):
    figure, axis = plt.subplots(figsize=(7, 4))
    for number, corner in enumerate(CORNERS):
        # wrdata pairs a sweep column with each vector: input, output, GATE
        data = read_plain(run_at(spec, "low_input", corner) / "low_input.txt", 6)
        axis.plot(data[:, 1], data[:, 3], color=f"C{number}", label=f"{corner}, output")
        axis.plot(data[:, 1], data[:, 5], "--", color=f"C{number}", label=f"{corner}, GATE")
    axis.plot([1.6, 2.2], [1.6, 2.2], color="grey", linewidth=0.5, label="output = input")
    axis.set_xlim(1.6, 2.6)
    axis.set_xlabel("input (V)")
    axis.set_ylabel("voltage (V)")
    axis.legend(fontsize=7)
    return finish(figure, "Output and GATE with the input swept down at 0.1 mA", run, out / "low_input.png")



def plot_line_step(spec, run, out):
    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(8, 5),
                                gridspec_kw={"height_ratios": [3, 1]})
    edges = [(0, 0.1e-3, "input falls 3.6 to 2.5 V"), (1, 3.1e-3, "input rises 2.5 to 3.6 V")]
    for number, corner in enumerate(CORNERS):
        table = read_columns(run_at(spec, "line_step", corner, iload=0.05) / "line_step.txt",
                             ["time", "v(vout)", "v(vin)"])
        time = table["time"]
        for column, start, _ in edges:
            window = (time >= start - 20e-6) & (time <= start + 200e-6)
            before = np.interp(start, time, table["v(vout)"])
            shown = (time[window] - start) * 1e6
            axes[0, column].plot(shown, (table["v(vout)"][window] - before) * 1e3, color=f"C{number}",
                                 label=corner)
            axes[1, column].plot(shown, table["v(vin)"][window], color=f"C{number}")
    for column, _, title in edges:
        axes[0, column].set_title(title, fontsize=8)
        axes[0, column].axhline(36, color="grey", linewidth=0.5)
        axes[0, column].axhline(-36, color="grey", linewidth=0.5)
        axes[1, column].set_xlabel("time from the edge (us)")
    axes[0, 0].set_ylabel("output change (mV)")
    axes[1, 0].set_ylabel("input (V)")
    axes[0, 0].legend(fontsize=7)
    return finish(figure, "Input steps in 1 us at 50 mA, 0.1 ohm ESR, no bypass; grey lines at 2%", run,
                  out / "line_step.png")


def plot_limit(spec, run, out):
    figure, axis = plt.subplots(figsize=(7, 4))
    for vdd, style in ((2.5, "-"), (3.6, "--")):
        for number, corner in enumerate(CORNERS):
            table = read_columns(run_at(spec, "limit", corner, vdd=vdd) / "limit.txt", ["iout", "v(vout)"])
            axis.plot(table["iout"] * 1e3, table["v(vout)"], style, color=f"C{number}",
                      label=f"{corner}, VIN {vdd:g} V")
    axis.axvspan(60, 150, color="grey", alpha=0.15, linewidth=0)
    axis.set_xlabel("load current (mA)")
    axis.set_ylabel("output (V)")
    axis.legend(fontsize=7)
    return finish(figure, "Output against load current through the current limit; "
                  "the shaded band is the 60 to 150 mA window", run, out / "limit.png")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the run folders of a sign-off run.")
    parser.add_argument("--spec", type=Path, default=ROOT / "build" / "signoff" / "ldo" / "spec",
                        help="spec folder of the run (default build/signoff/ldo/spec)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files (default doc)")
    parser.add_argument("--run", required=True, help='name of the run, printed on every figure, '
                        'for example "CI run of commit abc1234"')
    parser.add_argument("--before", type=Path,
                        help="spec folder of an earlier run of the load_step bench, drawn against this one")
    parser.add_argument("--before-run", help="name of that earlier run, required with --before")
    parser.add_argument("--no-model-noise", action="store_true",
                        help=f"leave out the noise plot, which needs {MODEL_NOISE} in the run")
    arguments = parser.parse_args(argv)
    if (arguments.before is None) != (arguments.before_run is None):
        parser.error("--before and --before-run go together")

    plots = [plot_loop_gain, plot_load_regulation, plot_load_step, plot_psrr, plot_startup,
             plot_restart, plot_low_input, plot_line_step, plot_limit]
    if arguments.no_model_noise:
        print("plot_curves: the noise plot is left out (--no-model-noise)")
    elif not (arguments.spec / MODEL_NOISE).is_file():
        print(f"plot_curves: error: {arguments.spec / MODEL_NOISE} is missing, so the noise plot "
              "cannot be made; run with --no-model-noise to leave it out", file=sys.stderr)
        return 1
    else:
        plots.append(plot_noise)

    if arguments.before is not None:
        plots.append(lambda spec, run, out: plot_load_step_before(spec, run, arguments.before,
                                                                  arguments.before_run, out))

    try:
        for plot in plots:
            path = plot(arguments.spec, arguments.run, arguments.out)
            print(f"plot_curves: wrote {path} ({path.stat().st_size // 1024} kB)")
    except PlotError as error:
        print(f"plot_curves: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
