import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output change from 0.1 to 50 mA | at most 6 | 0.78 | mV | ff_hot vdd=3.6 | 0.31 | 0.78 | met |
| Dropout at 50 mA | at most 400 | 171.2 | mV | ss_cold | 63.4 | 171.2 | met |
"""


CONFIGURATION = [("load_regulation", "Output change from 0.1 to 50 mA"), ("dropout", "Dropout at 50 mA")]
SOURCE = {"load_regulation": "schematic", "dropout": "model"}


def write_run(folder, table=TABLE):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(table)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN"}))


def test_rows_named_in_order(tmp_path):
    write_run(tmp_path)
    verdict, rows = datasheet_table.read_rows(tmp_path, CONFIGURATION)
    assert verdict == "OPEN"
    assert [row["Name"] for row in rows] == ["load_regulation", "dropout"]
    assert rows[1]["Worst"] == "171.2" and rows[1]["Where"] == "ss_cold"


def test_block_replaced_once(tmp_path):
    write_run(tmp_path)
    _, rows = datasheet_table.read_rows(tmp_path, CONFIGURATION)
    text = "Intro\n\n.. begin table ldo\nstale rows\n.. end table ldo\n\nAfter\n"
    result = datasheet_table.replace_block(text, "ldo", datasheet_table.list_table(rows, {"dropout"}, SOURCE))
    assert "stale rows" not in result and result.endswith("After\n")
    assert "   * - load_regulation (project): Output change" in result
    assert "   * - dropout: Dropout at 50 mA\n     - at most 400 mV\n     - 171.2 mV\n     - 63.4 to 171.2 mV" in result


def test_missing_block_fails():
    with pytest.raises(datasheet_table.TableError, match="begin table ldo"):
        datasheet_table.replace_block("no markers\n", "ldo", "")


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError, match="cannot read"):
        datasheet_table.read_rows(tmp_path / "absent", CONFIGURATION)


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path, table=TABLE.replace("| ss_cold |", "| ss_cold"))
    with pytest.raises(datasheet_table.TableError, match="columns"):
        datasheet_table.read_rows(tmp_path, CONFIGURATION)


def test_row_missing_from_run_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(datasheet_table.TableError, match="2 rows in table.md, 3 in the configuration"):
        datasheet_table.read_rows(tmp_path, CONFIGURATION + [("psrr", "Supply rejection")])


def test_unknown_row_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(datasheet_table.TableError, match="names 0 rows"):
        datasheet_table.read_rows(tmp_path, CONFIGURATION[:1])


def test_rows_of_the_regulator_configuration():
    rows = datasheet_table.configuration_rows("ldo")
    names = [name for name, _ in rows]
    assert names[0] == "phase_margin" and "restart_dip" in names and "phase_margin_noload" in names
    assert names.index("model_load_regulation") < names.index("restart_dip")


def test_locked_names_of_the_regulator():
    assert {"phase_margin", "dropout", "model_load_regulation"} <= datasheet_table.locked_names("ldo")
    assert "restart_dip" not in datasheet_table.locked_names("ldo")


def test_markdown_rows(tmp_path):
    write_run(tmp_path)
    _, rows = datasheet_table.read_rows(tmp_path, CONFIGURATION)
    table = datasheet_table.markdown_table(rows, {"load_regulation"}, SOURCE).splitlines()
    assert table[2] == "| load_regulation | at most 6 | 0.78 | mV | ff_hot vdd=3.6 | schematic | met |"
    assert table[3].startswith("| dropout (project) | at most 400 | 171.2 | mV | ss_cold |")


def test_sources_of_the_regulator_rows():
    source = datasheet_table.sources("ldo")
    assert source["model_load_regulation"] == "model"
    assert source["model_error_budget"] == "model"
    assert source["load_regulation"] == "extracted core, schematic bias, pass, divider"
    assert source["restart_dip"] == source["load_regulation"]


def test_sources_of_the_drawn_core():
    assert set(datasheet_table.sources("core").values()) == {"extracted layout"}


def write_model_run(folder, corners=("tt", "ss_cold", "ff_hot", "ss_hot"), drop=None):
    for corner in corners:
        lines = [f"{name} = {k + 1}.5" for k, (name, _) in enumerate(datasheet_table.MODEL_FIGURES)
                 if name != drop]
        lines += ["noise_tails_uv = 70", "noise_sinks_uv = 72", "noise_other_uv = 3e-07", "garbled = x1"]
        (folder / "spec" / "model" / corner).mkdir(parents=True)
        (folder / "spec" / "model" / corner / "command.log").write_text("\n".join(lines) + "\n")
        (folder / "spec" / "noise" / f"{corner}_iload_0.05").mkdir(parents=True)
        (folder / "spec" / "noise" / f"{corner}_iload_0.05" / "post.log").write_text("noise_uvrms = 117.2\n")


def test_model_table(tmp_path):
    write_model_run(tmp_path)
    table = datasheet_table.model_table(tmp_path).splitlines()
    assert table[3:8] == ["   * - Figure", "     - tt", "     - ss_cold", "     - ff_hot", "     - ss_hot"]
    assert "   * - Output error, root sum of squares (mV)" in table
    index = table.index("   * - Output noise, .noise of the regulator (uV)")
    assert table[index + 1] == "     - 117.2"
    # contributors by size, the negligible one left out
    sinks = table.index("   * - Noise of the sinks at the output (uV)")
    assert table.index("   * - Noise of the tails at the output (uV)") == sinks + 5
    assert not any("other" in line for line in table)


def test_model_table_missing_figure_fails(tmp_path):
    write_model_run(tmp_path, drop="error_rss_mv")
    with pytest.raises(datasheet_table.TableError, match="no error_rss_mv"):
        datasheet_table.model_table(tmp_path)


def test_model_table_missing_corner_fails(tmp_path):
    write_model_run(tmp_path, corners=("tt", "ff_hot"))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.model_table(tmp_path)
