import json
import math
import shutil
import subprocess
import time
from concurrent import futures
from pathlib import Path

import numpy as np
import pytest

from shaper import model, modelbench, rawfile

CASES = Path(__file__).resolve().parent / "cases" / "model"
FIXTURES = Path(__file__).resolve().parent / "fixtures"
BOLTZMANN = 1.380649e-23


def stage(**changes):
    """A hand-sized regulator: flat gains, a weak-inversion pass device."""
    load = np.geomspace(1e-4, 50e-3, 40)
    values = dict(
        corner="test", vin=3.3, beta=2 / 3, divider_resistance=45e3, divider_sigma=1e-3,
        load=load, gate=2.8 - 0.05 * np.log(load / 1e-4), amp_gain=np.full(40, 3000.0),
        follower_gain=np.full(40, 1.0), pass_gm=(load + 40e-6) / 0.035, pass_gds=np.full(40, 1e-12),
        amp_mid=10.0, shaping_zero_hz=200.0, va_pole_hz=200e3, gate_pole_hz=20e6,
        offset_systematic=-0.3e-3, offset_sigma=4e-3, core_supply_gain=1.2, pass_supply_gain=1.0,
        reference_current=60e-9, reference_resistance=10e3,
        noise_frequency=np.geomspace(10, 100e3, 81), noise_groups={})
    values.update(changes)
    return model.Parameters(**values)


# KNOWN ANSWERS
def test_load_regulation_of_weak_inversion_pass_device():
    # dV = integral of dI / (beta A gm) with gm = (I + 40 uA) / (n Ut)
    p = stage()
    expected = 0.035 / (2 / 3 * 3000) * math.log((50e-3 + 40e-6) / (1e-4 + 40e-6))
    assert model.load_regulation(p) == pytest.approx(expected, rel=1e-3)


def test_load_regulation_halves_with_twice_the_gain():
    low = model.load_regulation(stage())
    high = model.load_regulation(stage(amp_gain=np.full(40, 6000.0)))
    assert high == pytest.approx(low / 2, rel=1e-3)


def test_loop_gain_dc_by_hand():
    p = stage(pass_gds=np.full(40, 1e-3))
    gm = (50e-3 + 40e-6) / 0.035
    expected = 2 / 3 * 3000 * gm / (1e-3 + 1 / 45e3)
    assert model.loop_gain_dc(p, 50e-3) == pytest.approx(expected, rel=1e-6)


def test_line_regulation_sign():
    # the core lifts GATE faster than the pass device needs, so the output falls
    p = stage()
    assert model.line_regulation(p) == pytest.approx((1.0 - 1.2) / (2 / 3 * 3000), rel=1e-6)
    assert model.line_regulation(stage(core_supply_gain=0.8)) > 0


def test_forward_response_asymptotes():
    p = stage()
    assert abs(model.forward_response(p, 1e-6)) == pytest.approx(3000, rel=1e-4)
    # between the zero and the VA pole the gain is the mid-band gain
    assert abs(model.forward_response(p, 20e3)) == pytest.approx(10, rel=0.02)
    assert abs(model.forward_response(p, 200.0)) == pytest.approx(10 * math.sqrt(2), rel=0.02)


def test_noise_transfer_ends():
    p = stage()
    assert model.noise_transfer(p, 10.0) == pytest.approx(1.5, rel=1e-3)
    gain = abs(model.loop_gain(p, 10e6))
    assert gain < 0.1
    assert model.noise_transfer(p, 10e6) == pytest.approx(gain / (2 / 3), rel=0.1)


def test_integrated_white_and_flicker_noise():
    frequency = np.geomspace(10, 100e3, 41)
    white = np.full(41, 1e-16)
    assert model.integrated_noise(frequency, white) == pytest.approx(math.sqrt(1e-16 * (100e3 - 10)), rel=1e-9)
    flicker = 1e-14 * 10 / frequency
    assert model.integrated_noise(frequency, flicker) == pytest.approx(math.sqrt(1e-13 * math.log(1e4)), rel=1e-9)


