import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.decklines import bench_lines

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dc.sp"

# A stand-in regulator: 0.1 ohm of output resistance from 1.8 V, FB 0.3 mV above
# the reference, and VA and GATE falling with the load. Its lead-in point at no
# load sits 50 mV high with 0.18 mA in the output capacitor, as the transient
# fallback left the bench's first point.
STANDIN = """
.subckt standin_core src
rva va src 1k
.ends
.subckt standin_ldo vasrc gatesrc
xcore vasrc standin_core
rgate gate gatesrc 1k
vfb fb 0 1.2003
.ends
bva vasrc 0 v = 2.2 - 7 * i(vsense)
bgate gatesrc 0 v = 2.97 - 6.8 * i(vsense)
xldo vasrc gatesrc standin_ldo
vref vref 0 1.2
bout vout 0 v = {level} - 0.1 * i(vsense) + (i(vsense) < 5e-5 ? 0.05 : 0)
vsense vout loadnode 0
iout loadnode 0 1m
{capacitor}
"""
LEAD_IN = "(i(vsense) < 5e-5 ? 0.18m : 0)"
LEAK = "6p"


def capacitor(extra="0"):
    """The output capacitor's readout, carrying the shunt's leakage, the lead-in's
    current and whatever else is given."""
    return f"vcap vout capnode 0\nbcap capnode 0 i = {LEAK} + {LEAD_IN} + {extra}"


def run_sweep(tmp_path, capacitor_lines, level=1.8, biasok=1):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = f"""Load sweep on a known output
{STANDIN.format(level=level, capacitor=capacitor_lines)}
.control
set num_threads=1
set biasok = {biasok}
{bench_lines(BENCH, "* LOAD SWEEP", ".endc")}
.endc
.end
"""
    (tmp_path / "dc.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "dc.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M):
        assert name not in figures, result.stdout
        figures[name] = float(value)
    return result, figures


def test_figures_of_a_known_output(tmp_path):
    result, figures = run_sweep(tmp_path, capacitor())
    assert result.returncode == 0, result.stdout + result.stderr
    # 0.1 ohm from 0.1 to 50 mA; the lead-in's 50 mV would read 50 mV or more
    assert figures["load_reg_mv"] == pytest.approx(4.99, rel=1e-3)
    assert figures["vout_v"] == pytest.approx(1.8 - 0.1e-3, abs=1e-7)
    assert figures["offset_mv"] == pytest.approx(0.3, rel=1e-3)
    # light load first, heavy load last
    assert figures["va_v_0m1"] == pytest.approx(2.2 - 7 * 0.1e-3, abs=1e-6)
    assert figures["va_v_50m"] == pytest.approx(2.2 - 7 * 50e-3, abs=1e-6)
    assert figures["gate_v_0m1"] == pytest.approx(2.97 - 6.8 * 0.1e-3, abs=1e-6)
    assert figures["gate_v_50m"] == pytest.approx(2.97 - 6.8 * 50e-3, abs=1e-6)
    # the lead-in's 0.18 mA is left out; the leakage is all that remains
    assert figures["cap_current_pa"] == pytest.approx(6, rel=1e-3)


def test_written_curve_starts_at_the_figure_range(tmp_path):
    result, _ = run_sweep(tmp_path, capacitor())
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [[float(value) for value in line.split()]
            for line in (tmp_path / "load_regulation.txt").read_text().splitlines()]
    assert len(rows) == 500
    assert rows[0][0] == pytest.approx(0.1e-3) and rows[-1][0] == pytest.approx(50e-3)
    assert rows[0][1] == pytest.approx(1.8 - 0.1 * 0.1e-3, abs=1e-7)
    assert rows[-1][1] == pytest.approx(1.8 - 0.1 * 50e-3, abs=1e-7)


@pytest.mark.parametrize("extra", ["(abs(i(vsense) - 20e-3) < 5e-5 ? 2n : 0)",
                                   "(abs(i(vsense) - 20e-3) < 5e-5 ? -2n : 0)",
                                   "(i(vsense) > 0.15e-3 && i(vsense) < 0.25e-3 ? 0.18m : 0)"])
def test_point_with_current_in_the_capacitor_is_refused(tmp_path, extra):
    result, figures = run_sweep(tmp_path, capacitor(extra))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "no DC solution" in result.stdout
    assert not {"load_reg_mv", "vout_v", "offset_mv"} & set(figures)
    assert figures["cap_current_pa"] > 1000


def test_current_under_a_nanoampere_passes(tmp_path):
    result, figures = run_sweep(tmp_path, capacitor("(abs(i(vsense) - 20e-3) < 5e-5 ? -0.5n : 0)"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cap_current_pa"] == pytest.approx(494, rel=1e-3)
    assert figures["load_reg_mv"] == pytest.approx(4.99, rel=1e-3)


def test_output_outside_the_window_is_refused(tmp_path):
    result, figures = run_sweep(tmp_path, capacitor(), level=1.65)
    assert "not regulating: output" in result.stdout
    assert "load_reg_mv" not in figures


def test_dead_reference_is_refused(tmp_path):
    result, figures = run_sweep(tmp_path, capacitor(), biasok=0)
    assert "not regulating: reference current" in result.stdout
    assert "load_reg_mv" not in figures


def test_missing_capacitor_readout_fails(tmp_path):
    result, figures = run_sweep(tmp_path, "")
    assert not {"load_reg_mv", "vout_v", "offset_mv", "cap_current_pa"} & set(figures)
    assert "no DC check: the output capacitor's current was not read" in result.stdout
    assert re.search(r"^Error: ", result.stdout + result.stderr, flags=re.M)
