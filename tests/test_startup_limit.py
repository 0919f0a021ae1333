import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.decklines import bench_lines

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "startup_load.sp"

# The bench's reference readout, at a running value and with the reference dead.
RUNNING = "ireplica 0 replicasense 0.28u\nvreplica replicasense 0 0"
DEAD = "ireplica 0 replicasense 0.01u\nvreplica replicasense 0 0"
OUTPUT = "bout vout 0 v = 1.8 * (1 - exp(-time / 0.2m))"
THRESHOLD = "bthreshold xldo.xcore.xlimit_threshold 0 v = v(refsource) / 4"
# 2 V for a microsecond at 2 us, as at the end of the hold, which must not count
GLITCH = "2 * exp(-((time - 2u) / 0.5u)^2)"
FIGURES = ("vout_v", "sense_peak_v", "threshold_v", "sense_excess_mv")


def settled(level):
    """A level reached within 20 us."""
    return f"{level} * (1 + tanh((time - 10u) / 2u)) / 2"


def sense(base, *bumps):
    """A sense node on a base expression, with the glitch and bumps of (height, centre)."""
    terms = [base, GLITCH]
    terms += [f"{height} * exp(-((time - {centre}) / 10u)^2)" for height, centre in bumps]
    return "bsense xldo.xcore.xlimit_sense 0 v = " + " + ".join(terms)


def run_limit(tmp_path, ramp, *lines):
    """ngspice on the bench's own transient and readings over given nodes."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    circuit = "\n".join(lines)
    deck = f"""Start-up limit readings on known nodes
.param vdd=2.5 vref=1.2 ramp={ramp}
{bench_lines(BENCH, "vrefsource", "rref")}
{circuit}
.control
set num_threads=1
{bench_lines(BENCH, "tran ", "let ibias")}
{bench_lines(BENCH, "let ibias", ".endc")}
.endc
.end
"""
    (tmp_path / "limit.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "limit.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", result.stdout, flags=re.M)
        assert len(found) <= 1, result.stdout
        if found:
            figures[name] = float(found[0])
    return result, figures


# KNOWN ANSWERS

def test_limit_that_acts_passes_the_output(tmp_path):
    result, figures = run_limit(tmp_path, "1u", RUNNING, OUTPUT, THRESHOLD, sense(settled(0.25), (0.11, 60e-6)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["vout_v"] == pytest.approx(1.8, abs=1e-4)
    assert figures["sense_peak_v"] == pytest.approx(0.36, abs=1e-3)
    assert figures["threshold_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["sense_excess_mv"] == pytest.approx(60, abs=1)


@pytest.mark.parametrize("first, second", [(0.05, 0.08), (0.08, 0.05)])
def test_excess_reads_the_larger_bump(tmp_path, first, second):
    node = sense(settled(0.25), (first, 100e-6), (second, 300e-6))
    result, figures = run_limit(tmp_path, "1u", RUNNING, OUTPUT, THRESHOLD, node)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["sense_excess_mv"] == pytest.approx(30, abs=1)
    assert "vout_v" in figures


def test_excess_is_taken_against_the_ramping_threshold(tmp_path):
    # The sense node follows the ramp at 0.8 of the threshold and ends at 0.24 V,
    # below the final 0.3 V. Halfway up the 1 ms ramp it is lifted to 0.2 V, where
    # the threshold is 0.15 V.
    node = sense("0.2 * v(refsource)", (0.08, 0.5e-3))
    result, figures = run_limit(tmp_path, "1m", RUNNING, OUTPUT, THRESHOLD, node)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["sense_excess_mv"] == pytest.approx(50, abs=1)
    assert figures["sense_peak_v"] == pytest.approx(0.24, abs=1e-3)
    assert figures["vout_v"] == pytest.approx(1.8, abs=1e-4)


# FIGURES THAT ARE WITHHELD

def test_limit_that_never_acts_refuses_the_output(tmp_path):
    # the glitch at the end of the hold passes the threshold by far, but comes before the window
    result, figures = run_limit(tmp_path, "1u", RUNNING, OUTPUT, THRESHOLD, sense(settled(0.25)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "vout_v" not in figures
    assert figures["sense_peak_v"] == pytest.approx(0.25, abs=1e-4)
    assert figures["sense_excess_mv"] == pytest.approx(-50, abs=0.1)
    assert "limit never acted: the sense node stayed 50" in result.stdout


def test_dead_reference_prints_no_output(tmp_path):
    result, figures = run_limit(tmp_path, "1u", DEAD, OUTPUT, THRESHOLD, sense(settled(0.25), (0.11, 60e-6)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "vout_v" not in figures
    assert "not regulating: reference current" in result.stdout


def test_missing_sense_node_fails(tmp_path):
    result, figures = run_limit(tmp_path, "1u", RUNNING, OUTPUT, THRESHOLD)
    # ngspice's errors void the run, and no figure carries a number
    assert "vout_v" not in figures
    assert re.search(r"no such vector", result.stdout + result.stderr)
