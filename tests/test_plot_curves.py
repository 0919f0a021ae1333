import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_curves.py"
specification = importlib.util.spec_from_file_location("plot_curves", SCRIPT)
plot_curves = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plot_curves)

CORNERS = ["tt", "ss_cold", "ff_hot"]
FREQUENCY = np.logspace(1, 5, 81)


def run_script(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=environment, timeout=120)


def write_table(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


# RUN FOLDERS

@pytest.mark.parametrize("name, corner, values", [
    ("tt", "tt", {}),
    ("ss_cold", "ss_cold", {}),
    ("ff_hot_vdd_2.5", "ff_hot", {"vdd": 2.5}),
    ("ss_cold_cbyp_2.2e-06_esr_0.0_iload_0.05_vdd_3.6", "ss_cold",
     {"cbyp": 2.2e-6, "esr": 0.0, "iload": 0.05, "vdd": 3.6}),
    ("tt_vdd_2.5_sample_14", "tt", {"vdd": 2.5, "sample": 14.0}),
])
def test_folder_names(name, corner, values):
    assert plot_curves.parse_point(name, CORNERS) == (corner, values)


def test_longer_corner_name_wins():
    assert plot_curves.parse_point("ss_cold_vdd_2.5", ["ss", "ss_cold"]) == ("ss_cold", {"vdd": 2.5})
    assert plot_curves.parse_point("ss_cold_vdd_2.5", ["ss_cold", "ss"]) == ("ss_cold", {"vdd": 2.5})


@pytest.mark.parametrize("name", ["typical_vdd_2.5", "tt_vdd", "tt_vdd_high", "ttx_vdd_2.5"])
def test_unreadable_folder_names_fail(name):
    with pytest.raises(plot_curves.PlotError):
        plot_curves.parse_point(name, CORNERS)


def test_run_at_needs_exactly_the_parameters(tmp_path):
    for name in ["tt", "tt_vdd_2.5", "tt_vdd_3.6", "tt_vdd_2.5_sample_3", "ss_cold_vdd_2.5"]:
        (tmp_path / "dc" / name).mkdir(parents=True)
    assert plot_curves.run_at(tmp_path, "dc", "tt", vdd=2.5).name == "tt_vdd_2.5"
    assert plot_curves.run_at(tmp_path, "dc", "tt").name == "tt"
    with pytest.raises(plot_curves.PlotError, match="0 runs at ff_hot vdd=2.5"):
        plot_curves.run_at(tmp_path, "dc", "ff_hot", vdd=2.5)
    with pytest.raises(plot_curves.PlotError, match="not a finished sign-off run"):
        plot_curves.run_at(tmp_path, "psrr", "tt")


# ARITHMETIC

@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_at_each_corner(order):
    points = [("tt", 60.0, "a"), ("tt", 52.0, "b"), ("ss_cold", 48.0, "c"), ("tt", 55.0, "d"),
              ("ss_cold", 63.0, "e")][::order]
    worst = plot_curves.worst_by_corner(points)
    assert {corner: point[2] for corner, point in worst.items()} == {"tt": "b", "ss_cold": "c"}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_groups_by_power_over_the_band(order):
    # "peaked" is highest at 10 Hz but carries less power than the flat groups above 1 kHz
    groups = {
        "pair": np.full(len(FREQUENCY), 30e-9),
        "peaked": 100e-9 * (10 / FREQUENCY),
        "mirror": np.full(len(FREQUENCY), 20e-9),
        "divider": np.full(len(FREQUENCY), 10e-9),
    }
    names = list(groups)[::order]
    table = {"frequency_hz": FREQUENCY, "total": np.sqrt(sum(value ** 2 for value in groups.values()))}
    table |= {name: groups[name] for name in names}
    assert plot_curves.largest_groups(table) == ["pair", "mirror", "divider"]
    assert plot_curves.largest_groups(table, count=4) == ["pair", "mirror", "divider", "peaked"]


def test_model_without_groups_fails():
    with pytest.raises(plot_curves.PlotError, match="no contributor columns"):
        plot_curves.largest_groups({"frequency_hz": FREQUENCY, "total": FREQUENCY * 0 + 1e-8})


# TABLES

def test_columns_by_name(tmp_path):
    path = tmp_path / "model_noise.txt"
    write_table(path, {"frequency_hz": FREQUENCY, "total": FREQUENCY * 1e-12, "pair": FREQUENCY * 1e-13})
    table = plot_curves.read_columns(path, plot_curves.MODEL_COLUMNS)
    assert list(table) == ["frequency_hz", "total", "pair"]
    np.testing.assert_allclose(table["total"], FREQUENCY * 1e-12, rtol=1e-8)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[1:], "has no column"),
    (lambda lines: [], "is empty"),
    (lambda lines: lines[:2], "fewer than two rows"),
    (lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], "unparsable"),
    (lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:], "columns"),
    (lambda lines: lines[:5] + ["1.0 nan 2.0"] + lines[6:], "not finite"),
    (lambda lines: ["frequency_hz total total"] + lines[1:], "twice"),
])
def test_garbled_table_fails(tmp_path, damage, message):
    path = tmp_path / "model_noise.txt"
    write_table(path, {"frequency_hz": FREQUENCY, "total": FREQUENCY * 1e-12, "pair": FREQUENCY * 1e-13})
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(plot_curves.PlotError, match=message):
        plot_curves.read_columns(path, plot_curves.MODEL_COLUMNS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(plot_curves.PlotError, match="cannot read"):
        plot_curves.read_columns(tmp_path / "psrr.txt", ["frequency"])
    with pytest.raises(plot_curves.PlotError, match="cannot read"):
        plot_curves.read_plain(tmp_path / "low_input.txt", 6)


# COMMAND LINE

def test_missing_model_noise_fails(tmp_path):
    result = run_script("--spec", tmp_path, "--out", tmp_path, "--run", "test run")
    assert result.returncode != 0
    assert "model_noise.txt is missing" in result.stderr
    assert "--no-model-noise" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_leaving_out_the_noise_plot_says_so(tmp_path):
    result = run_script("--spec", tmp_path, "--out", tmp_path, "--run", "test run", "--no-model-noise")
    assert "noise plot is left out" in result.stdout
    assert result.returncode != 0
    assert "not a finished sign-off run" in result.stderr


def test_run_name_is_required(tmp_path):
    result = run_script("--spec", tmp_path, "--out", tmp_path, "--no-model-noise")
    assert result.returncode != 0
    assert "--run" in result.stderr


@pytest.mark.parametrize("extra", [["--before", "elsewhere"], ["--before-run", "earlier run"]])
def test_before_needs_its_run_name(tmp_path, extra):
    result = run_script("--spec", tmp_path, "--out", tmp_path, "--run", "test run", "--no-model-noise", *extra)
    assert result.returncode != 0
    assert "--before and --before-run go together" in result.stderr
    assert not list(tmp_path.glob("*.png"))
