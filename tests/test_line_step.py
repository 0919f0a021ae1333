import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.decklines import bench_lines

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "line_step.sp"

# The bench's reference readout, at a running value and with the reference dead.
RUNNING = "ireplica 0 replicasense 0.28u\nvreplica replicasense 0 0"
DEAD = "ireplica 0 replicasense 0.01u\nvreplica replicasense 0 0"


def bump(height, centre, width=20e-6):
    return f"{height} * exp(-((time - {centre}) / {width})^2)"


def output(level, *bumps):
    terms = " + ".join([str(level)] + [bump(*b) for b in bumps])
    return f"bout vout 0 v = {terms}"


def run_deck(tmp_path, title, source, timeout=120):
    """ngspice on the bench's deviation lines over a given output; returns the run."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = f"""{title}
{source}
.control
set num_threads=1
tran 1u 6.1m 0 1u
{bench_lines(BENCH, "* DEVIATIONS", "* output and input against time")}
.endc
.end
"""
    (tmp_path / "line.sp").write_text(deck)
    return subprocess.run([ngspice, "-b", "line.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=timeout)


def run_deviations(tmp_path, source):
    result = run_deck(tmp_path, "Line step deviations on a known output", source)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for name in ("line_fall_mv", "line_rise_mv"):
        found = re.findall(rf"^{name} = (\S+)$", result.stdout, flags=re.M)
        assert len(found) <= 1, result.stdout
        if found:
            figures[name] = float(found[0])
    return figures, result.stdout


def test_supply_edges_match_the_windows():
    pwl = re.search(r"^vsupply supply 0 pwl\((.*)\)$", BENCH.read_text(), flags=re.M).group(1).split()
    assert pwl == ["0", "3.6", "100u", "3.6", "101u", "2.5", "3.1m", "2.5", "3.101m", "3.6"]
    assert "tran 1u 6.1m" in BENCH.read_text()


def test_flat_output_reads_zero(tmp_path):
    figures, _ = run_deviations(tmp_path, RUNNING + "\n" + output(1.8))
    assert figures["line_fall_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["line_rise_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("fall, rise", [((20e-3, -5e-3), (-30e-3, 10e-3)),
                                         ((-25e-3, 5e-3), (12e-3, -4e-3))])
def test_larger_excursion_of_each_edge(tmp_path, fall, rise):
    source = output(1.8, (fall[0], 0.2e-3), (fall[1], 1e-3), (rise[0], 3.3e-3), (rise[1], 4e-3))
    figures, _ = run_deviations(tmp_path, RUNNING + "\n" + source)
    assert figures["line_fall_mv"] == pytest.approx(1000 * max(abs(v) for v in fall), rel=0.01)
    assert figures["line_rise_mv"] == pytest.approx(1000 * max(abs(v) for v in rise), rel=0.01)


def test_rise_is_read_from_the_level_before_it(tmp_path):
    # a 3 mV shift of the level after 2 ms, then a 10 mV bump after the rise
    shift = "3e-3 * (1 + tanh((time - 2m) / 50u)) / 2"
    source = RUNNING + f"\nbout vout 0 v = 1.8 + {shift} + {bump(10e-3, 3.3e-3)}"
    figures, stdout = run_deviations(tmp_path, source)
    assert figures["line_rise_mv"] == pytest.approx(10, rel=0.01)
    assert figures["line_fall_mv"] == pytest.approx(3, rel=0.01)
    assert "vout_rise_start_v = 1.803" in stdout


def test_output_out_of_window_before_the_fall(tmp_path):
    shift = "0.3 * (1 + tanh((time - 1m) / 50u)) / 2"
    figures, stdout = run_deviations(tmp_path, RUNNING + f"\nbout vout 0 v = 1.5 + {shift}")
    assert "line_fall_mv" not in figures
    assert "not regulating before the fall" in stdout
    assert figures["line_rise_mv"] == pytest.approx(0, abs=1e-3)


def test_dead_reference_prints_no_figure(tmp_path):
    figures, stdout = run_deviations(tmp_path, DEAD + "\n" + output(1.8, (20e-3, 0.2e-3)))
    assert figures == {}
    assert "not regulating before the fall" in stdout
    assert "not regulating before the rise" in stdout


def test_missing_output_fails(tmp_path):
    result = run_deck(tmp_path, "Line step deviations with no output", RUNNING, timeout=60)
    # ngspice's errors void the run, and no figure carries a number
    assert not re.search(r"^line_(fall|rise)_mv = \S", result.stdout, flags=re.M)
    assert re.search(r"^Error: no such vector as v\(vout\)", result.stdout + result.stderr, flags=re.M)
