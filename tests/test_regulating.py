import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shaper import regulating

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "regulating"
FREQUENCY = np.logspace(1, 7, 121)
NOISE_FREQUENCY = np.logspace(1, 5, 81)
BOLTZMANN = 1.380649e-23


def rejection_runs(frequency=FREQUENCY, output=1.8, coupling_db=80.0, zero_hz=100.0, gate=1.01):
    """VOUT over VIN rising from -coupling_db with a zero, GATE at gate times VIN."""
    vin = np.full(len(frequency), 0.9 + 0.2j)
    vout = vin * 10 ** (-coupling_db / 20) * (1 + 1j * frequency / zero_hz)
    vectors = {"v(vout)": vout, "v(vin)": vin, "v(xldo.gate)": gate * vin, "v(opread)": vout + output}
    return vectors


def expected_rejection(frequency, coupling_db=80.0, zero_hz=100.0):
    return coupling_db - 10 * math.log10(1 + (frequency / zero_hz) ** 2)


def write_psrr(folder, frequency=FREQUENCY, **values):
    vectors = rejection_runs(frequency, **values)
    lines = [" ".join(regulating.PSRR_HEADER)]
    for k, value in enumerate(frequency):
        fields = [value]
        for name in regulating.PSRR_VECTORS:
            fields += [vectors[name][k].real, vectors[name][k].imag]
        lines.append(" ".join(f"{field:.15e}" for field in fields))
    (folder / regulating.PSRR_FILE).write_text("\n".join(lines) + "\n")


def write_noise(folder, frequency=NOISE_FREQUENCY, output=1.8, total=120e-6, ratio=None):
    density = 3e-6 * np.sqrt(10 / frequency) + 3e-7
    ratio = np.full(len(frequency), output) if ratio is None else ratio
    rows = np.column_stack([frequency, density, density / ratio, np.full(len(frequency), total)])
    lines = [" ".join(regulating.NOISE_HEADER)] + [
        " ".join(f"{value:.15e}" for value in row) for row in rows]
    (folder / regulating.NOISE_FILE).write_text("\n".join(lines) + "\n")


def run_cli(*arguments, environment=None):
    env = dict(os.environ, **(environment or {}))
    return subprocess.run([sys.executable, "-m", "shaper.regulating", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=env, timeout=60)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, flags=re.M)}


