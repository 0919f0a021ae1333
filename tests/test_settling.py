import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shaper import settling
from tests.decklines import bench_lines

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "load_step.sp"

# LOAD STEP OF THE BENCH
SAMPLE = 0.5e-6
TIME = np.arange(20045) * SAMPLE
STEP, RELEASE, END, EDGE = TIME[40], TIME[10042], TIME[-1], 2 * SAMPLE
LIGHT, HEAVY = 1e-3, 50e-3
LATE = settling.RECOVERY - SAMPLE   # start of each deviation window, from the start of the response
VOUT_LIGHT, VOUT_HEAVY = 1.7995, 1.7960


def step_load(time=TIME, corners=(STEP, RELEASE)):
    first, second = corners
    return np.interp(time, [0, first, first + EDGE, second, second + EDGE, END],
                     [LIGHT, LIGHT, HEAVY, HEAVY, LIGHT, LIGHT])


def response(hold_error, release_error, time=TIME):
    """Output at the final values plus the given errors, from the first sample after each edge starts."""
    vout = np.full(len(time), VOUT_LIGHT)
    hold = (time > STEP) & (time <= RELEASE)
    after = time > RELEASE
    vout[hold] = VOUT_HEAVY + hold_error(time[hold] - STEP - SAMPLE)
    vout[after] = VOUT_LIGHT + release_error(time[after] - RELEASE - SAMPLE)
    return vout


def exponential(amplitude, tau):
    return lambda t: amplitude * np.exp(-t / tau)


def bump(amplitude, centre, width):
    return lambda t: amplitude * np.exp(-((t - centre) / width) ** 2)


def total(*parts):
    return lambda t: sum(part(t) for part in parts)


def write_case(folder, vout, load=None, time=TIME, finals=((LIGHT, VOUT_LIGHT), (HEAVY, VOUT_HEAVY))):
    load = step_load(time) if load is None else load
    lines = [" ".join(settling.WAVEFORM_HEADER)]
    lines += [f"{t:.10e} {v:.10e} {i:.10e}" for t, v, i in zip(time, vout, load)]
    (folder / settling.WAVEFORM_FILE).write_text("\n".join(lines) + "\n")
    lines = [" ".join(settling.FINAL_HEADER)] + [f"{i:.10e} {v:.10e}" for i, v in finals]
    (folder / settling.FINAL_FILE).write_text("\n".join(lines) + "\n")


