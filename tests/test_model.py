import dataclasses
import math
import os

import numpy as np
import pytest

from liamash import blocks, loop, model, model_runs, worst

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_ideal_streams_match_the_loop():
    x = model.tone(-3, 4096, cycles=7, clocks=4096) + 0.01
    y1, y2 = model.run(x, model.Parameters.ideal())
    ideal1, ideal2 = loop.run(x)
    assert np.array_equal(y1, ideal1)
    assert np.array_equal(y2, ideal2)


def test_ideal_sndr_near_the_quantization_budget():
    assert model.sndr_db(model.Parameters.ideal()) == pytest.approx(70, abs=2)


def test_missing_or_garbled_parameter_fails():
    good = {name: getattr(model.Parameters.ideal(), name)
            for name in model.Parameters.__dataclass_fields__}
    with pytest.raises(TypeError):
        model.Parameters(**{k: v for k, v in good.items() if k != "gain1_db"})
    for name, value in (("gain1_db", float("nan")), ("tau1", "7n"), ("c", (0.5, 0.5)),
                        ("g1", 0.0), ("slew1", -1.0)):
        with pytest.raises(ValueError):
            model.Parameters(**{**good, name: value})


def test_stage_2_element_error_is_first_order_shaped():
    ideal = model.Parameters.ideal()
    reference = model.sndr_db(ideal)
    one_percent = dataclasses.replace(ideal, c=(0.505, 0.5, 0.495))
    ten_percent = dataclasses.replace(ideal, c=(0.55, 0.5, 0.45))
    assert model.sndr_db(one_percent) == pytest.approx(reference, abs=1.5)
    assert model.sndr_db(ten_percent) < reference - 3


def test_kt_over_c_of_the_sampling_capacitor():
    variance = model.kt_over_c(250e-15, 27)
    assert variance == pytest.approx(1.657e-8, rel=1e-3)
    assert math.sqrt(variance) == pytest.approx(128.7e-6, rel=1e-3)
    with pytest.raises(ValueError):
        model.kt_over_c(0.0, 27)


def test_noise_of_known_size_lowers_sndr():
    # white input noise of 3e-3 FS rms adds 9e-6 / 32 FS^2 in band to the quantization error
    parameters = model.Parameters.ideal()
    quantization = 0.2506 * 10 ** (-model.sndr_db(parameters) / 10)
    expected = 10 * math.log10(0.2506 / (quantization + 9e-6 / 32))
    noisy = model.Parameters(**{**parameters.__dict__, "noise_rms": 3e-3})
    assert model.sndr_db(noisy) == pytest.approx(expected, abs=1.0)
    assert model.sndr_db(noisy, seed=3) == model.sndr_db(noisy, seed=3)
    assert model.sndr_db(noisy, noise=False) == model.sndr_db(parameters)


def test_gain_error_of_a_stage_1_offset():
    # an offset of 1% FS moves the mean of Y by 1% FS, not by 2% or with the other sign
    parameters = model.Parameters(**{**model.Parameters.ideal().__dict__, "offset1": 0.01})
    y1, y2 = model.run(np.full(4096, 0.25), parameters)
    assert np.mean(loop.recombine(y1, y2)[16:]) / 3 == pytest.approx(0.26, abs=1e-3)


def test_settling_error_linear_and_slewing():
    # linear: the step decays by exp(-T / tau); slewing: the slew eats T / tau first
    assert model.settling_error(0.1, 10e-9, 1e9, 50e-9) == pytest.approx(0.1 * math.exp(-5))
    assert model.settling_error(-0.1, 10e-9, 1e9, 50e-9) == pytest.approx(-0.1 * math.exp(-5))
    slewing = model.settling_error(0.5, 10e-9, 1e7, 50e-9)
    assert slewing == pytest.approx(0.1 * math.exp(-(50e-9 - 40e-9) / 10e-9))
    assert model.settling_error(0.5, 0.0, 1e7, 50e-9) == 0.0


