import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shaper import loopgain

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "loop_two_pole.cir"
FREQUENCY = np.logspace(-1, 9, 201)

# TWO-POLE DECK VALUES
DC_GAIN = 20e-6 * 1e6 * 1e-3 * 50e3   # both stages, output node loaded by rin
POLE_1 = 1 / (2 * np.pi * 1e6 * 15.9155e-9)
POLE_2 = 1 / (2 * np.pi * 50e3 * 159.155e-12)


def two_pole_margin():
    """Crossover and phase margin of the deck, solved in closed form."""
    a = 1 / (POLE_1 * POLE_2) ** 2
    b = 1 / POLE_1 ** 2 + 1 / POLE_2 ** 2
    c = 1 - DC_GAIN ** 2
    ugf = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - np.degrees(np.arctan(ugf / POLE_1) + np.arctan(ugf / POLE_2))
    return ugf, pm


def run_deck(folder, stage2_gm="1m"):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = DECK.read_text()
    text, count = re.subn(r"^\.param stage2_gm=\S+$", f".param stage2_gm={stage2_gm}",
                          text, flags=re.M)
    assert count == 1
    deck = folder / DECK.name
    deck.write_text(text)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def bilateral_runs(frequency, gm=1e-3, resistance=100e3, capacitance=1e-9, load=100e3):
    """Probe readings of a VCCS into R||C at VOUT, with SENSE loaded by a resistor.

    The true loop gain is gm times the two impedances in parallel. Voltage
    injection alone reads about twice that when resistance equals load.
    """
    driving = resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)
    sense = 1 / (1 + gm * driving + driving / load)
    voltage_run = {"v(vout)": sense - 1, "v(sense)": sense, "i(vprobe)": -sense / load}
    node = 1 / (1 / load + gm + 1 / driving)
    current_run = {"v(vout)": node, "v(sense)": node, "i(vprobe)": (gm + 1 / driving) * node}
    expected = gm * driving * load / (driving + load)
    return voltage_run, current_run, expected


def write_run(path, frequency, vectors):
    lines = [" ".join(loopgain.HEADER)]
    for k, value in enumerate(frequency):
        fields = [value]
        for name in loopgain.VECTORS:
            fields += [vectors[name][k].real, vectors[name][k].imag]
        lines.append(" ".join(f"{field:.15e}" for field in fields))
    path.write_text("\n".join(lines) + "\n")


def write_pair(folder, frequency=FREQUENCY, **values):
    voltage_run, current_run, _ = bilateral_runs(frequency, **values)
    write_run(folder / loopgain.VOLTAGE_FILE, frequency, voltage_run)
    write_run(folder / loopgain.CURRENT_FILE, frequency, current_run)