def run_cli(*arguments, environment=None):
    env = dict(os.environ, **(environment or {}))
    return subprocess.run([sys.executable, "-m", "shaper.settling", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=env, timeout=60)


def figures(stdout):
    pairs = re.findall(r"^(\w+) = (\S+)$", stdout, flags=re.M)
    assert [name for name, _ in pairs] == ["settling_ms", "release_settling_ms", "release_overshoot_mv",
                                           "step_deviation_mv", "release_deviation_mv",
                                           "release_peak_mv"], stdout
    return {name: float(value) for name, value in pairs}


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def decided(folder):
    measured, undecided = settling.measure(folder)
    assert undecided == {}
    return measured


def settled_case(folder):
    write_case(folder, response(exponential(-40e-3, 0.5e-3), exponential(30e-3, 0.8e-3)))


# KNOWN ANSWERS

def test_exponential_settling(tmp_path):
    settled_case(tmp_path)
    measured = decided(tmp_path)
    assert measured["settling_ms"] == pytest.approx(0.5 * np.log(40 / 2) + 5e-4, rel=1e-4)
    assert measured["release_settling_ms"] == pytest.approx(0.8 * np.log(30 / 2) + 5e-4, rel=1e-4)
    assert measured["release_overshoot_mv"] == pytest.approx(30.0, abs=1e-6)


def test_exponential_deviations(tmp_path):
    settled_case(tmp_path)
    measured = decided(tmp_path)
    assert measured["step_deviation_mv"] == pytest.approx(40 * np.exp(-LATE / 0.5e-3), rel=1e-6)
    assert measured["release_deviation_mv"] == pytest.approx(30 * np.exp(-LATE / 0.8e-3), rel=1e-6)
    # the peak is taken from the output at the release, not from the light-load value
    before = VOUT_HEAVY - 40e-3 * np.exp(-(RELEASE - STEP - SAMPLE) / 0.5e-3)
    assert measured["release_peak_mv"] == pytest.approx((VOUT_LIGHT + 30e-3 - before) * 1e3, rel=1e-6)


def test_exponential_settling_through_cli(tmp_path):
    settled_case(tmp_path)
    result = run_cli(environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    measured = figures(result.stdout)
    assert measured["settling_ms"] == pytest.approx(1.4984, abs=2e-4)
    assert measured["release_settling_ms"] == pytest.approx(2.1669, abs=2e-4)
    assert measured["release_overshoot_mv"] == pytest.approx(30.0, abs=0.01)
    assert measured["step_deviation_mv"] == pytest.approx(36.230, abs=0.002)
    assert measured["release_deviation_mv"] == pytest.approx(28.199, abs=0.002)
    assert measured["release_peak_mv"] == pytest.approx(33.502, abs=0.002)


def test_edges_start_at_the_old_level():
    time = np.arange(1001) * 0.1e-6
    load = np.interp(time, [0, 20e-6, 21e-6, 60e-6, 61e-6, 100e-6], [LIGHT, LIGHT, HEAVY, HEAVY, LIGHT, LIGHT])
    step, release = settling.edges(time, load)
    assert step == pytest.approx(20e-6, abs=1e-12)
    assert release == pytest.approx(60e-6, abs=1e-12)


def test_output_inside_the_band_reads_zero():
    time = np.linspace(0, 1e-3, 101)
    vout = 1.8 + 1e-3 * np.sin(time / 1e-4)
    assert settling.settling_time(time, vout, 0, 1e-3, 1.8) == 0.0


# WORST AND LAST

@pytest.mark.parametrize("first, second", [(-10e-3, 4e-3), (-4e-3, 10e-3), (10e-3, -4e-3)])
def test_settling_reads_the_last_exit(tmp_path, first, second):
    hold = total(bump(first, 0.5e-3, 0.1e-3), bump(second, 2e-3, 0.1e-3))
    write_case(tmp_path, response(hold, exponential(30e-3, 0.8e-3)))
    expected = SAMPLE + 2e-3 + 0.1e-3 * np.sqrt(np.log(abs(second) / settling.BAND))
    assert decided(tmp_path)["settling_ms"] == pytest.approx(expected * 1e3, rel=1e-3)


@pytest.mark.parametrize("first, second", [(20e-3, 35e-3), (35e-3, 20e-3)])
def test_overshoot_reads_the_larger_peak(tmp_path, first, second):
    # a deeper dip between the peaks must not count
    release = total(bump(first, 0.3e-3, 0.05e-3), bump(-50e-3, 1e-3, 0.05e-3),
                    bump(second, 1.7e-3, 0.05e-3))
    write_case(tmp_path, response(exponential(-40e-3, 0.5e-3), release))
    measured = decided(tmp_path)
    assert measured["release_overshoot_mv"] == pytest.approx(35.0, abs=0.05)
    assert measured["release_settling_ms"] == pytest.approx(
        5e-4 + 1.7 + 0.05 * np.sqrt(np.log(second / settling.BAND)), rel=1e-4)


@pytest.mark.parametrize("first, second", [(-12e-3, 25e-3), (25e-3, -12e-3), (12e-3, -25e-3)])
def test_deviation_reads_the_larger_excursion(tmp_path, first, second):
    # the edge itself, 80 mV in the first 10 us, lies before the window
    hold = total(exponential(-80e-3, 2e-6), bump(first, 1e-3, 0.1e-3), bump(second, 3e-3, 0.1e-3))
    release = total(exponential(60e-3, 2e-6), bump(second, 1e-3, 0.1e-3), bump(first, 3e-3, 0.1e-3))
    write_case(tmp_path, response(hold, release))
    measured = decided(tmp_path)
    assert measured["step_deviation_mv"] == pytest.approx(25.0, abs=1e-3)
    assert measured["release_deviation_mv"] == pytest.approx(25.0, abs=1e-3)
    assert measured["release_peak_mv"] == pytest.approx(60 + 3.5, abs=1e-3)


def test_deviation_windows_end_and_start_at_the_release(tmp_path):
    # a hold that has settled must not read the release, and the release must not read the hold
    write_case(tmp_path, response(exponential(-1e-3, 2e-6), exponential(30e-3, 0.8e-3)))
    measured = decided(tmp_path)
    assert measured["step_deviation_mv"] < 0.01
    assert measured["release_deviation_mv"] == pytest.approx(30 * np.exp(-LATE / 0.8e-3), rel=1e-6)

    write_case(tmp_path, response(exponential(-40e-3, 0.5e-3), exponential(1e-3, 2e-6)))
    measured = decided(tmp_path)
    assert measured["step_deviation_mv"] == pytest.approx(40 * np.exp(-LATE / 0.5e-3), rel=1e-6)
    assert measured["release_deviation_mv"] < 0.01


def test_final_values_are_not_swapped(tmp_path):
    # an output that settles to the light-load value during the hold has not settled
    write_case(tmp_path, response(lambda t: np.full_like(t, VOUT_LIGHT - VOUT_HEAVY),
                                  exponential(30e-3, 0.8e-3)))
    measured, undecided = settling.measure(tmp_path)
    assert "settling_ms" not in measured
    assert "has not settled" in undecided["settling_ms"]
    assert measured["step_deviation_mv"] == pytest.approx((VOUT_LIGHT - VOUT_HEAVY) * 1e3, rel=1e-6)


# FIGURES THAT CANNOT BE MEASURED

def withheld(result, reasons):
    """The run succeeds, prints every other figure and says why each named one is withheld."""
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    for name, reason in reasons.items():
        assert name not in printed
        assert re.search(rf"^settling: {name} withheld: .*{reason}", result.stdout, flags=re.M)
    assert len(printed) == 6 - len(reasons)


def test_hold_too_short_to_settle_is_withheld(tmp_path):
    write_case(tmp_path, response(exponential(-40e-3, 2e-3), exponential(30e-3, 0.8e-3)))
    result = run_cli(tmp_path)
    withheld(result, {"settling_ms": "has not settled"})
    # 40 mV decaying with 2 ms is 39.0 mV 50 us after the step
    assert float(re.search(r"^step_deviation_mv = (\S+)$", result.stdout, flags=re.M).group(1)) == \
        pytest.approx(40 * np.exp(-LATE / 2e-3), rel=1e-4)


def test_release_too_short_to_settle_is_withheld(tmp_path):
    write_case(tmp_path, response(exponential(-40e-3, 0.5e-3), exponential(30e-3, 3e-3)))
    withheld(run_cli(tmp_path), {"release_settling_ms": "has not settled"})


def test_output_rising_at_the_end_is_withheld(tmp_path):
    write_case(tmp_path, response(exponential(-40e-3, 0.5e-3), lambda t: -1e-3 + 0.2 * t))
    withheld(run_cli(tmp_path), {"release_overshoot_mv": "still rising",
                                 "release_peak_mv": "still rising"})


@pytest.mark.parametrize("load", [
    np.interp(TIME, [0, STEP, STEP + EDGE, END], [LIGHT, LIGHT, HEAVY, HEAVY]),
    np.where((TIME > 1e-3) & (TIME < 2e-3), LIGHT, step_load()),
    np.full(len(TIME), LIGHT),
])
def test_wrong_edges_fail(tmp_path, load):
    write_case(tmp_path, response(exponential(-40e-3, 0.5e-3), exponential(30e-3, 0.8e-3)), load=load)
    assert_fails(run_cli(tmp_path), "edges")


def test_release_too_close_to_the_end_fails(tmp_path):
    # the run ends 40 us after the release, before its deviation window opens
    time = TIME[TIME <= RELEASE + 40e-6]
    vout = response(exponential(-40e-3, 0.5e-3), exponential(30e-3, 2e-6))[:len(time)]
    write_case(tmp_path, vout, load=step_load(time), time=time)
    assert_fails(run_cli(tmp_path), "does not cover")


def test_deviation_reads_the_output_at_the_window_start():
    # a line falling 1 mV per us in 10 us samples: the window opens at 5 us,
    # where it is 15 mV high, and the first sample inside reads only 10 mV
    time = np.array([0, 10e-6, 20e-6])
    vout = 1.8 + np.array([20e-3, 10e-3, 0])
    assert settling.deviation(time, vout, 5e-6, 20e-6, 1.8) == pytest.approx(15e-3, rel=1e-9)


def test_release_before_step_fails(tmp_path):
    load = LIGHT + HEAVY - step_load()
    write_case(tmp_path, response(exponential(-40e-3, 0.5e-3), exponential(30e-3, 0.8e-3)), load=load)
    assert_fails(run_cli(tmp_path), "expected one step up followed by one release")


def test_load_without_a_dc_point_fails(tmp_path):
    write_case(tmp_path, response(exponential(-40e-3, 0.5e-3), exponential(30e-3, 0.8e-3)),
               finals=((LIGHT, VOUT_LIGHT), (20e-3, VOUT_HEAVY)))
    assert_fails(run_cli(tmp_path), "no DC point")


def test_regulator_out_of_regulation_fails(tmp_path):
    write_case(tmp_path, response(exponential(-40e-3, 0.5e-3), exponential(30e-3, 0.8e-3)),
               finals=((LIGHT, VOUT_LIGHT), (HEAVY, 1.2)))
    assert_fails(run_cli(tmp_path), "not regulating")


# INPUT FAULTS

@pytest.mark.parametrize("name", [settling.WAVEFORM_FILE, settling.FINAL_FILE])
def test_missing_file_fails(tmp_path, name):
    settled_case(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(run_cli(tmp_path), "cannot read")


@pytest.mark.parametrize("name", [settling.WAVEFORM_FILE, settling.FINAL_FILE])
def test_empty_file_fails(tmp_path, name):
    settled_case(tmp_path)
    (tmp_path / name).write_text("")
    assert_fails(run_cli(tmp_path), "is empty")


@pytest.mark.parametrize("damage, message", [
    (lambda line: line.replace("e", "x", 1), "unparsable"),
    (lambda line: line.rsplit(" ", 1)[0], "columns"),
    (lambda line: line.replace(line.split()[1], "nan", 1), "not finite"),
])
@pytest.mark.parametrize("name", [settling.WAVEFORM_FILE, settling.FINAL_FILE])
def test_garbled_line_fails(tmp_path, name, damage, message):
    settled_case(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[1] = damage(lines[1])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_cli(tmp_path), message)


@pytest.mark.parametrize("name", [settling.WAVEFORM_FILE, settling.FINAL_FILE])
def test_truncated_file_fails(tmp_path, name):
    settled_case(tmp_path)
    path = tmp_path / name
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    assert_fails(run_cli(tmp_path), "fewer than two rows")


@pytest.mark.parametrize("name", [settling.WAVEFORM_FILE, settling.FINAL_FILE])
def test_missing_header_fails(tmp_path, name):
    settled_case(tmp_path)
    path = tmp_path / name
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    assert_fails(run_cli(tmp_path), "header")


def test_time_going_back_fails(tmp_path):
    settled_case(tmp_path)
    path = tmp_path / settling.WAVEFORM_FILE
    lines = path.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_cli(tmp_path), "not increasing")


def test_missing_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "shaper.settling"], cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=60)
    assert_fails(result, "SIGNOFF_DIR")