def test_error_budget_by_hand():
    p = stage()
    terms, worst, rss = model.error_budget(p)
    assert terms["systematic_offset"] == pytest.approx(0.3e-3 * 1.5)
    assert terms["reference_load"] == pytest.approx(60e-9 * 10e3 * 1.5)
    assert terms["offset_mismatch"] == pytest.approx(3 * 4e-3 * 1.5)
    assert terms["divider_mismatch"] == pytest.approx(3 * 1e-3 * 1.8)
    assert terms["line_regulation"] == pytest.approx(0.2 / 2000 * 1.1)
    assert worst == pytest.approx(sum(terms.values()))
    assert rss == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())))
    assert rss < worst


def test_case_of_a_corner_run():
    # parameters written by the model bench at ff_hot, with its printed figures
    p = model.read_parameters(CASES / "parameters_ff_hot.json")
    assert model.load_regulation(p) * 1e3 == pytest.approx(0.683558, rel=1e-5)
    assert model.total_noise(p) * 1e6 == pytest.approx(109.507, rel=1e-5)
    assert model.error_budget(p)[0]["reference_load"] * 1e3 == pytest.approx(1.27131, rel=1e-5)
    assert model.error_budget(p)[2] * 1e3 == pytest.approx(17.1206, rel=1e-5)


# LARGEST CONTRIBUTORS, BOTH ORDERS
@pytest.mark.parametrize("order", [("sinks", "tails"), ("tails", "sinks")])
def test_contributors_ranked_in_either_order(order):
    frequency = np.geomspace(10, 100e3, 41)
    densities = {"sinks": np.full(41, 4e-16), "tails": np.full(41, 1e-16)}
    p = stage(noise_frequency=frequency, noise_groups={name: densities[name] for name in order})
    ranked = model.noise_contributors(p)
    assert [name for name, _ in ranked] == ["sinks", "tails"]
    assert ranked[0][1] == pytest.approx(2 * ranked[1][1], rel=1e-9)


# MISSING AND GARBLED INPUT
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text((CASES / "parameters_ff_hot.json").read_text()[:500])
    with pytest.raises(ValueError):
        model.read_parameters(path)


@pytest.mark.parametrize("change", [{"beta": None}, {"amp_gain": [1.0, 2.0]}, {"offset_sigma": float("nan")},
                                    {"shaping": 1.0}, {"beta": 1.5}, {"reference_current": None},
                                    {"reference_current": -50e-9}, {"reference_resistance": 0.0}])
def test_bad_parameter_fails(tmp_path, change):
    data = json.loads((CASES / "parameters_ff_hot.json").read_text())
    for key, value in change.items():
        if value is None:
            del data[key]
        else:
            data[key] = value
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model.read_parameters(path)


def test_noise_outside_the_band_fails():
    frequency = np.geomspace(100, 100e3, 31)
    with pytest.raises(ValueError):
        model.integrated_noise(frequency, np.full(31, 1e-16))


