import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shaper import loopgain, stability
from test_loopgain import write_pair

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "rectifier_op.cir"
DECK = ROOT / "benches" / "stability.sp"
IDLE = [0.11, 0.12, 0.05, 0.115, 0.118, 0.051]


def write_rectifiers(folder, values):
    lines = [" ".join(stability.RECOVERY_HEADER)] + [f"{value:.6e} {value:.6e}" for value in values]
    (folder / stability.RECOVERY_FILE).write_text("\n".join(lines) + "\n")


def run_cli(folder):
    return subprocess.run([sys.executable, "-m", "shaper.stability", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def deck_fragment():
    """The deck's rectifier readout, from its heading to the end of the regulating branch."""
    text = DECK.read_text()
    start = text.index("  * RECOVERY AT BOTH OPERATING POINTS")
    return text[start:text.index("\nelse", start)]


# KNOWN ANSWERS

def test_deck_readout_through_ngspice(tmp_path):
    # the dividers give 0.1, 0.2 and 0.05 V at 1 V, and twice that in the second run
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / CASE.name).write_text(CASE.read_text().replace("$fragment", deck_fragment()))
    result = subprocess.run([ngspice, "-b", CASE.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    voltages = stability.rectifier_voltages(tmp_path / stability.RECOVERY_FILE)
    assert voltages == pytest.approx([0.1, 0.2, 0.05, 0.2, 0.4, 0.1], rel=1e-6)


@pytest.mark.parametrize("values", [IDLE, IDLE[::-1]])
def test_idle_loop_prints_its_figures(tmp_path, values):
    # the highest of the six, 0.12 V, in either run
    write_pair(tmp_path, gm=20e-3)
    write_rectifiers(tmp_path, values)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    assert list(printed) == ["pm_deg", "loop_gain_db", "ugf_hz", "phase_floor_deg", "phase_floor_hz",
                             "recovery_rectifier_v"]
    assert float(printed["recovery_rectifier_v"]) == pytest.approx(0.12, abs=1e-4)
    assert float(printed["loop_gain_db"]) == pytest.approx(20 * np.log10(1000), abs=0.01)


@pytest.mark.parametrize("position, run", [(1, "voltage"), (4, "current")])
def test_conducting_rectifier_refuses_the_loop(tmp_path, position, run):
    # one rectifier at 0.62 V, at either operating point, voids an otherwise good loop
    values = list(IDLE)
    values[position] = 0.62
    write_pair(tmp_path, gm=20e-3)
    write_rectifiers(tmp_path, values)
    result = run_cli(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"0.620 V at the {run} run's operating point" in result.stderr
    with pytest.raises(stability.RecoveryActive):
        stability.measure(tmp_path)


def test_limit_is_exclusive(tmp_path):
    write_rectifiers(tmp_path, IDLE[:5] + [stability.IDLE_V])
    with pytest.raises(stability.RecoveryActive):
        stability.idle(tmp_path)
    write_rectifiers(tmp_path, IDLE[:5] + [stability.IDLE_V - 1e-3])
    assert stability.idle(tmp_path) == pytest.approx(stability.IDLE_V - 1e-3)


# INPUTS THAT CANNOT BE READ

def test_missing_readout_fails(tmp_path):
    write_pair(tmp_path, gm=20e-3)
    result = run_cli(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("values", [IDLE[:5], IDLE + [0.1]])
def test_wrong_count_fails(tmp_path, values):
    write_rectifiers(tmp_path, values)
    with pytest.raises(loopgain.LoopGainError, match="rectifier voltages"):
        stability.idle(tmp_path)


def test_garbled_readout_fails(tmp_path):
    write_rectifiers(tmp_path, IDLE)
    path = tmp_path / stability.RECOVERY_FILE
    path.write_text(path.read_text().replace("1.100000e-01", "1.1x0e-01", 1))
    with pytest.raises(loopgain.LoopGainError, match="unparsable"):
        stability.idle(tmp_path)
    path.write_text("index value\n0.1 0.1\n0.2 0.2\n")
    with pytest.raises(loopgain.LoopGainError, match="header"):
        stability.idle(tmp_path)
