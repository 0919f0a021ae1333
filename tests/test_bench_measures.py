import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent / "cases" / "meas_in_loop.cir"


def run_loop(folder, last_stop):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = DECK.read_text().replace("$stoplast", last_stop)
    (folder / DECK.name).write_text(text)
    result = subprocess.run([ngspice, "-b", DECK.name], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_every_pass_measured(tmp_path):
    # 1 kOhm and 1 nF: the pole is at 159.2 kHz
    stdout = run_loop(tmp_path, "100meg")
    figures = re.findall(r"^f_pole_hz = (\S+)$", stdout, flags=re.M)
    assert len(figures) == 1
    assert float(figures[0]) == pytest.approx(159.2e3, rel=0.01)


def test_failed_later_pass_withholds_the_figure(tmp_path):
    # The second pass stops at 1 kHz, below the pole. Its meas fails, and the
    # first pass's value must not come out as the figure.
    stdout = run_loop(tmp_path, "1k")
    assert "f_pole_hz" not in stdout
    assert "loop: a measure found no crossing" in stdout