def test_retained_share_of_the_settling_error():
    # a slewing stage 2 costs SNDR only by the share of its error that stays in the integrator
    ideal = model.Parameters.ideal().__dict__
    slow = model.Parameters(**{**ideal, "tau2": 20e-9, "slew2": 1e7})
    half = model.Parameters(**{**ideal, "tau2": 20e-9, "slew2": 1e7, "retained2": 0.5})
    gone = model.Parameters(**{**ideal, "tau2": 20e-9, "slew2": 1e7, "retained2": 0.0})
    assert model.sndr_db(gone) == model.sndr_db(model.Parameters.ideal())
    assert model.sndr_db(slow) < model.sndr_db(half) - 3


def test_leak_of_finite_gain():
    pole, charge = model.integrator_terms(60, 0.25)
    assert 1 - pole == pytest.approx(0.25e-3, rel=0.01)
    assert charge == pytest.approx(1 - 1.25e-3, rel=1e-4)


def test_decimation_keeps_dc_and_rejects_a_high_tone():
    n = np.arange(4096)
    assert np.allclose(model.decimate(np.full(4096, 0.3)), 0.3)
    high = np.sin(2 * np.pi * n / 16)
    assert np.max(np.abs(model.decimate(high))) < 1e-3


def test_worst_corner_in_both_orders():
    assert worst.pick_worst([61.2, 58.4, 66.0], "min") == 58.4
    assert worst.pick_worst([66.0, 58.4, 61.2], "min") == 58.4
    assert worst.pick_worst([0.31, 0.72], "max") == 0.72
    assert worst.pick_worst([0.72, 0.31], "max") == 0.72
    assert model_runs.worst_corner({"tt": 69.1, "ss_cold": 66.4}) == "ss_cold"
    assert model_runs.worst_corner({"ss_cold": 66.4, "tt": 69.1}) == "ss_cold"
    with pytest.raises(ValueError):
        model_runs.worst_corner({})


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_comparator_log_known_and_garbled():
    thresholds, hysteresis = blocks.comparator_parameters(read_case("model_comparator.log"))
    assert thresholds == pytest.approx([0.0012, -0.2004, -0.0003, 0.1995])
    assert hysteresis == pytest.approx([0.0005, 0.00025, -0.00025, 0.0])
    with pytest.raises(blocks.BlockError):
        blocks.comparator_parameters(read_case("model_comparator.log").replace(
            "threshold_mv_3 = -0.3", "threshold_mv_3 = x"))
    with pytest.raises(blocks.BlockError):
        blocks.comparator_parameters(read_case("model_comparator.log").replace(
            "threshold_mv_2 = -200.4", "threshold_mv_2 = 250"))


def test_capacitors_read_from_a_netlist():
    text = read_case("model_capacitors.spice")
    found = blocks.capacitors(text, "liamash_int2")
    units = {(4.42, 4.42): 41.7e-15}
    assert blocks.capacitance(found, ("sharep", "capt"), units) == pytest.approx(12 * 41.7e-15)
    assert blocks.capacitance(found, ("cbpt", "sharep"), units) == pytest.approx(3 * 41.7e-15)
    with pytest.raises(blocks.BlockError):
        blocks.capacitance(found, ("sharep", "nowhere"), units)
    with pytest.raises(blocks.BlockError):
        blocks.capacitance(found, ("sharep", "capt"), {})
    with pytest.raises(blocks.BlockError):
        blocks.capacitors(text.replace("m=12", "m=twelve"), "liamash_int2")


def test_unit_values_known_and_garbled():
    sizes = [(4.42, 4.42), (11.03, 11.03)]
    text = "unit_0_f = 4.17698E-14\nunit_1_f = 2.49985E-13\n"
    assert blocks.unit_values(text, sizes)[(11.03, 11.03)] == pytest.approx(2.49985e-13)
    with pytest.raises(blocks.BlockError):
        blocks.unit_values("unit_0_f = 4.17698E-14\n", sizes)
    with pytest.raises(blocks.BlockError):
        blocks.unit_values("unit_0_f = 4.17698E-14\nunit_1_f = 2.5\n", sizes)


