import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.decklines import bench_lines

ROOT = Path(__file__).resolve().parent.parent
NOLOAD = ROOT / "benches" / "noload_release.sp"
SHORT = ROOT / "benches" / "short_release.sp"

# The benches' reference readout, at a running value and with the reference dead.
RUNNING = "ireplica 0 replicasense 0.28u\nvreplica replicasense 0 0"
DEAD = "ireplica 0 replicasense 0.01u\nvreplica replicasense 0 0"
FIGURES = ("peak_v", "vout_v", "vout_min_v", "vout_max_v")


def bump(height, centre, width=0.1e-3):
    return f"{height} * exp(-((time - {centre}) / {width})^2)"


def output(level, *bumps):
    terms = " + ".join([str(level)] + [bump(*b) for b in bumps])
    return f"bout vout 0 v = {terms}"


def run_readings(tmp_path, bench, source):
    """ngspice on a bench's own transient and readings over a given output."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    extra = bench_lines(SHORT, "vshort", "bshort") if bench == SHORT else ""
    deck = f"""Release readings on a known output
{extra}
{source}
.control
set num_threads=1
{bench_lines(bench, "tran ", "* READINGS")}
{bench_lines(bench, "* READINGS", ".endc")}
.endc
.end
"""
    (tmp_path / "release.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "release.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", result.stdout, flags=re.M)
        assert len(found) <= 1, result.stdout
        if found:
            figures[name] = float(found[0])
    return result, figures


# EDGES AND WINDOWS

def test_noload_release_edge_matches_the_window():
    text = NOLOAD.read_text()
    assert "vloadlevel loadlevel 0 pwl(0 50m 20u 50m 21u 0)" in text
    assert "tran 1u 25.021m 0 5u" in text
    assert "from=0.521m to=25.021m" in text


def test_short_release_edge_matches_the_window():
    text = SHORT.read_text()
    assert "vshort shortctl 0 pwl(0 0 20u 0 21u 1 1.021m 1 1.022m 0)" in text
    assert "tran 0.1u 26.022m 0 5u" in text
    assert "from=1.522m to=26.022m" in text


# KNOWN ANSWERS

@pytest.mark.parametrize("dip, rise", [((-20e-3, 5e-3), (25e-3, 15e-3)),
                                        ((-25e-3, 15e-3), (20e-3, 5e-3))])
def test_noload_release_window(tmp_path, dip, rise):
    # 40 mV at 0.2 ms and -50 mV at 0.4 ms come before the window
    source = output(1.8, (40e-3, 0.2e-3, 50e-6), (-50e-3, 0.4e-3, 20e-6), dip, rise)
    result, figures = run_readings(tmp_path, NOLOAD, RUNNING + "\n" + source)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["peak_v"] == pytest.approx(1.84, abs=1e-4)
    assert figures["vout_min_v"] == pytest.approx(1.8 + dip[0], abs=1e-4)
    assert figures["vout_max_v"] == pytest.approx(1.8 + rise[0], abs=1e-4)


def test_noload_release_window_reaches_25_ms(tmp_path):
    source = output(1.8, (-10e-3, 24.9e-3, 50e-6), (12e-3, 24.7e-3, 50e-6))
    result, figures = run_readings(tmp_path, NOLOAD, RUNNING + "\n" + source)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["vout_min_v"] == pytest.approx(1.79, abs=1e-4)
    assert figures["vout_max_v"] == pytest.approx(1.812, abs=1e-4)


@pytest.mark.parametrize("dip, rise", [((-20e-3, 5e-3), (25e-3, 15e-3)),
                                        ((-25e-3, 15e-3), (20e-3, 5e-3))])
def test_short_release_window(tmp_path, dip, rise):
    # the short pulls the output to 0.2 V, and the release peaks 45 mV high at
    # 1.2 ms, before the window; the output is 1.81 V at the 3 ms reading
    short = "-1.6 * (1 + tanh((time - 40u) / 5u)) / 2 * (1 - tanh((time - 1.02m) / 5u)) / 2"
    source = output(1.8, (45e-3, 1.2e-3, 50e-6), (10e-3, 4.022e-3, 0.3e-3), dip, rise)
    source = source.replace("v = 1.8", f"v = 1.8 + {short}")
    result, figures = run_readings(tmp_path, SHORT, RUNNING + "\n" + source)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["peak_v"] == pytest.approx(1.845, abs=1e-4)
    assert figures["vout_v"] == pytest.approx(1.81, abs=1e-4)
    assert figures["vout_min_v"] == pytest.approx(1.8 + dip[0], abs=1e-4)
    assert figures["vout_max_v"] == pytest.approx(1.8 + rise[0], abs=1e-4)


@pytest.mark.parametrize("bench, start", [(NOLOAD, 0.521e-3), (SHORT, 1.522e-3)])
def test_window_reads_the_output_at_its_start(tmp_path, bench, start):
    # A peak 0.12 ms before the window falls 0.33 mV per us where the window
    # opens, so the first 5 us step inside would read up to 1.7 mV low.
    centre = start - 0.121e-3
    result, figures = run_readings(tmp_path, bench, RUNNING + "\n" + output(1.8, (60e-3, centre)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["vout_max_v"] == pytest.approx(1.8 + 60e-3 * math.exp(-1.21 ** 2), abs=5e-5)


# FIGURES THAT ARE WITHHELD

@pytest.mark.parametrize("bench", [NOLOAD, SHORT])
def test_output_out_of_window_before_the_edge(tmp_path, bench):
    source = "bout vout 0 v = 1.5 + 0.3 * (1 + tanh((time - 100u) / 10u)) / 2"
    result, figures = run_readings(tmp_path, bench, RUNNING + "\n" + source)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == {}
    assert "not regulating: output 1.5 V before" in result.stdout


@pytest.mark.parametrize("bench", [NOLOAD, SHORT])
def test_dead_reference_prints_no_figure(tmp_path, bench):
    result, figures = run_readings(tmp_path, bench, DEAD + "\n" + output(1.8))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == {}
    assert "not regulating: reference current" in result.stdout


@pytest.mark.parametrize("bench", [NOLOAD, SHORT])
def test_missing_output_fails(tmp_path, bench):
    result, figures = run_readings(tmp_path, bench, RUNNING)
    # ngspice's errors void the run, and no figure carries a number
    assert figures == {}
    assert re.search(r"^Error: no such vector as v\(vout\)", result.stdout + result.stderr, flags=re.M)
