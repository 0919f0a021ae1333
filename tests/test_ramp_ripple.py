import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.decklines import bench_lines

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dropout_ramp.sp"

# The output in dropout follows the bench's input sweep, 0.3 V about 1.5 V.
SWEEP = "vsweep sweep 0 sin(1.5 0.3 83.333 0 0 90)"


def run_ripple(tmp_path, source):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = f"""Ripple filter of the dropout sweep bench on a known output
{source}
{bench_lines(BENCH, "* RIPPLE FILTER", "rsecond", through=True)}
.control
set num_threads=1
tran 0.2u 12m 0 0.2u
{bench_lines(BENCH, "meas tran ripple_high", "meas tran ripple_low", through=True)}
{bench_lines(BENCH, "let ripple_mv", "let ripple_mv", through=True)}
echo "ramp_ripple_mv = $&ripple_mv"
.endc
.end
"""
    (tmp_path / "ripple.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "ripple.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^ramp_ripple_mv = (\S+)$", result.stdout, flags=re.M)
    assert len(found) == 1, result.stdout
    return float(found[0])


def burst(name, amplitude, start):
    """A 100 kHz burst of the given amplitude under a 2 ms Hann window."""
    return (f"b{name} {name} 0 v = {amplitude} * sin(2*pi*100k*time)"
            f" * (time > {start}) * (time < {start + 2e-3})"
            f" * (0.5 - 0.5*cos(2*pi*(time - {start})/2m))")


def test_sweep_alone_reads_no_ripple(tmp_path):
    assert run_ripple(tmp_path, SWEEP + "\nbout vout 0 v = v(sweep)") < 0.05


def test_burst_reads_its_peak_to_peak(tmp_path):
    source = "\n".join([SWEEP, burst("ring", 1e-3, 4e-3), "bout vout 0 v = v(sweep) + v(ring)"])
    assert run_ripple(tmp_path, source) == pytest.approx(2.0, rel=0.1)


@pytest.mark.parametrize("first, second", [(0.5e-3, 2e-3), (2e-3, 0.5e-3)])
def test_larger_of_two_bursts(tmp_path, first, second):
    source = "\n".join([SWEEP, burst("early", first, 2e-3), burst("late", second, 8e-3),
                        "bout vout 0 v = v(sweep) + v(early) + v(late)"])
    assert run_ripple(tmp_path, source) == pytest.approx(2000 * max(first, second), rel=0.1)


def test_missing_output_fails(tmp_path):
    deck = f"Ripple filter with no output\n{bench_lines(BENCH, '* RIPPLE FILTER', 'rsecond', through=True)}\n.end\n"
    (tmp_path / "ripple.sp").write_text(deck)
    result = subprocess.run([shutil.which("ngspice"), "-b", "ripple.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert "ramp_ripple_mv" not in result.stdout
    assert re.search(r"error|not found|undefined|singular", result.stdout + result.stderr, flags=re.I)
