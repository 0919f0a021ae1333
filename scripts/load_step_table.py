"""Prints the datasheet's load-step table, in reStructuredText, from the load_step
run folders of a finished sign-off run.

    python3 scripts/load_step_table.py build/signoff/ldo/spec

Each folder CORNER_vdd_VDD holds run.log (the undershoot) and post.log (the
settling figures), as lines 'name = value'. A missing folder, file or figure
is an error, never a blank cell.
"""
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot"]
INPUTS = ["2.5", "3.6"]
COLUMNS = [
    ("run.log", "undershoot_mv", "Undershoot (mV)", "{:.1f}"),
    ("post.log", "step_deviation_mv", "Step, largest deviation from 50 us (mV)", "{:.1f}"),
    ("post.log", "settling_ms", "Step, settling to 2 mV (ms)", "{:.3f}"),
    ("post.log", "release_peak_mv", "Release peak (mV)", "{:.1f}"),
    ("post.log", "release_deviation_mv", "Release, largest deviation from 50 us (mV)", "{:.1f}"),
    ("post.log", "release_settling_ms", "Release, settling to 2 mV (ms)", "{:.3f}"),
]
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(path):
    """The 'name = value' lines of one log, as floats."""
    if not path.is_file():
        raise SystemExit(f"load_step_table: no file {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def rows(spec):
    """One row a corner and input: its label and its formatted figures."""
    table = []
    for corner in CORNERS:
        for vdd in INPUTS:
            folder = Path(spec) / "load_step" / f"{corner}_vdd_{vdd}"
            logs = {name: figures(folder / name) for name in ("run.log", "post.log")}
            cells = []
            for log, key, _, form in COLUMNS:
                if key not in logs[log]:
                    raise SystemExit(f"load_step_table: {folder / log} has no {key}")
                cells.append(form.format(logs[log][key]))
            table.append((f"{corner}, {vdd} V", cells))
    return table


def render(table):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner, input"]
    lines += [f"     - {title}" for _, _, title, _ in COLUMNS]
    for label, cells in table:
        lines.append(f"   * - {label}")
        lines += [f"     - {cell}" for cell in cells]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: load_step_table.py SPEC_FOLDER")
    sys.stdout.write(render(rows(argv[0])))


if __name__ == "__main__":
    main()