def assert_refused(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def run_deck(folder, name, **parameters):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = (CASES / name).read_text()
    for key, value in parameters.items():
        text, count = re.subn(rf"^\.param (.*\b){key}=\S+", rf".param \g<1>{key}={value}", text, flags=re.M)
        assert count == 1, key
    (folder / name).write_text(text)
    result = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


# SUPPLY REJECTION, KNOWN ANSWERS

def test_rejection_of_a_known_response(tmp_path):
    write_psrr(tmp_path)
    result = run_cli("psrr", tmp_path)
    assert result.returncode == 0, result.stderr
    measured = figures(result.stdout)
    assert list(measured) == ["vout_ac_v", "psrr_10_db", "gate_vin_1k", "psrr_1k_db", "psrr_100k_db"]
    assert measured["vout_ac_v"] == pytest.approx(1.8, abs=1e-9)
    assert measured["psrr_10_db"] == pytest.approx(expected_rejection(10.0), abs=0.01)
    assert measured["psrr_1k_db"] == pytest.approx(expected_rejection(1e3), abs=0.05)
    assert measured["psrr_100k_db"] == pytest.approx(expected_rejection(1e5), abs=0.05)
    assert measured["gate_vin_1k"] == pytest.approx(1.01, abs=1e-9)


def test_twice_the_coupling_reads_6_db_less(tmp_path):
    write_psrr(tmp_path, coupling_db=80.0 - 20 * math.log10(2))
    measured = figures(run_cli("psrr", tmp_path).stdout)
    assert measured["psrr_1k_db"] == pytest.approx(expected_rejection(1e3) - 6.02, abs=0.05)


def test_rejection_through_ngspice(tmp_path):
    run_deck(tmp_path, "psrr_toy.cir", coupling="2e-3")
    result = run_cli("psrr", tmp_path)
    assert result.returncode == 0, result.stderr
    measured = figures(result.stdout)
    assert measured["vout_ac_v"] == pytest.approx(1.8, abs=1e-9)
    assert measured["psrr_1k_db"] == pytest.approx(-20 * math.log10(2e-3), abs=1e-6)
    assert measured["gate_vin_1k"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("output", ["0.62", "1.95"])
def test_readout_outside_the_window_through_ngspice(tmp_path, output):
    run_deck(tmp_path, "psrr_toy.cir", vdc=output)
    assert_refused(run_cli("psrr", tmp_path), f"output at {float(output):.4g} V")


# SUPPLY REJECTION, REFUSALS

@pytest.mark.parametrize("output", [1.69, 1.91, 0.62, 4e-9])
def test_operating_point_outside_the_window_is_refused(tmp_path, output):
    write_psrr(tmp_path, output=output)
    assert_refused(run_cli("psrr", tmp_path), "not regulating")


@pytest.mark.parametrize("output", [1.701, 1.899])
def test_operating_point_inside_the_window_passes(tmp_path, output):
    write_psrr(tmp_path, output=output)
    result = run_cli("psrr", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vout_ac_v"] == pytest.approx(output, abs=1e-9)


@pytest.mark.parametrize("coupling_db, passes", [(40.5, True), (39.5, False)])
def test_rejection_floor_at_10_hz(tmp_path, coupling_db, passes):
    # the zero at 100 Hz takes 0.04 dB off at 10 Hz
    write_psrr(tmp_path, coupling_db=coupling_db + 0.0432)
    result = run_cli("psrr", tmp_path)
    if passes:
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["psrr_10_db"] == pytest.approx(coupling_db, abs=0.001)
    else:
        assert_refused(result, "at 10 Hz")


@pytest.mark.parametrize("gate", [0.85, 1.15, 4.4])
def test_gate_that_does_not_follow_the_input_is_refused(tmp_path, gate):
    write_psrr(tmp_path, gate=gate)
    assert_refused(run_cli("psrr", tmp_path), "GATE over VIN")


def test_readout_that_moves_with_frequency_fails(tmp_path):
    write_psrr(tmp_path)
    path = tmp_path / regulating.PSRR_FILE
    lines = path.read_text().splitlines()
    fields = lines[30].split()
    fields[7] = f"{float(fields[7]) + 1e-3:.15e}"
    lines[30] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run_cli("psrr", tmp_path), "no DC readout")


def test_grid_that_misses_10_hz_fails(tmp_path):
    write_psrr(tmp_path, frequency=np.logspace(2, 7, 101))
    assert_refused(run_cli("psrr", tmp_path), "not 10 Hz")


# OUTPUT NOISE

def test_noise_of_a_known_table(tmp_path):
    write_noise(tmp_path, total=117.2e-6)
    result = run_cli("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    measured = figures(result.stdout)
    assert list(measured) == ["vout_noise_v", "noise_uvrms"]
    assert measured["vout_noise_v"] == pytest.approx(1.8, rel=1e-9)
    assert measured["noise_uvrms"] == pytest.approx(117.2, rel=1e-6)


def test_noise_of_a_divider_through_ngspice(tmp_path):
    # 1 kOhm over 2 kOhm from 2.7 V: 1.8 V behind 667 ohm, white over 10 Hz to 100 kHz
    run_deck(tmp_path, "noise_toy.cir")
    direct = np.loadtxt(tmp_path / "noise_direct.txt", skiprows=1)
    readout = np.loadtxt(tmp_path / "noise_readout.txt", skiprows=1)
    np.testing.assert_allclose(readout[:, 1], direct[:, 1], rtol=1e-12)

    result = run_cli("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    measured = figures(result.stdout)
    assert measured["vout_noise_v"] == pytest.approx(1.8, rel=1e-9)
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 2000 / 3 * (100e3 - 10)) * 1e6
    assert measured["noise_uvrms"] == pytest.approx(expected, rel=1e-4)


def test_noise_of_a_divider_outside_the_window_through_ngspice(tmp_path):
    run_deck(tmp_path, "noise_toy.cir", vsource="0.72")
    assert_refused(run_cli("noise", tmp_path), "output at 0.48 V")


@pytest.mark.parametrize("output", [0.48, 1.64, 1.2e-8, 2.0])
def test_noise_operating_point_outside_the_window_is_refused(tmp_path, output):
    write_noise(tmp_path, output=output)
    assert_refused(run_cli("noise", tmp_path), "not regulating")


def test_noise_readout_that_moves_with_frequency_fails(tmp_path):
    write_noise(tmp_path, ratio=np.linspace(1.79, 1.81, len(NOISE_FREQUENCY)))
    assert_refused(run_cli("noise", tmp_path), "no DC readout")


def test_noise_band_other_than_the_rows_fails(tmp_path):
    write_noise(tmp_path, frequency=np.logspace(1, 6, 101))
    assert_refused(run_cli("noise", tmp_path), "not 10 to 100000 Hz")


def test_noise_total_that_moves_fails(tmp_path):
    write_noise(tmp_path)
    path = tmp_path / regulating.NOISE_FILE
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(" ", 1)[0] + " 2.0e-04"
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run_cli("noise", tmp_path), "onoise_integrated")


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("bench", ["psrr", "noise"])
def test_missing_file_fails(tmp_path, bench):
    assert_refused(run_cli(bench, tmp_path), "cannot read")


def test_missing_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "shaper.regulating", "psrr"], cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=60)
    assert_refused(result, "SIGNOFF_DIR")


def test_unknown_bench_fails(tmp_path):
    result = run_cli("dropout", tmp_path)
    assert result.returncode == 2 and result.stdout == ""


@pytest.mark.parametrize("bench", ["psrr", "noise"])
@pytest.mark.parametrize("damage, message", [
    (lambda line: line.replace("e", "x", 1), "unparsable"),
    (lambda line: line.rsplit(" ", 1)[0], "columns"),
    (lambda line: line.replace(line.split()[1], "nan", 1), "not finite"),
])
def test_garbled_line_fails(tmp_path, bench, damage, message):
    if bench == "psrr":
        write_psrr(tmp_path)
        path = tmp_path / regulating.PSRR_FILE
    else:
        write_noise(tmp_path)
        path = tmp_path / regulating.NOISE_FILE
    lines = path.read_text().splitlines()
    lines[20] = damage(lines[20])
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run_cli(bench, tmp_path), message)


@pytest.mark.parametrize("bench", ["psrr", "noise"])
def test_missing_header_fails(tmp_path, bench):
    write_psrr(tmp_path)
    write_noise(tmp_path)
    path = tmp_path / (regulating.PSRR_FILE if bench == "psrr" else regulating.NOISE_FILE)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    assert_refused(run_cli(bench, tmp_path), "header")


def test_environment_folder_is_read(tmp_path):
    write_psrr(tmp_path)
    result = run_cli("psrr", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