def settle_table(tau1, slew1, tau2):
    # phi2 of clocks 0 to 2, then held; the step starts as phi2d rises in clock 2
    period = 125e-9
    time = np.arange(0, 630e-9, 0.2e-9)
    phase = (time % period) >= period / 2
    phi2 = np.where(phase | (time > 2.5 * period), 1.8, 0.0)
    phi2d = np.where(((time - 1e-9) % period >= period / 2) | (time > 2.5 * period + 1e-9), 1.8, 0.0)
    start = 2.5 * period + 1e-9
    after = np.clip(time - start, 0, None)
    slewing = (0.3 - slew1 * tau1) / slew1
    v1 = np.where(after < slewing, slew1 * after,
                  0.3 - slew1 * tau1 * np.exp(-(after - slewing) / tau1))
    v2 = -0.4 + 0.4 * (1 - np.exp(-after / tau2))
    return {"time": time, "phi2": phi2, "phi2d": phi2d, "v1": v1, "v2": v2,
            "x1": -0.61 * (0.3 - v1), "x2": 0.18 * (0.0 - v2)}


def test_settle_run_reads_slew_and_time_constant():
    result = blocks.settle_parameters(settle_table(5e-9, 20e6, 12e-9), 1.8)
    assert result["stage1"]["tau_s"] == pytest.approx(5e-9, rel=0.02)
    assert result["stage1"]["slew_v_per_s"] == pytest.approx(20e6, rel=0.02)
    assert result["stage1"]["step_v"] == pytest.approx(0.3, rel=1e-2)
    assert result["stage2"]["tau_s"] == pytest.approx(12e-9, rel=0.02)
    assert result["stage2"]["step_v"] == pytest.approx(0.4, rel=1e-2)
    assert result["window_s"] == pytest.approx(61.5e-9, abs=0.5e-9)
    assert result["stage1"]["feedback"] == pytest.approx(0.61, rel=0.01)
    assert result["stage2"]["feedback"] == pytest.approx(0.18, rel=0.01)


def test_settle_run_without_a_step_fails():
    table = settle_table(5e-9, 20e6, 12e-9)
    table["v1"] = np.zeros_like(table["time"])
    with pytest.raises(blocks.BlockError):
        blocks.settle_parameters(table, 1.8)
    table = settle_table(5e-9, 20e6, 12e-9)
    table["phi2"] = np.zeros_like(table["time"])
    with pytest.raises(blocks.BlockError):
        blocks.settle_parameters(table, 1.8)


def gain_table(gain, offset, g1=0.25):
    # levels of the gain run, with the summing-node error v / gain and a drift of g1 offset a clock
    period = 125e-9
    time = np.arange(0, 3.76e-6, 0.5e-9)
    phi2 = np.where((time % period) >= period / 2, 1.8, 0.0)
    clock = np.floor((time - 0.6e-9) / period)
    levels = np.zeros_like(time)
    targets = {9: 0.1, 12: 0.2, 15: 0.3, 21: -0.1, 24: -0.2, 27: -0.3}
    level = 0.0
    last = 0
    for k in range(31):
        if k in targets:
            level = targets[k]
            last = k
        levels[clock == k] = level + g1 * offset * (k - last)
    return {"time": time, "phi2": phi2, "v1": levels, "err1": levels / gain,
            "v2": 4 / 3 * levels, "err2": -4 / 3 * levels / (2 * gain)}


def test_gain_run_reads_gain_and_offset():
    result = blocks.gain_parameters(gain_table(2000, 2e-3), 1.8, 0.25, 2.0)
    assert result["gain1_db"] == pytest.approx(20 * math.log10(2000), abs=0.1)
    assert result["gain2_db"] == pytest.approx(20 * math.log10(4000), abs=0.1)
    assert result["offset1_v"] == pytest.approx(2e-3, rel=0.02)
    assert blocks.gain_parameters(gain_table(2000, -1e-3), 1.8, 0.25, 2.0)["offset1_v"] \
        == pytest.approx(-1e-3, rel=0.02)


