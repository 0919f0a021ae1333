"""Write the sign-off tables of the datasheet and README from the reports of a whole run.

Reads build/signoff/NAME/report.json and build/signoff/NAME/spec/table.md for
each configuration named, names each row by its text in signoff/NAME.toml, and replaces the text between the markers
'.. begin table NAME' and '.. end table NAME' in the datasheet. A row that
signoff/NAME.limits.toml does not hold is marked as the project's own. The
README gets the same rows, shorter, between '<!-- begin table NAME -->' and
'<!-- end table NAME -->'. Each row names its source, the model or the
netlists its bench simulates. Where the run has a model bench, its figures at
every locked corner replace the '.. begin table model' block.
"""
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.rst"
README = ROOT / "README.md"
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(Exception):
    pass


# READING

def read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None


def configuration_rows(name, figures=False):
    """Every [[spec]] row of signoff/NAME.toml and its included limits, as (name, about), or with its figure."""
    rows = []
    configuration = read_toml(ROOT / "signoff" / f"{name}.toml")
    included = configuration.get("include", [])
    for file in [included] if isinstance(included, str) else included:
        rows += read_toml(ROOT / file).get("spec", [])
    rows += configuration.get("spec", [])
    if figures:
        return [(row["name"], row.get("about", ""), row["figure"]) for row in rows]
    return [(row["name"], row.get("about", "")) for row in rows]


