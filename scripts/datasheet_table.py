"""Write the sign-off tables of the datasheet and README from the reports of a whole run.

Reads build/signoff/NAME/report.json and build/signoff/NAME/spec/table.md for
each configuration named, names each row by its text in signoff/NAME.toml, and replaces the text between the markers
'.. begin table NAME' and '.. end table NAME' in the datasheet. A row that
signoff/NAME.limits.toml does not hold is marked as the project's own. The
README gets the same rows, shorter, between '<!-- begin table NAME -->' and
'<!-- end table NAME -->'.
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

def configuration_rows(name):
    """Every [[spec]] row of signoff/NAME.toml and its included limits, as (name, about)."""
    rows = []
    path = ROOT / "signoff" / f"{name}.toml"
    try:
        configuration = tomllib.loads(path.read_text())
        included = configuration.get("include", [])
        for file in [included] if isinstance(included, str) else included:
            rows += tomllib.loads((ROOT / file).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path} or its includes: {error}") from None
    rows += configuration.get("spec", [])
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
    path = ROOT / "signoff" / f"{name}.limits.toml"
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    return {row["name"] for row in limits.get("spec", [])}


def list_table(rows, locked):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Worst", "     - Range", "     - Where (worst)",
             "     - Status"]
    for row in rows:
        unit = row["Unit"]
        span = f"{row['Least']} to {row['Greatest']} {unit}" if row["Least"] else ""
        mark = "" if row["Name"] in locked else " (project)"
        lines += [f"   * - {row['Name']}{mark}: {row['Row']}",
                  f"     - {row['Limit']} {unit}",
                  f"     - {row['Worst']} {unit}",
                  f"     - {span}",
                  f"     - {row['Where']}",
                  f"     - {row['Status']}"]
    return "\n".join(lines)


def markdown_table(rows, locked):
    lines = ["| Row | Limit | Worst | Unit | Where | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        mark = "" if row["Name"] in locked else " (project)"
        lines.append(f"| {row['Name']}{mark} | {row['Limit']} | {row['Worst']} | {row['Unit']} "
                     f"| {row['Where']} | {row['Status']} |")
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
            locked = locked_names(name)
            datasheet = replace_block(datasheet, name, list_table(rows, locked))
            readme = replace_block(readme, name, markdown_table(rows, locked),
                                   ("<!-- begin table {} -->", "<!-- end table {} -->"))
            print(f"{name}: {len(rows)} rows, verdict {verdict}")
    except (TableError, OSError) as error:
        print(f"datasheet_table: error: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(datasheet)
    README.write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main())