def run_cli(*arguments, environment=None):
    env = dict(os.environ, **(environment or {}))
    return subprocess.run([sys.executable, "-m", "shaper.loopgain", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=env, timeout=60)


def figures(stdout):
    pairs = re.findall(r"^(\w+) = (\S+)$", stdout, flags=re.M)
    assert [name for name, _ in pairs] == ["pm_deg", "loop_gain_db", "ugf_hz", "phase_floor_deg",
                                           "phase_floor_hz"], stdout
    return {name: float(value) for name, value in pairs}


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# LOOP OF IDEAL STAGES

def test_two_pole_loop_through_ngspice(tmp_path):
    stdout = run_deck(tmp_path)
    operating_point = float(re.search(r"^v\(vout\) = (\S+)", stdout, flags=re.M).group(1))
    assert operating_point == pytest.approx(1.2 * DC_GAIN / (1 + DC_GAIN), rel=1e-6)

    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    measured = figures(result.stdout)
    ugf, pm = two_pole_margin()
    assert abs(pm - 65.6) < 0.1
    assert measured["pm_deg"] == pytest.approx(pm, abs=1.0)
    assert measured["loop_gain_db"] == pytest.approx(20 * np.log10(DC_GAIN), abs=0.5)
    assert measured["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    # the phase falls steadily, so its floor is the phase at the crossover
    assert measured["phase_floor_deg"] == pytest.approx(pm - 180, abs=1.0)
    assert measured["phase_floor_hz"] == pytest.approx(ugf, rel=0.02)


def test_positive_feedback_reads_negative_margin(tmp_path):
    run_deck(tmp_path, stage2_gm="-1m")
    result = run_cli(environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    measured = figures(result.stdout)
    ugf, pm = two_pole_margin()
    assert measured["pm_deg"] == pytest.approx(pm - 180, abs=1.0)
    assert measured["loop_gain_db"] == pytest.approx(20 * np.log10(DC_GAIN), abs=0.5)
    assert measured["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert measured["phase_floor_deg"] == pytest.approx(pm - 360, abs=1.0)


def test_fragment_in_docstring_matches_deck():
    def fragment(text):
        start = text.index("* LOOP-GAIN PROBE")
        end = text.index(".endc", start) + len(".endc")
        return [line.strip() for line in text[start:end].splitlines()]

    assert fragment(loopgain.__doc__) == fragment(DECK.read_text())


# ARITHMETIC ON SYNTHETIC LOOP GAIN

def test_single_pole_margin():
    gain = 100 / (1 + 1j * FREQUENCY / 1e3)
    pm, dc_gain, ugf = loopgain.margins(FREQUENCY, gain)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(9999))), abs=0.05)
    assert dc_gain == pytest.approx(40.0, abs=0.01)
    assert ugf == pytest.approx(1e3 * np.sqrt(9999), rel=0.005)

    pm, dc_gain, ugf = loopgain.margins(FREQUENCY, -gain)
    assert pm == pytest.approx(-np.degrees(np.arctan(np.sqrt(9999))), abs=0.05)


@pytest.mark.parametrize("start", [179.9, -179.9])
def test_positive_feedback_phase_starts_at_minus_180(start):
    phase = np.radians(start - np.linspace(0, 90, 50))
    assert loopgain.unwrapped_phase(np.exp(1j * phase))[0] == pytest.approx(-180.1 if start > 0 else -179.9)


def test_double_injection_combination():
    voltage_run, current_run, expected = bilateral_runs(FREQUENCY)
    _, gain = loopgain.loop_gain((FREQUENCY, voltage_run), (FREQUENCY, current_run))
    np.testing.assert_allclose(gain, expected, rtol=1e-9)
    voltage_only = -voltage_run["v(vout)"] / voltage_run["v(sense)"]
    assert abs(voltage_only[0] / expected[0]) > 1.9


@pytest.mark.parametrize("first_pm, second_pm", [(30.0, 60.0), (60.0, 30.0)])
def test_worst_of_two_crossings(first_pm, second_pm):
    x = np.log10(FREQUENCY)
    magnitude = 30 - 10 * (x - 4) ** 2
    x_first, x_second = 4 - np.sqrt(3), 4 + np.sqrt(3)
    phase = (first_pm - 180) + (second_pm - first_pm) * (x - x_first) / (x_second - x_first)
    gain = 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))

    found = loopgain.crossings(FREQUENCY, gain)
    assert len(found) == 2
    pm, _, ugf = loopgain.margins(FREQUENCY, gain)
    assert pm == pytest.approx(30.0, abs=0.1)
    worst = x_first if first_pm < second_pm else x_second
    assert ugf == pytest.approx(10 ** worst, rel=0.01)


# PHASE FLOOR

def lag_lead(pole_hz, zero_hz, poles, zeros, dc_gain, upper_pole_hz):
    """T with a pole and a zero of given orders, then one more pole; its phase in closed form."""
    gain = dc_gain * (1 + 1j * FREQUENCY / zero_hz) ** zeros / (1 + 1j * FREQUENCY / pole_hz) ** poles
    gain = gain / (1 + 1j * FREQUENCY / upper_pole_hz)
    phase = np.degrees(zeros * np.arctan(FREQUENCY / zero_hz) - poles * np.arctan(FREQUENCY / pole_hz)
                       - np.arctan(FREQUENCY / upper_pole_hz))
    return gain, phase


def test_floor_of_a_shaping_dip():
    # A double pole at 1 Hz and a zero at 100 Hz: the phase, atan(f/z) - 2 atan(f/p),
    # is least where f^2 = z p (2z - p) / (z - 2p).
    gain, _ = lag_lead(1.0, 100.0, 2, 1, 1e5, 1e6)
    least = np.sqrt(100 * (200 - 1) / (100 - 2))
    expected = np.degrees(np.arctan(least / 100) - 2 * np.arctan(least) - np.arctan(least / 1e6))
    assert expected == pytest.approx(-163.9, abs=0.1)
    floor, where = loopgain.phase_floor(FREQUENCY, gain)
    assert floor == pytest.approx(expected, abs=0.1)
    assert where == pytest.approx(least, rel=0.07)