def test_gain_run_off_its_levels_fails():
    table = gain_table(2000, 0.0)
    table["v1"] = 2 * table["v1"]
    with pytest.raises(blocks.BlockError):
        blocks.gain_parameters(table, 1.8, 0.25, 2.0)
    table = gain_table(2000, 0.0)
    table["v2"] = table["v2"] / 2
    with pytest.raises(blocks.BlockError):
        blocks.gain_parameters(table, 1.8, 0.25, 2.0)
    assert blocks.gain_parameters(table, 1.8, 0.25, 1.0)["gain2_db"] \
        == pytest.approx(20 * math.log10(2000), abs=0.1)


def test_gain_run_with_a_stage_2_drift():
    # a stage-2 offset moves every level by the same amount a clock, which leaves the gain
    table = gain_table(2000, 0.0)
    clock = np.floor((table["time"] - 0.6e-9) / 125e-9)
    table["v2"] = table["v2"] - 4e-3 * clock
    table["err2"] = table["err2"] + 4e-3 * clock / 4000
    assert blocks.gain_parameters(table, 1.8, 0.25, 2.0)["gain2_db"] \
        == pytest.approx(20 * math.log10(4000), abs=0.1)
    table["v2"][clock == 17] += 0.1
    with pytest.raises(blocks.BlockError):
        blocks.gain_parameters(table, 1.8, 0.25, 2.0)


def test_missing_figure_fails():
    with pytest.raises(blocks.BlockError):
        blocks.figure("phi2_output_noise_v = 1e-4\n", "other")
    with pytest.raises(blocks.BlockError):
        blocks.figure("a = 1\na = 2\n", "a")


def test_effective_tau_returns_the_settle_error():
    for step, slew in ((0.5, 4e7), (-0.5, 4e7), (0.05, 4e7)):
        tau = model.effective_tau(step, 2.6e-4, slew, 57.8e-9)
        assert model.settling_error(step, tau, slew, 57.8e-9) / step == pytest.approx(2.6e-4, rel=1e-6)
    assert model.effective_tau(0.1, 0.0, 4e7, 57.8e-9) == 0.0
    with pytest.raises(ValueError):
        model.effective_tau(0.1, 1.5, 4e7, 57.8e-9)


def test_settle_run_reads_the_error_at_the_window():
    result = blocks.settle_parameters(settle_table(5e-9, 20e6, 12e-9), 1.8)
    after = result["window_s"] - (0.3 - 20e6 * 5e-9) / 20e6
    assert result["stage1"]["error"] == pytest.approx(20e6 * 5e-9 * math.exp(-after / 5e-9) / 0.3, rel=0.05)
    assert result["stage2"]["error"] == pytest.approx(math.exp(-result["window_s"] / 12e-9), rel=0.05)


def test_test_code_of_the_ideal_loop():
    # +FS/4 sums to about 256 x 3 / 4 = 192 within its end terms, and zero to about 0
    ideal = model.Parameters.ideal()
    assert abs(model_runs.test_code(ideal, 0.25) - 192) <= 6
    assert abs(model_runs.test_code(ideal, 0.0)) <= 6
    shifted = model.Parameters(**{**ideal.__dict__, "offset1": 0.02})
    assert model_runs.test_code(shifted, 0.0) == pytest.approx(256 * 3 * 0.02, abs=6)


def test_parameters_file_round_trip_and_garbled(tmp_path):
    import dataclasses
    import json
    from liamash.model_bench import load_parameters
    path = tmp_path / "parameters.json"
    values = dataclasses.asdict(model.Parameters.ideal())
    path.write_text(json.dumps(values))
    assert load_parameters(str(path)) == model.Parameters.ideal()
    del values["tau2"]
    path.write_text(json.dumps(values))
    with pytest.raises(ValueError):
        load_parameters(str(path))
    path.write_text("{")
    with pytest.raises(ValueError):
        load_parameters(str(path))