def test_load_outside_the_table_fails():
    with pytest.raises(ValueError):
        model.load_regulation(stage(), light=1e-5)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(modelbench.BenchError):
        modelbench.read_table(tmp_path / "absent.txt", 2)
    (tmp_path / "garbled.txt").write_text((CASES / "garbled_table.txt").read_text())
    with pytest.raises(modelbench.BenchError):
        modelbench.read_table(tmp_path / "garbled.txt", 2)
    (tmp_path / "short.txt").write_text("1 2 3\n4 5 6\n7 8 9\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.read_table(tmp_path / "short.txt", 2)


def test_figures_missing_from_ngspice_output_fail():
    figures = modelbench.parse_figures((CASES / "ngspice_output.txt").read_text())
    assert figures == {"ratio": pytest.approx(0.666902), "resistance": pytest.approx(45916.1)}
    modelbench.require(figures, ("ratio",), "divider")
    with pytest.raises(modelbench.BenchError):
        modelbench.require(figures, ("ratio", "gate_op"), "divider")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed for the readout")
@pytest.mark.parametrize("load", [20e6, 10e6])
def test_reference_readout_through_ngspice(tmp_path, load):
    # 1.2 V through 10 kOhm into the load: the current into the load, and the source resistance
    circuit = (CASES / "reference_load.cir").read_text().replace("{rload}", f"{load:g}")
    deck = tmp_path / "reference_load.cir"
    deck.write_text(circuit + ".control\nop\n" + modelbench.REFERENCE_READOUT + ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, text=True)
    figures = modelbench.parse_figures(result.stdout)
    assert figures["reference_current"] == pytest.approx(1.2 / (10e3 + load), rel=1e-3)
    assert figures["reference_resistance"] == pytest.approx(10e3, rel=1e-9)


def test_offset_against_the_reference_pin():
    # 50 nA through 10 kOhm puts the pin 0.5 mV below the 1.2 V source
    assert modelbench.pin_offset(1.2003, 1.2, 50e-9, 10e3) == pytest.approx(0.8e-3, rel=1e-9)
    assert modelbench.pin_offset(1.1997, 1.2, 50e-9, 10e3) == pytest.approx(0.2e-3, rel=1e-9)
    assert modelbench.pin_offset(1.2003, 1.2, 0.0, 10e3) == pytest.approx(0.3e-3, rel=1e-9)


def test_reference_load_in_the_budget():
    # twice the current or twice the source resistance doubles the term, and a larger beta shrinks it
    base = model.error_budget(stage())[0]["reference_load"]
    assert model.error_budget(stage(reference_current=120e-9))[0]["reference_load"] == pytest.approx(2 * base)
    assert model.error_budget(stage(reference_resistance=20e3))[0]["reference_load"] == pytest.approx(2 * base)
    assert model.error_budget(stage(beta=0.8))[0]["reference_load"] == pytest.approx(60e-9 * 10e3 / 0.8)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\tfrequency\n"
                     b"\t1\tonoise_spectrum\tvoltage\nBinary:\n" + bytes(16))
    with pytest.raises(ValueError):
        rawfile.read(path)
    path.write_text("not a raw file\n")
    with pytest.raises(ValueError):
        rawfile.read(path)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed to write a raw file")