def test_conditionally_stable_floor_is_below_minus_180():
    # Three poles at 1 Hz and two zeros at 1 kHz take the phase down to about
    # -250 deg and back while |T| is far above unity, and the loop crosses over
    # near 1 MHz with 89 deg of margin. np.angle alone would read +110 deg there.
    gain, phase = lag_lead(1.0, 1e3, 3, 2, 1e12, 1e8)
    above = np.abs(gain) >= 1
    assert phase[above].min() < -240
    floor, _ = loopgain.phase_floor(FREQUENCY, gain)
    assert floor == pytest.approx(phase[above].min(), abs=0.01)
    pm, _, _ = loopgain.margins(FREQUENCY, gain)
    assert pm == pytest.approx(89.3, abs=0.2)


def test_floor_ignores_phase_above_the_crossover():
    # the phase keeps falling past the crossover, where it must not count
    gain = 1e3 / ((1 + 1j * FREQUENCY / 10) * (1 + 1j * FREQUENCY / 1e6) ** 2)
    pm, _, ugf = loopgain.margins(FREQUENCY, gain)
    floor, where = loopgain.phase_floor(FREQUENCY, gain)
    assert loopgain.unwrapped_phase(gain)[-1] < -260
    assert floor == pytest.approx(pm - 180, abs=1e-9)
    assert where == pytest.approx(ugf, rel=1e-9)


@pytest.mark.parametrize("depths", [(-150.0, -170.0), (-170.0, -150.0)])
def test_deeper_of_two_dips(depths):
    x = np.log10(FREQUENCY)
    magnitude = 100 - 20 * (x + 1)
    phase = -90 + (depths[0] + 90) * np.exp(-((x - 1) / 0.3) ** 2) + (depths[1] + 90) * np.exp(
        -((x - 3) / 0.3) ** 2)
    gain = 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))
    floor, where = loopgain.phase_floor(FREQUENCY, gain)
    assert floor == pytest.approx(-170.0, abs=0.01)
    assert where == pytest.approx(10.0 if depths[0] < depths[1] else 1e3, rel=1e-6)


def test_floor_of_a_loop_below_unity_fails():
    gain = 0.5 / (1 + 1j * FREQUENCY / 10)
    with pytest.raises(loopgain.LoopGainError, match="below unity"):
        loopgain.phase_floor(FREQUENCY, gain)


def test_floor_through_cli_on_a_dip(tmp_path):
    gain, _ = lag_lead(1.0, 100.0, 2, 1, 1e5, 1e6)
    sense = 1 / (1 + gain)
    voltage_run = {"v(vout)": sense - 1, "v(sense)": sense, "i(vprobe)": np.zeros_like(sense)}
    # an ideal current-injection run with Ti infinite: no current leaves SENSE
    current_run = {"v(vout)": np.full_like(sense, 1.0), "v(sense)": np.full_like(sense, 1.0),
                   "i(vprobe)": np.ones_like(sense)}
    write_run(tmp_path / loopgain.VOLTAGE_FILE, FREQUENCY, voltage_run)
    write_run(tmp_path / loopgain.CURRENT_FILE, FREQUENCY, current_run)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    measured = figures(result.stdout)
    assert measured["phase_floor_deg"] == pytest.approx(-163.9, abs=0.15)
    assert measured["loop_gain_db"] == pytest.approx(20 * np.log10(1e5 / 1.01), abs=0.01)


# LOW-FREQUENCY FLOOR

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset_db", [0.5, -0.5])
def test_floor_on_single_pole(sign, offset_db):
    gain = sign * 10 ** ((loopgain.FLOOR_DB + offset_db) / 20) / (1 + 1j * FREQUENCY / 10)
    if offset_db < 0:
        with pytest.raises(loopgain.LoopGainError, match="not regulating"):
            loopgain.regulating(FREQUENCY, gain)
        return
    assert loopgain.regulating(FREQUENCY, gain) == pytest.approx(loopgain.FLOOR_DB + 0.5, abs=0.01)
    pm, _, _ = loopgain.margins(FREQUENCY, gain)
    assert (pm > 0) == (sign > 0)