def read_rows(folder, rows_of_configuration):
    """Rows of one run as dictionaries, named by matching their text to the configuration."""
    try:
        report = json.loads((folder / "report.json").read_text())
        table = (folder / "spec" / "table.md").read_text().splitlines()
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read the run in {folder}: {error}") from None

    if not table or [cell.strip() for cell in table[0].strip("|").split("|")] != HEADER:
        raise TableError(f"{folder}/spec/table.md: header is not '{' | '.join(HEADER)}'")
    names = {}
    for row_name, about in rows_of_configuration:
        names.setdefault(about, []).append(row_name)
    rows = []
    for number, line in enumerate(table[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(HEADER):
            raise TableError(f"{folder}/spec/table.md:{number}: {len(cells)} columns, expected {len(HEADER)}")
        row = dict(zip(HEADER, cells))
        matches = names.get(row["Row"], [])
        if len(matches) != 1:
            raise TableError(f"{folder}/spec/table.md:{number}: '{row['Row']}' names "
                             f"{len(matches)} rows of the configuration, not one")
        row["Name"] = matches[0]
        rows.append(row)
    if len(rows) != len(rows_of_configuration):
        raise TableError(f"{folder}: {len(rows)} rows in table.md, "
                         f"{len(rows_of_configuration)} in the configuration")
    return report.get("verdict", "?"), rows


# WRITING

def locked_names(name):
    limits = read_toml(ROOT / "signoff" / f"{name}.limits.toml")
    return {row["name"] for row in limits.get("spec", [])}


def sources(name):
    """Where each row's figure comes from: the model, or the netlists that its bench simulates."""
    configuration = read_toml(ROOT / "signoff" / f"{name}.toml")
    cells = configuration.get("cell", [])
    drawn = [cell["name"] for cell in cells if "layout" in cell]
    schematic = [cell["name"] for cell in cells if "layout" not in cell]
    if drawn and schematic:
        netlists = f"extracted {', '.join(drawn)}, schematic {', '.join(schematic)}"
    elif drawn:
        netlists = "extracted layout"
    else:
        netlists = "schematic"
    commands = {bench["name"] for bench in configuration.get("bench", []) if "command" in bench}
    result = {}
    for row_name, _, figure in configuration_rows(name, figures=True):
        result[row_name] = "model" if figure.split(".")[0] in commands else netlists
    return result


def list_table(rows, locked, source):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Worst", "     - Range", "     - Where (worst)",
             "     - Source", "     - Status"]
    for row in rows:
        unit = row["Unit"]
        span = f"{row['Least']} to {row['Greatest']} {unit}" if row["Least"] else ""
        mark = "" if row["Name"] in locked else " (project)"
        lines += [f"   * - {row['Name']}{mark}: {row['Row']}",
                  f"     - {row['Limit']} {unit}",
                  f"     - {row['Worst']} {unit}",
                  f"     - {span}",
                  f"     - {row['Where']}",
                  f"     - {source[row['Name']]}",
                  f"     - {row['Status']}"]
    return "\n".join(lines)


def markdown_table(rows, locked, source):
    lines = ["| Row | Limit | Worst | Unit | Where | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        mark = "" if row["Name"] in locked else " (project)"
        lines.append(f"| {row['Name']}{mark} | {row['Limit']} | {row['Worst']} | {row['Unit']} "
                     f"| {row['Where']} | {source[row['Name']]} | {row['Status']} |")
    return "\n".join(lines)


# MODEL FIGURES
MODEL_CORNERS = [corner["name"] for corner in
                 tomllib.loads((ROOT / "signoff" / "ldo.limits.toml").read_text())["corner"]]
MODEL_FIGURES = [
    ("amp_dc_db", "Amplifier DC gain FB to VA at 50 mA (dB)"),
    ("amp_mid", "Amplifier mid-band gain"),
    ("shaping_zero_hz", "Shaping zero (Hz)"),
    ("follower_gain", "Follower gain VA to GATE at 50 mA"),
    ("loop_gain_model_db", "DC loop gain at 50 mA, ideal current load (dB)"),
    ("offset_systematic_mv", "Systematic offset at FB, 1 mA (mV)"),
    ("offset_sigma_mv", "Offset sigma at FB, 30 seeds (mV)"),
    ("reference_current_na", "Current drawn from VREF by the core, 1 mA (nA)"),
    ("budget_reference_load_mv", "Output error from that current in the reference's 10 kOhm (mV)"),
    ("divider_sigma_pct", "Divider ratio sigma, 30 seeds (%)"),
    ("load_reg_model_mv", "Load regulation 0.1 to 50 mA, model (mV)"),
    ("load_reg_transistor_mv", "Load regulation 0.1 to 50 mA, transistors (mV)"),
    ("load_reg_error_mv", "Model less transistors (mV)"),
    ("load_reg_error_pct", "Model less transistors, share of the transistors' figure (%)"),
    ("line_reg_model_mv", "Line regulation 2.5 to 3.6 V at 1 mA, model (mV)"),
    ("budget_systematic_offset_mv", "Budget: systematic offset at the output (mV)"),
    ("budget_offset_mismatch_mv", "Budget: offset mismatch, 3 sigma (mV)"),
    ("budget_divider_mismatch_mv", "Budget: divider mismatch, 3 sigma (mV)"),
    ("budget_load_regulation_mv", "Budget: load regulation (mV)"),
    ("budget_line_regulation_mv", "Budget: line regulation (mV)"),
    ("error_worst_mv", "Output error, worst case (mV)"),
    ("error_rss_mv", "Output error, root sum of squares (mV)"),
    ("crossover_model_hz", "Crossover at 50 mA and 2.5 V, model (Hz)"),
    ("crossover_transistor_hz", "Crossover at 50 mA and 2.5 V, transistors (Hz)"),
    ("pm_model_deg", "Phase margin at 50 mA and 2.5 V, model (deg)"),
    ("pm_transistor_deg", "Phase margin at 50 mA and 2.5 V, transistors (deg)"),
    ("noise_model_uvrms", "Output noise 10 Hz to 100 kHz at 50 mA, model (uV)"),
]
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")


def bench_figures(path):
    """The 'name = number' lines that a bench printed."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def model_table(folder):
    """Block figures, error budget and noise contributors of the model bench, with the noise bench beside them."""
    runs = {corner: bench_figures(folder / "spec" / "model" / corner / "command.log") for corner in MODEL_CORNERS}
    noise = {}
    for corner in MODEL_CORNERS:
        # The noise bench's figure is printed by its post step, which judges the run's operating point.
        figures = bench_figures(folder / "spec" / "noise" / f"{corner}_iload_0.05" / "post.log")
        if "noise_uvrms" not in figures:
            raise TableError(f"the noise bench printed no noise_uvrms at {corner}")
        noise[corner] = figures["noise_uvrms"]
    rows = list(MODEL_FIGURES) + [("noise_bench", "Output noise, .noise of the regulator (uV)")]
    contributors = sorted({name for figures in runs.values() for name in figures
                           if name.startswith("noise_") and name.endswith("_uv")},
                          key=lambda name: -runs["tt"].get(name, 0))
    rows += [(name, f"Noise of the {name[6:-3].replace('_', ' ')} at the output (uV)") for name in contributors
             if runs["tt"].get(name, 0) >= 1]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in MODEL_CORNERS]
    for name, label in rows:
        lines.append(f"   * - {label}")
        for corner in MODEL_CORNERS:
            value = noise[corner] if name == "noise_bench" else runs[corner].get(name)
            if value is None:
                raise TableError(f"the model bench printed no {name} at {corner}")
            lines.append(f"     - {value:.4g}")
    return "\n".join(lines)


def replace_block(text, name, block, markers=(".. begin table {}", ".. end table {}")):
    begin, end = (marker.format(name) for marker in markers)
    pattern = re.compile(re.escape(begin) + r"\n.*?" + re.escape(end), flags=re.S)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"needs exactly one '{begin}' ... '{end}' block")
    return pattern.sub(lambda _: f"{begin}\n\n{block}\n\n{end}", text)


def main(argv=None):
    names = sys.argv[1:] if argv is None else argv
    if not names:
        print("usage: python3 scripts/datasheet_table.py NAME [NAME ...]", file=sys.stderr)
        return 2
    try:
        datasheet, readme = DATASHEET.read_text(), README.read_text()
        for name in names:
            verdict, rows = read_rows(ROOT / "build" / "signoff" / name, configuration_rows(name))
            locked, source = locked_names(name), sources(name)
            datasheet = replace_block(datasheet, name, list_table(rows, locked, source))
            readme = replace_block(readme, name, markdown_table(rows, locked, source),
                                   ("<!-- begin table {} -->", "<!-- end table {} -->"))
            print(f"{name}: {len(rows)} rows, verdict {verdict}")
            if (ROOT / "build" / "signoff" / name / "spec" / "model").is_dir():
                datasheet = replace_block(datasheet, "model", model_table(ROOT / "build" / "signoff" / name))
                print(f"{name}: model figures at {', '.join(MODEL_CORNERS)}")
    except (TableError, OSError) as error:
        print(f"datasheet_table: error: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(datasheet)
    README.write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main())