def test_resistor_noise_from_a_raw_file(tmp_path):
    # 1 kOhm and 9 kOhm in series to ground: each adds 4kTR scaled by its divider
    deck = (CASES / "two_resistors.cir").read_text()
    (tmp_path / "two_resistors.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "two_resistors.cir"], cwd=tmp_path, check=True, capture_output=True)
    noise = rawfile.read(tmp_path / "noise.raw")
    devices = modelbench.device_densities(noise)
    assert set(devices) == {"r1", "r2"}
    temperature = 300.15
    top = math.sqrt(4 * BOLTZMANN * temperature * 1e3) * 0.9
    bottom = math.sqrt(4 * BOLTZMANN * temperature * 9e3) * 0.1
    assert devices["r1"][0] == pytest.approx(top, rel=1e-3)
    assert devices["r2"][0] == pytest.approx(bottom, rel=1e-3)


# DEVICE GROUPS
@pytest.mark.parametrize("pins, group", [
    (["xamp_fold1", "FB", "xamp_tail1", "xamp_tail1"], "input pair"),
    (["xamp_tail2", "xamp_refslow", "xamp_fold2", "xamp_tail2"], "input pair"),
    (["xamp_tail1", "IBN", "VIN", "VIN"], "tails"),
    (["VIN", "IBN", "xamp_tail2", "VIN"], "tails"),
    (["xamp_tail2", "xamp_tail1", "VSS"], "degeneration"),
    (["VSS", "xamp_nbias", "xamp_fold2", "VSS"], "sinks"),
    (["va", "xamp_ncasc", "xamp_fold2", "VSS"], "cascodes"),
    (["va", "xamp_mirror", "VIN", "VIN"], "mirror"),
    (["xamp_shape", "xamp_mirror"], "shaping"),
    (["xamp_refslow", "VREF", "VSS"], "soft start"),
    (["xamp_arefd", "xamp_refslow", "xamp_atail", "VSS"], "detector"),
    (["GATE", "va", "xbuffer_x", "GATE"], "buffer"),
    (["xamp_nbias", "xamp_nbias", "VSS", "VSS"], "core bias"),
    (["dropout", "xlimit_error", "VSS", "VSS"], "current limit"),
    (["VIN", "xlimit_error", "va", "VSS"], "current limit"),
    (["xlimit_ctail", "IBN", "VIN", "VIN"], "current limit"),
    (["xamp_shape", "xamp_xrecovery_down", "VSS", "VSS"], "recovery"),
    (["xamp_xrecovery_down", "va", "xamp_xrecovery_tail", "VIN"], "recovery"),
    (["xamp_mirror", "xamp_xrecovery_downsource", "VIN", "VIN"], "recovery"),
    (["xamp_fbside", "FB", "xamp_atail", "VSS"], "detector"),
    (["xamp_fbside", "xamp_fbside", "VIN", "VIN"], "detector"),
])
def test_core_groups(pins, group):
    assert modelbench.core_group(pins) == group


def test_unknown_core_device_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.device_group("n.xcore.x999.nsg13_hv_pmos", {"x1": ["a", "b", "c", "d"]})


# HEADER AND CROSSINGS
def test_mismatch_header():
    header = (FIXTURES / "header_ss_cold.spice").read_text()
    text = modelbench.mismatch_header(header, 7)
    assert "cornerMOShv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text
    assert "cornerDIO.lib dio_ss\n" in text
    assert ".option seed=7" in text and ".option seed=1" not in text
    with pytest.raises(modelbench.BenchError):
        modelbench.mismatch_header(".temp 27\n", 1)


def test_rising_and_falling_crossings():
    x = np.linspace(0, 4, 5)
    up_down = np.array([0.0, 2.0, 4.0, 2.0, 0.0])
    assert modelbench.crossing(x, up_down, 3.0) == pytest.approx(1.5)
    with pytest.raises(modelbench.BenchError):
        modelbench.crossing(x[:3], up_down[2::-1], 3.0)

    # a pole at 10 Hz, read in log-log: 1/sqrt(10) of the DC level falls at 31.6 Hz
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    magnitude = np.array([100.0, 100.0, 10.0, 1.0])
    assert modelbench.falling_crossing(frequency, magnitude, 100 / math.sqrt(10)) == pytest.approx(
        math.sqrt(1000), rel=1e-9)
    with pytest.raises(modelbench.BenchError):
        modelbench.falling_crossing(frequency, magnitude[::-1], 50.0)


# FREQUENCY RESPONSE
def test_output_impedance_with_bypass_by_hand():
    p = stage(esr=1e-6, cbyp=2.2e-6, bypass_esr=5e-3)
    frequency = 1e6
    s = 2j * math.pi * frequency
    capacitors = 1 / (1e-6 + 1 / (s * 4.7e-6)) + 1 / (5e-3 + 1 / (s * 2.2e-6))
    expected = 1 / (1e-12 + 1 / 45e3 + capacitors)
    assert model.output_impedance(p, frequency) == pytest.approx(expected, rel=1e-9)
    # with no bypass the capacitor alone is left
    plain = model.output_impedance(stage(esr=1e-6), frequency)
    assert plain == pytest.approx(1 / (1e-12 + 1 / 45e3 + 1 / (1e-6 + 1 / (s * 4.7e-6))), rel=1e-9)
    assert abs(plain) / abs(model.output_impedance(p, frequency)) == pytest.approx(6.9 / 4.7, rel=0.01)


def test_negative_bypass_fails():
    with pytest.raises(ValueError):
        stage(cbyp=-1e-9)


def test_model_crossover_by_hand():
    # With the VA and gate poles far out, T is beta A_mid gm / (s C) above the
    # shaping zero, so it crosses over at beta A_mid gm / (2 pi C) with 90 deg.
    p = stage(esr=1e-6, va_pole_hz=1e12, gate_pole_hz=1e12)
    gm = (50e-3 + 40e-6) / 0.035
    crossover = 2 / 3 * 10 * gm / (2 * math.pi * 4.7e-6)
    transistor = {"ugf_hz": crossover, "pm_deg": 90.0, "loop_gain_db": 100.0}
    figures = modelbench.response_report(p, transistor)
    assert figures["crossover_model_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["crossover_error_pct"] < 1
    assert figures["pm_model_deg"] == pytest.approx(90.0, abs=0.2)
    assert figures["loop_gain_stability_model_db"] == pytest.approx(
        20 * math.log10(model.loop_gain_dc(p, 50e-3)), rel=1e-12)
    assert figures["loop_gain_stability_transistor_db"] == 100.0


@pytest.mark.parametrize("scale, offset", [(1.1, 4.0), (1 / 1.1, -4.0)])
def test_response_errors_are_magnitudes_in_both_orders(scale, offset):
    p = stage(esr=1e-6, va_pole_hz=1e12, gate_pole_hz=1e12)
    model_figures = modelbench.response_report(p, {"ugf_hz": 1.0, "pm_deg": 0.0, "loop_gain_db": 0.0})
    transistor = {"ugf_hz": model_figures["crossover_model_hz"] * scale,
                  "pm_deg": model_figures["pm_model_deg"] + offset, "loop_gain_db": 100.0}
    figures = modelbench.response_report(p, transistor)
    assert figures["crossover_error_pct"] == pytest.approx(abs(1 / scale - 1) * 100, rel=1e-9)
    assert figures["pm_error_deg"] == pytest.approx(4.0, abs=1e-9)


def test_stability_header_takes_the_stability_input():
    header = (FIXTURES / "header_ss_cold.spice").read_text() + ".param vdd=3.3\n.param vref=1.2\n"
    text = modelbench.stability_header(header)
    assert ".param vdd=3.3" not in text
    assert ".param vref=1.2" in text
    assert text.splitlines()[-1] == ".param vdd=2.5 iload=0.05 esr=0 cbyp=0"
    assert text.count("vdd=") == 1


def test_load_regulation_share_of_a_blank_transistor_figure_fails():
    p = stage()
    with pytest.raises(modelbench.BenchError):
        modelbench.report(p, {"amp_dc": 3000.0}, 0.0)


# MISMATCH SPREAD AND PARALLEL RUNS
def test_mismatch_spread_by_hand():
    offset_sigma, ratio_sigma = modelbench.mismatch_spread([(1e-3, 0.6), (3e-3, 0.7)])
    assert offset_sigma == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-12)
    assert ratio_sigma == pytest.approx(math.sqrt(0.005) / 0.65, rel=1e-12)


def test_mismatch_spread_of_one_sample_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.mismatch_spread([(1e-3, 0.6)])


@pytest.mark.parametrize("delays", [(0.2, 0.0, 0.1), (0.0, 0.1, 0.2)])
def test_steps_come_back_in_their_order(delays):
    with futures.ThreadPoolExecutor(max_workers=2) as pool:
        steps = [pool.submit(modelbench.guarded, lambda delay=delay: time.sleep(delay) or delay) for delay in delays]
        assert modelbench.collect(steps) == list(delays)


def test_failed_step_fails_and_cancels_the_rest():
    started = []

    def fail():
        raise modelbench.BenchError("mismatch_3: ngspice exited with 1")

    with futures.ThreadPoolExecutor(max_workers=1) as pool:
        steps = [pool.submit(fail)] + [pool.submit(started.append, k) for k in range(5)]
        with pytest.raises(modelbench.BenchError, match="mismatch_3"):
            modelbench.collect(steps)
    assert len(started) < 5
    assert all(step.cancelled() for step in steps[1 + len(started):])


def test_step_in_a_thread_keeps_the_floating_point_traps():
    with futures.ThreadPoolExecutor(max_workers=1) as pool:
        step = pool.submit(modelbench.guarded, np.divide, np.float64(1.0), 0.0)
        with pytest.raises(FloatingPointError):
            step.result()


@pytest.mark.parametrize("fb, gate, offset", [(1.2031, 2.7381, 3.1e-3), (1.1969, 2.7445, -3.1e-3)])
def test_closed_loop_offset_with_its_sign(fb, gate, offset):
    figures = dict(fb_light=fb, gate_reached=gate)
    assert modelbench.sample_offset("s", figures, 2.7413, 1.2) == pytest.approx(offset, abs=1e-9)


@pytest.mark.parametrize("gate", [3.3, 2.3514, 2.7413 + 0.15, 2.7413 - 0.15])
def test_closed_loop_offset_off_its_target_fails(gate):
    with pytest.raises(modelbench.BenchError, match="no offset"):
        modelbench.sample_offset("s", dict(fb_light=1.2, gate_reached=gate), 2.7413, 1.2)


def test_closed_loop_offset_without_figures_fails():
    with pytest.raises(KeyError):
        modelbench.sample_offset("s", dict(fb_light=1.2), 2.7413, 1.2)


@pytest.mark.parametrize("held", [False, True])
def test_closed_core_deck(held):
    deck = modelbench.closed_core(1.2, 2.7413, held=held)
    assert "vtarget target 0 dc 2.7413" in deck
    assert ".nodeset v(gate)=2.7413" in deck
    assert "vfb fb 0 dc {fb} ac 1" not in deck
    if held:
        assert "bfb fbclosed 0 v = 1.2 + (v(target) - v(gate))" in deck
        assert "vfb fb fbheld dc 0 ac 1" in deck
    else:
        assert "bfb fb 0 v = 1.2 + (v(target) - v(gate))" in deck


def test_located_point_near_its_target():
    assert modelbench.located(1.20029, 2.8638, 2.8645, 1.2) == 1.20029


@pytest.mark.parametrize("gate, fb", [(2.3514, 1.2005), (3.3, 0.64), (2.8645, 1.215)])
def test_located_point_off_its_branch_fails(gate, fb):
    with pytest.raises(modelbench.BenchError, match="does not reach"):
        modelbench.located(fb, gate, 2.8645, 1.2)


def test_fit_window_centred_on_a_clean_sweep():
    steps = np.zeros(99, dtype=bool)
    assert modelbench.fit_window(50, steps) == slice(45, 56)
    assert modelbench.fit_window(0, steps) == slice(0, 11)
    assert modelbench.fit_window(99, steps) == slice(89, 100)


@pytest.mark.parametrize("glitch, window", [(48, slice(49, 60)), (52, slice(42, 53))])
def test_fit_window_beside_a_step_back(glitch, window):
    steps = np.zeros(99, dtype=bool)
    steps[glitch] = True
    chosen = modelbench.fit_window(50, steps)
    assert chosen == window
    assert not np.any(steps[chosen.start:chosen.stop - 1])


def test_fit_window_without_a_clean_stretch_fails():
    steps = np.zeros(30, dtype=bool)
    steps[::5] = True
    with pytest.raises(modelbench.BenchError, match="no stretch"):
        modelbench.fit_window(15, steps)


def test_fit_window_too_far_from_its_point_fails():
    # FB falls at every step up to step 60: the first clean window starts
    # there, 25 steps of shift from step 40's but 45 from step 20's
    steps = np.zeros(120, dtype=bool)
    steps[:60] = True
    assert modelbench.fit_window(40, steps) == slice(60, 71)
    with pytest.raises(modelbench.BenchError, match="within 30 steps"):
        modelbench.fit_window(20, steps)


def test_fit_window_honours_a_smaller_shift():
    steps = np.zeros(99, dtype=bool)
    steps[45:55] = True
    assert modelbench.fit_window(50, steps, most=10) == slice(35, 46)
    with pytest.raises(modelbench.BenchError, match="within 5 steps"):
        modelbench.fit_window(50, steps, most=5)


def test_gains_of_a_sweep_with_known_slopes():
    # VA = 2500 (FB - 1.2) + 2.0 and GATE = 0.99 VA + 0.5, with FB falling back by 30 uV once
    feedback = np.linspace(1.2, 1.2002, 301)
    feedback[150:] -= 30e-6
    va = 2500 * (feedback - 1.2) + 2.0
    gate = 0.99 * va + 0.5
    steps = np.diff(feedback) < -modelbench.FB_RESOLUTION
    gates = np.array([gate[200], gate[40]])
    amp, follower, points, fb_light = modelbench.gains_of_sweep(feedback, va, gate, gates, gate[100], steps)
    assert amp == pytest.approx([2500, 2500], rel=1e-6)
    assert follower == pytest.approx([0.99, 0.99], rel=1e-6)
    assert points == pytest.approx([feedback[200], feedback[40]], abs=1e-12)
    assert fb_light == pytest.approx(feedback[100], abs=1e-12)


def test_first_on_target_drops_leading_misses():
    target = np.linspace(2.4, 2.8, 50)
    gate = target - 0.001
    assert modelbench.first_on_target(gate, target) == 0
    gate[:10] = 3.3
    assert modelbench.first_on_target(gate, target) == 10


@pytest.mark.parametrize("miss", [slice(0, 50), slice(20, 21), slice(0, 30)])
def test_first_on_target_refuses(miss):
    target = np.linspace(2.4, 2.8, 50)
    gate = target - 0.001
    gate[miss] = 3.3
    with pytest.raises(modelbench.BenchError):
        modelbench.first_on_target(gate, target, most=25)