@pytest.mark.parametrize("rising", [False, True])
def test_floor_reads_the_lowest_frequency(rising):
    # 20 dB of lead or lag between 1 and 10 Hz, read at 100 Hz, then a pole at 1 kHz
    low, high = 10 ** ((loopgain.FLOOR_DB - 10) / 20), 10 ** ((loopgain.FLOOR_DB + 10) / 20)
    if rising:
        gain = low * (1 + 1j * FREQUENCY) / (1 + 1j * FREQUENCY / 10)
    else:
        gain = high * (1 + 1j * FREQUENCY / 10) / (1 + 1j * FREQUENCY)
    gain = gain / (1 + 1j * FREQUENCY / 1e3)
    assert abs(gain[60]) == pytest.approx(high if rising else low, rel=0.02)
    if rising:
        with pytest.raises(loopgain.LoopGainError, match="not regulating"):
            loopgain.regulating(FREQUENCY, gain)
    else:
        assert loopgain.regulating(FREQUENCY, gain) == pytest.approx(loopgain.FLOOR_DB + 10, abs=0.05)


def test_floor_of_a_dead_loop():
    gain = np.zeros(len(FREQUENCY), dtype=complex)
    with pytest.raises(loopgain.LoopGainError, match="not regulating"):
        loopgain.regulating(FREQUENCY, gain)


@pytest.mark.parametrize("offset_db", [0.5, -0.5])
def test_floor_through_cli(tmp_path, offset_db):
    # the synthetic loop is gm times 50 kOhm at DC
    write_pair(tmp_path, gm=10 ** ((loopgain.FLOOR_DB + offset_db) / 20) / 50e3)
    result = run_cli(tmp_path)
    if offset_db < 0:
        assert_fails(result, "not regulating")
        assert f"{loopgain.FLOOR_DB - 0.5:.1f} dB" in result.stderr
        return
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["loop_gain_db"] == pytest.approx(loopgain.FLOOR_DB + 0.5, abs=0.01)


# INPUT FAULTS

def test_synthetic_pair_through_cli(tmp_path):
    write_pair(tmp_path, gm=20e-3)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    measured = figures(result.stdout)
    assert measured["loop_gain_db"] == pytest.approx(20 * np.log10(1000), abs=0.01)


def test_missing_file_fails(tmp_path):
    write_pair(tmp_path)
    (tmp_path / loopgain.CURRENT_FILE).unlink()
    assert_fails(run_cli(tmp_path), "cannot read")


def test_missing_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "shaper.loopgain"], cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=60)
    assert_fails(result, "SIGNOFF_DIR")


@pytest.mark.parametrize("damage, message", [
    (lambda line: line.replace("e", "x", 1), "unparsable"),
    (lambda line: line.rsplit(" ", 1)[0], "columns"),
    (lambda line: line.replace(line.split()[3], "nan", 1), "not finite"),
])
def test_garbled_line_fails(tmp_path, damage, message):
    write_pair(tmp_path)
    path = tmp_path / loopgain.VOLTAGE_FILE
    lines = path.read_text().splitlines()
    lines[40] = damage(lines[40])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_cli(tmp_path), message)


def test_missing_header_fails(tmp_path):
    write_pair(tmp_path)
    path = tmp_path / loopgain.CURRENT_FILE
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    assert_fails(run_cli(tmp_path), "header")


def test_different_grids_fail(tmp_path):
    write_pair(tmp_path)
    voltage_run, _, _ = bilateral_runs(FREQUENCY * 1.001)
    write_run(tmp_path / loopgain.VOLTAGE_FILE, FREQUENCY * 1.001, voltage_run)
    assert_fails(run_cli(tmp_path), "grids")


def test_swapped_files_fail(tmp_path):
    write_pair(tmp_path)
    voltage, current = tmp_path / loopgain.VOLTAGE_FILE, tmp_path / loopgain.CURRENT_FILE
    text = voltage.read_text()
    voltage.write_text(current.read_text())
    current.write_text(text)
    assert_fails(run_cli(tmp_path), "probe voltage")


def test_no_unity_crossing_fails(tmp_path):
    write_pair(tmp_path, gm=1e-6)
    assert_fails(run_cli(tmp_path), "never crosses unity")
