import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from shaper import loopgain, stability
from test_loopgain import write_pair

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "operating_points.cir"
DECK = ROOT / "benches" / "stability.sp"
# vout, GATE and the three rectifiers, voltage run then current run
IDLE = [1.8003, 2.0700, 0.110, 0.120, 0.050, 1.8004, 2.0702, 0.115, 0.118, 0.051]


def write_points(folder, values):
    lines = [" ".join(stability.POINTS_HEADER)] + [f"{value:.9e} {value:.9e}" for value in values]
    (folder / stability.POINTS_FILE).write_text("\n".join(lines) + "\n")


def changed(index, value, values=IDLE):
    values = list(values)
    values[index] = value
    return values


def run_cli(folder):
    return subprocess.run([sys.executable, "-m", "shaper.stability", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def deck_fragment():
    """The deck's readout of both operating points, up to the end of the regulating branch."""
    text = DECK.read_text()
    start = text.index("  * BOTH OPERATING POINTS")
    return text[start:text.index("\nelse", start)]


# KNOWN ANSWERS

def test_deck_readout_through_ngspice(tmp_path):
    # the dividers give 0.9, 0.7, 0.1, 0.2 and 0.05 V at 1 V, and twice that in the current run
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / CASE.name).write_text(CASE.read_text().replace("$fragment", deck_fragment()))
    result = subprocess.run([ngspice, "-b", CASE.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    voltage_run, current_run = stability.operating_points(tmp_path / stability.POINTS_FILE)
    expected = dict(zip(stability.NAMES, [0.9, 0.7, 0.1, 0.2, 0.05]))
    assert voltage_run == pytest.approx(expected, rel=1e-6)
    assert current_run == pytest.approx({name: 2 * value for name, value in expected.items()}, rel=1e-6)


@pytest.mark.parametrize("values", [IDLE, IDLE[5:] + IDLE[:5]])
def test_idle_loop_prints_its_figures(tmp_path, values):
    # the highest rectifier, 0.12 V, read in either run
    write_pair(tmp_path, gm=20e-3)
    write_points(tmp_path, values)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    assert list(printed) == ["pm_deg", "loop_gain_db", "ugf_hz", "phase_floor_deg", "phase_floor_hz",
                             "recovery_rectifier_v"]
    assert float(printed["recovery_rectifier_v"]) == pytest.approx(0.12, abs=1e-4)
    assert float(printed["loop_gain_db"]) == pytest.approx(20 * stability.np.log10(1000), abs=0.01)


@pytest.mark.parametrize("index, text", [
    (3, "down rectifier stands at 0.620 V at the voltage run's"),
    (7, "up rectifier stands at 0.620 V at the current run's"),
    (9, "pull-down rectifier stands at 0.620 V at the current run's"),
])
def test_conducting_rectifier_refuses_the_loop(tmp_path, index, text):
    write_pair(tmp_path, gm=20e-3)
    write_points(tmp_path, changed(index, 0.62))
    result = run_cli(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert text in result.stderr


def test_rectifier_limit_is_exclusive(tmp_path):
    write_points(tmp_path, changed(4, stability.IDLE_V))
    with pytest.raises(stability.PointError):
        stability.check(tmp_path)
    write_points(tmp_path, changed(4, stability.IDLE_V - 1e-3))
    assert stability.check(tmp_path) == pytest.approx(stability.IDLE_V - 1e-3)


@pytest.mark.parametrize("index, offset, name", [
    (0, -0.7e-3, "vout"), (5, -0.7e-3, "vout"), (1, 7e-3, "gate"), (6, 7e-3, "gate"),
])
def test_points_apart_refuse_the_loop(tmp_path, index, offset, name):
    # the transient fallback at no load: 0.7 mV low at the output, 7 mV high at GATE, in either run
    write_points(tmp_path, changed(index, IDLE[index] + offset))
    with pytest.raises(stability.PointError, match=f"at {name}, over"):
        stability.check(tmp_path)


def test_points_within_the_limits_pass(tmp_path):
    values = changed(5, IDLE[0] + stability.AGREE_VOUT * 0.9)
    values = changed(6, IDLE[1] - stability.AGREE_GATE * 0.9, values)
    write_points(tmp_path, values)
    assert stability.check(tmp_path) == pytest.approx(0.12)


# INPUTS THAT CANNOT BE READ

def test_missing_readout_fails(tmp_path):
    write_pair(tmp_path, gm=20e-3)
    result = run_cli(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("values", [IDLE[:9], IDLE + [0.1]])
def test_wrong_count_fails(tmp_path, values):
    write_points(tmp_path, values)
    with pytest.raises(loopgain.LoopGainError, match="values, expected 10"):
        stability.check(tmp_path)


def test_garbled_readout_fails(tmp_path):
    write_points(tmp_path, IDLE)
    path = tmp_path / stability.POINTS_FILE
    path.write_text(path.read_text().replace("1.100000000e-01", "1.1x0e-01", 1))
    with pytest.raises(loopgain.LoopGainError, match="unparsable"):
        stability.check(tmp_path)
    path.write_text("index value\n0.1 0.1\n0.2 0.2\n")
    with pytest.raises(loopgain.LoopGainError, match="header"):
        stability.check(tmp_path)