# BENCH FILES THROUGH NGSPICE

def test_bench_files_on_a_known_output(tmp_path):
    # An ideal 1.8 V source behind 0.1 ohm at DC and 1 ohm above 160 Hz, where
    # 1 mH shunts the 1 ohm: the drop of a 49 mA step is 49 mV and decays in 1 ms.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = f"""Load step files of the bench on a known output
vsource source 0 1.8
rdc source middle 0.1
rac middle vout 1
lac middle vout 1m
cout vout 0 4.7u
{bench_lines(BENCH, "iout", "iout", through=True)}
{bench_lines(BENCH, ".save", ".save", through=True)}
.control
set num_threads=1
{bench_lines(BENCH, "set wr_singlescale", "wrdata load_step_dc.txt", through=True)}
{bench_lines(BENCH, "* HOLD AND RELEASE", "wrdata load_step.txt", through=True)}
.endc
.end
"""
    (tmp_path / "load_step.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "load_step.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    finals = settling.read_final(tmp_path / settling.FINAL_FILE)
    assert finals == pytest.approx({LIGHT: 1.8 - 0.1 * LIGHT, HEAVY: 1.8 - 0.1 * HEAVY})
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    measured = figures(result.stdout)
    assert measured["settling_ms"] == pytest.approx(np.log(49 / 2), rel=0.005)
    assert measured["release_settling_ms"] == pytest.approx(np.log(49 / 2), rel=0.005)
    assert measured["release_overshoot_mv"] == pytest.approx(49, rel=0.05)
    assert measured["step_deviation_mv"] == pytest.approx(49 * np.exp(-0.05), rel=0.02)
    assert measured["release_deviation_mv"] == pytest.approx(49 * np.exp(-0.05), rel=0.02)
    # the release starts 4.9 mV plus the hold's last 0.33 mV below the light-load value
    assert measured["release_peak_mv"] - measured["release_overshoot_mv"] == pytest.approx(
        4.9 + 49 * np.exp(-5), abs=0.02)
