import copy
import importlib.util
import json
import math
import pathlib

import numpy as np
import pytest

from anolevel import blocks, model

SUPPLY = 1.8
COMMON = 0.45
K_INPUT = 100e-6                 # S/V
K_FEEDBACK = 15e-6
CROSS_THRESHOLD = 0.8            # cross-gate voltage where a cross device turns on
OVERDRIVE = SUPPLY - CROSS_THRESHOLD
DROP = 0.3                       # D of the synthetic pair
ATTACK_A = 10e-9
RELEASE_A = 40e-12
HOLD_F = 50e-12
FOLLOWER_OFFSET = 0.35           # gate above ENV where a follower reaches I_ATT
SLOPE_V = 0.035
LIMIT_START = 0.5                # ENV where limiting begins
LIMIT_SLOPE = 23.0               # d atanh(x) / dENV above LIMIT_START, 1/V
X_MAXIMUM = 0.65


def linear_quad(k):
    gates = np.arange(0.5, SUPPLY + 1e-9, 0.02)
    fixed = np.full(gates.size, k * OVERDRIVE)
    cross = k * np.maximum(gates - CROSS_THRESHOLD, 0)
    return gates, {"fixed_p_s": fixed.tolist(), "cross_p_s": cross.tolist(),
                   "fixed_n_s": fixed.tolist(), "cross_n_s": cross.tolist()}


def pair_gates(x):
    return SUPPLY - DROP * (1 + x), SUPPLY - DROP * (1 - x)


def limiting_x(envelope):
    return np.tanh(np.arctanh(X_MAXIMUM) - LIMIT_SLOPE * np.maximum(envelope - LIMIT_START, 0))


def synthetic():
    gates, first = linear_quad(K_INPUT)
    _, second = linear_quad(K_FEEDBACK)
    controls = np.linspace(SUPPLY / 3, 2 * SUPPLY / 3, 25)
    x = np.interp(controls, [SUPPLY / 3, 2 * SUPPLY / 3], [-0.5, X_MAXIMUM])
    envelopes = np.arange(0, 1.0 + 1e-9, 0.005)
    limit_first, limit_second = pair_gates(limiting_x(envelopes))
    follower_gates = np.arange(0, SUPPLY + 1e-9, 0.005)
    levels = np.linspace(0.1, 0.9, 9)
    follower = [np.minimum(ATTACK_A * np.exp((follower_gates - level - FOLLOWER_OFFSET) / SLOPE_V),
                           ATTACK_A).tolist() for level in levels]
    volume_first, volume_second = pair_gates(x)
    return {
        "vdd_v": SUPPLY, "vcm_v": COMMON, "temperature_c": 27.0, "source_ohms": 1e-3, "coupling_f": 1.0,
        "quads": {"gate_v": gates.tolist(), "mrc1": first, "mrc2": second},
        "gain_control": {"vc_v": controls.tolist(), "v1_v": volume_first.tolist(), "v2_v": volume_second.tolist(),
                         "rest_env_v": 0.3, "limit_env_v": envelopes.tolist(),
                         "limit_v1_v": limit_first.tolist(), "limit_v2_v": limit_second.tolist()},
        "peak_detector": {"hold_f": HOLD_F, "knee_v": [0.2, 0.25, 0.3], "replica_v": [0.35, 0.4, 0.45],
                          "threshold_v": 0.4, "bleed_env_v": envelopes.tolist(),
                          "bleed_a": np.full(envelopes.size, RELEASE_A).tolist(),
                          "e_v": envelopes.tolist(), "follower_env_v": levels.tolist(),
                          "follower_gate_v": follower_gates.tolist(), "follower_a": follower},
        "ota": {"v2_v": [1.2, 1.5, 1.8], "gain_re": [1e9] * 3, "gain_im": [0.0] * 3,
                "response_frequency_hz": [10.0, 1e2, 1e3, 1e4, 1e5], "response_re": [1e9] * 5,
                "response_im": [0.0] * 5,
                "noise_frequency_hz": np.geomspace(50, 2e4, 20).tolist(), "noise_v_per_rthz": [1e-9] * 20},
        "output_swing": {"upper_v": SUPPLY - COMMON, "lower_v": COMMON},
        "mismatch": {"pair_sigma_v": 100e-6},
    }


def groups(fixed, cross):
    return {"fixed_p_s": fixed, "cross_p_s": cross, "fixed_n_s": fixed, "cross_n_s": cross}


# GAIN LAW

def test_gain_is_the_conductance_ratio():
    gain = model.closed_loop_gain(groups(80e-6, 30e-6), groups(12e-6, 2e-6), 1e12, 1e-9)
    assert abs(gain) == pytest.approx(50 / 10, rel=1e-6)


def test_source_loading_divides_by_one_plus_rs_sigma():
    gain = model.closed_loop_gain(groups(80e-6, 30e-6), groups(12e-6, 2e-6), 1e12, 1e3)
    assert abs(gain) == pytest.approx(5 / (1 + 1e3 * 110e-6), rel=1e-6)


def test_finite_ota_gain_uses_the_feedback_factor():
    beta = 10e-6 / (110e-6 + 14e-6)
    gain = model.closed_loop_gain(groups(80e-6, 30e-6), groups(12e-6, 2e-6), 200.0, 1e-9)
    assert abs(gain) == pytest.approx(5 / (1 + 1 / (200 * beta)), rel=1e-6)


def test_pair_law_and_steering():
    assert model.pair_law_gain(6.6, 0.5) == pytest.approx(19.8)
    assert model.pair_law_gain(6.6, -0.5) == pytest.approx(2.2)
    x, drop = model.steering(*pair_gates(0.4), SUPPLY)
    assert x == pytest.approx(0.4)
    assert drop == pytest.approx(DROP)
    with pytest.raises(model.ModelError):
        model.pair_law_gain(6.6, 1.0)


def test_synthetic_quads_and_pair_follow_the_law():
    amplifier = model.Model(synthetic())
    for volume in (-1.0, 0.0, 1.0):
        x, _ = model.steering(*amplifier.volume_gates(volume), SUPPLY)
        expected = model.pair_law_gain(K_INPUT / K_FEEDBACK, x)
        assert 10 ** (amplifier.gain_db(volume) / 20) == pytest.approx(expected, rel=1e-4)
    x_low, _ = model.steering(*amplifier.volume_gates(-1.0), SUPPLY)
    assert x_low == pytest.approx(-0.5, abs=1e-6)


def test_excess_factor():
    assert model.excess_factor(4.0, 2.0) == pytest.approx(2.0)
    quad = model.Quad(dict(linear_quad(K_INPUT)[1], gate_v=linear_quad(K_INPUT)[0].tolist()))
    drop = 0.4
    # r = (2 Vov - dV) / dV for a linear quad
    assert quad.excess(SUPPLY - drop) == pytest.approx((2 * OVERDRIVE - drop) / drop, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.excess_factor(1.0, 0.0)


def test_imbalance_sign_follows_the_stronger_half():
    gates, table = linear_quad(K_INPUT)
    stronger = dict(table, gate_v=gates.tolist(), fixed_p_s=(np.array(table["fixed_p_s"]) * 1.01).tolist())
    weaker = dict(table, gate_v=gates.tolist(), fixed_n_s=(np.array(table["fixed_n_s"]) * 1.01).tolist())
    gate = SUPPLY - DROP
    half = K_INPUT * DROP
    assert model.Quad(stronger).imbalance_pct(gate) == pytest.approx(
        200 * 0.01 * K_INPUT * OVERDRIVE / (2 * half + 0.01 * K_INPUT * OVERDRIVE), rel=1e-6)
    assert model.Quad(weaker).imbalance_pct(gate) == pytest.approx(-model.Quad(stronger).imbalance_pct(gate))


# NOISE

def test_noise_of_known_conductances():
    input_conductance, feedback_conductance, temperature = 50e-6, 10e-6, 300.0
    power = model.output_noise_psd(groups(input_conductance, 0.0), groups(feedback_conductance, 0.0), 1e12,
                                   1e-9, 0.0, temperature, 0.0)
    thermal = 4 * model.BOLTZMANN * temperature
    assert power == pytest.approx(2 * thermal * (input_conductance + feedback_conductance)
                                  / feedback_conductance ** 2, rel=1e-6)


def test_ota_noise_is_referred_through_the_noise_gain():
    power = model.output_noise_psd(groups(80e-6, 30e-6), groups(12e-6, 2e-6), 1e12, 1e-9, 0.0, 300.0, 10e-9)
    thermal = model.output_noise_psd(groups(80e-6, 30e-6), groups(12e-6, 2e-6), 1e12, 1e-9, 0.0, 300.0, 0.0)
    assert math.sqrt(power - thermal) == pytest.approx(10e-9 * (110e-6 + 14e-6) / 10e-6, rel=1e-6)


def test_flat_density_integrates_over_the_band():
    frequency = np.geomspace(50, 2e4, 30)
    total = model.integrate_band(frequency, np.full(30, 1e-16), 100, 8e3)
    assert total == pytest.approx(math.sqrt(1e-16 * 7900), rel=1e-9)
    with pytest.raises(model.ModelError):
        model.integrate_band(frequency[5:], np.full(25, 1e-16), 100, 8e3)


# ENVELOPE

def test_envelope_slopes():
    assert model.envelope_rate(0.0, RELEASE_A, HOLD_F) == pytest.approx(-RELEASE_A / HOLD_F)
    assert model.envelope_rate(ATTACK_A, 0.0, HOLD_F) == pytest.approx(ATTACK_A / HOLD_F)
    detector = model.PeakDetector(synthetic()["peak_detector"])
    assert float(detector.charge(SUPPLY, SUPPLY, 0.4)) == pytest.approx(ATTACK_A, rel=1e-9)


def test_release_slope_of_the_loop():
    envelope = model.Envelope(model.Model(synthetic()))
    # Start from the limited ENV of a loud tone and remove the tone, so only the bleed acts.
    times, _, values, _ = envelope.run([0.0], [10e-3], 0.1)
    assert values[0] > LIMIT_START
    slope = (values[-1] - values[0]) / (times[-1] - times[0])
    assert slope == pytest.approx(-RELEASE_A / HOLD_F, rel=1e-2)


def test_attack_slope_with_followers_saturated():
    detector = model.PeakDetector(synthetic()["peak_detector"])
    charge = float(detector.charge(SUPPLY, 0.0, 0.2))
    rate = model.envelope_rate(charge, float(detector.release_current(0.2)), detector.hold)
    assert rate == pytest.approx((ATTACK_A - RELEASE_A) / HOLD_F, rel=1e-6)


def test_settling_time_of_a_known_decay():
    times = np.linspace(0, 0.1, 20001)
    tau = 2e-3
    level = np.where(times < 0.01, -30.0, 12 * np.exp(-(times - 0.01) / tau))
    assert model.settling_time(times, level, 0.01, 0.1, 3.0) == pytest.approx(tau * math.log(4), rel=1e-3)


def test_settling_time_of_a_known_ramp():
    times = np.linspace(0, 0.5, 50001)
    level = np.minimum(-20 + 100 * times, 0.0)
    assert model.settling_time(times, level, 0.0, 0.5, 4.0) == pytest.approx(0.16, rel=1e-3)


def test_attack_and_release_of_the_synthetic_loop():
    parameters = synthetic()
    times, levels, values, gains, durations = model.release_run(parameters)
    attack, release = model.attack_release(parameters)
    down = durations[0] + durations[1]
    limited = float(np.interp(down, times, values))
    # After the step the followers are off, so ENV falls at I_REL/C_E until the gain is within
    # 4 dB of its maximum, which is at atanh(x) = atanh(x_max) - 4 dB / 2.
    decibel = 20 / math.log(10)
    target = LIMIT_START + (4 / (2 * decibel)) / LIMIT_SLOPE
    assert release == pytest.approx((limited - target) * HOLD_F / RELEASE_A, rel=0.02)
    assert 0 < attack < release


# OUTPUT SWING

def clipped(upper, lower):
    parameters = synthetic()
    parameters["output_swing"] = {"upper_v": upper, "lower_v": lower}
    return model.Model(parameters)


def test_output_peak_holds_each_side_at_its_limit():
    amplifier = clipped(0.4, 0.45)
    assert float(amplifier.output_peak(0.5)) == pytest.approx(0.5)
    assert float(amplifier.output_peak(0.85)) == pytest.approx(0.825)
    assert float(amplifier.output_peak(2.0)) == pytest.approx(0.85)
    assert amplifier.sides(0.3) == pytest.approx((0.3, -0.3))
    assert amplifier.sides(0.6) == pytest.approx((0.4, -0.45))
    assert amplifier.sides(-0.6) == pytest.approx((-0.45, 0.4))


def test_clip_inside_the_attack_tolerance_leaves_no_attack():
    times, levels, _, gains, durations = model.release_run(synthetic())
    final = float((gains * levels)[times < durations[0] + durations[1]][-1])
    limit = final * 10 ** (2 / 20) / 2
    # The record's first point at the step still holds the low level, so one time step remains.
    attack, _ = model.attack_release(clipped(limit, limit))
    assert attack < 5e-6
    attack, _ = model.attack_release(clipped(SUPPLY - COMMON, COMMON))
    assert attack > 0


def swing_table(rest=0.45, high=0.9, low=0.01, drift=0.0, drive=blocks.SWING_DRIVE):
    """Outputs of an ideal limiter under the ramped and held drive, with a slow drift after the positive end."""
    (first, _), (second, end) = blocks.swing_windows()
    ramp, hold = blocks.SWING_RAMP, blocks.SWING_HOLD
    time = np.linspace(0, end, 2001)
    wave = np.interp(time, [0, ramp, ramp + hold, 3 * ramp + hold, end], [0, drive, drive, -drive, -drive])
    shape = np.tanh(wave / 0.002) + drift * ((time > first) & (time < second)) * (time - first) / (second - first)
    positive = np.where(shape > 0, rest + (high - rest) * shape, rest + (rest - low) * shape)
    negative = np.where(shape < 0, rest - (high - rest) * shape, rest - (rest - low) * shape)
    return {"time": time, "drive": wave, "positive": positive, "negative": negative}


def test_swing_limits_of_a_saturating_stage():
    limits = blocks.swing_limits(swing_table(), 0.45, 0.45)
    assert limits["upper_v"] == pytest.approx(0.45, abs=1e-6)
    assert limits["lower_v"] == pytest.approx(0.44, abs=1e-6)
    limits = blocks.swing_limits(swing_table(), 0.46, 0.45)
    assert limits["upper_v"] == pytest.approx(0.44, abs=1e-6)
    assert limits["lower_v"] == pytest.approx(0.44, abs=1e-6)


def test_swing_table_faults_raise():
    with pytest.raises(blocks.BenchError, match="still moves"):
        blocks.swing_limits(swing_table(drift=0.5), 0.45, 0.45)
    with pytest.raises(blocks.BenchError, match="not held"):
        blocks.swing_limits(swing_table(drive=blocks.SWING_DRIVE / 2), 0.45, 0.45)
    short = {name: values[:1500] for name, values in swing_table().items()}
    with pytest.raises(blocks.BenchError, match="not held"):
        blocks.swing_limits(short, 0.45, 0.45)
    with pytest.raises(blocks.BenchError, match="both ways"):
        blocks.swing_limits(swing_table(), 0.95, 0.95)


def test_swing_outside_the_supply_raises():
    with pytest.raises(model.ModelError, match="leaves the supply"):
        clipped(SUPPLY, 0.3)
    with pytest.raises(model.ModelError, match="leaves the supply"):
        clipped(0.4, COMMON + 0.01)
    with pytest.raises(model.ModelError, match="positive"):
        clipped(0.4, -0.1)
    parameters = synthetic()
    del parameters["output_swing"]
    with pytest.raises(model.ModelError, match="output_swing"):
        model.Model(parameters)


# TRANSISTOR COMPARISON

def load_bench():
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "model.py"
    specification = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_gaps_against_the_transistors():
    bench = load_bench()
    result = bench.compare({"attack_ms": 1.25, "release_ms": 9.0}, 1.0, 12.0)
    assert result["transistor_attack_ms"] == 1.0
    assert result["transistor_release_ms"] == 12.0
    assert result["attack_gap_pct"] == pytest.approx(25.0)
    assert result["release_gap_pct"] == pytest.approx(-25.0)
    for garbled in (0.0, -1.0, float("nan"), float("inf")):
        with pytest.raises(model.ModelError, match="transistor"):
            bench.gap_pct(1.0, garbled)


def test_failed_transistor_run_stops_the_bench(tmp_path, monkeypatch):
    bench = load_bench()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.release.BenchError, match="not run by signoff"):
        bench.transistor_release(tmp_path / "release")

    def refuse():
        raise bench.release.BenchError("ngspice failed on step; see step.log")

    monkeypatch.setattr(bench.blocks, "environment", lambda: {"folder": tmp_path})
    monkeypatch.setattr(bench, "parameters", dict)
    monkeypatch.setattr(bench.blocks, "amplifier_bench", dict)
    monkeypatch.setattr(bench, "figures", lambda amplifier, parameter_set: ({"attack_ms": 1.0, "release_ms": 10.0}, []))
    monkeypatch.setattr(bench.release, "small_signal", refuse)
    with pytest.raises(SystemExit, match="model: ngspice failed on step"):
        bench.command()


# GARBLED INPUT

def test_missing_key_raises():
    parameters = synthetic()
    del parameters["peak_detector"]["hold_f"]
    with pytest.raises(model.ModelError, match="hold_f"):
        model.Model(parameters)


def test_nan_raises():
    parameters = synthetic()
    parameters["quads"]["mrc2"]["cross_n_s"][10] = float("nan")
    with pytest.raises(model.ModelError, match="NaN"):
        model.Model(parameters)


def test_non_monotonic_table_raises():
    parameters = synthetic()
    control = parameters["gain_control"]["vc_v"]
    control[3], control[4] = control[4], control[3]
    with pytest.raises(model.ModelError, match="increasing"):
        model.Model(parameters)


def test_gate_outside_the_table_raises():
    amplifier = model.Model(synthetic())
    with pytest.raises(model.ModelError, match="outside"):
        amplifier.input_quad.groups(0.2)


def test_bench_file_with_an_unparsed_line_raises(tmp_path):
    path = tmp_path / "quad.txt"
    path.write_text("gate terminal into_sump into_sumn\n1.0 0 1e-5 2e-6\n1.02 0 1e-5 Error: no such vector\n")
    with pytest.raises(blocks.BenchError, match="unparsed"):
        blocks.read_rows(path, ["gate", "into_sump"])


def test_bench_file_faults_raise(tmp_path):
    path = tmp_path / "rows.txt"
    with pytest.raises(blocks.BenchError, match="no such file"):
        blocks.read_rows(path, ["gate"])
    path.write_text("gate current\n1.0 2.0\n")
    with pytest.raises(blocks.BenchError, match="no column"):
        blocks.read_rows(path, ["gate", "voltage"])
    path.write_text("gate current\n1.0 nan\n")
    with pytest.raises(blocks.BenchError, match="NaN"):
        blocks.read_rows(path, ["gate"])
    path.write_text("gate current\n1.0\n")
    with pytest.raises(blocks.BenchError, match="values under"):
        blocks.read_rows(path, ["gate"])


def test_pair_geometry_reads_only_the_input_pair(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt anolevel_core VDD VSS INP INN OUTP OUTN V1 V2 VCM VBP VCMFB O1P O1N",
        "X1 O1P sump tail tail sky130_fd_pr__pfet_01v8 w=125 l=1",
        "X2 tail sumn O1N tail sky130_fd_pr__pfet_01v8 w=125 l=1",
        "X3 bias sump replica replica sky130_fd_pr__pfet_01v8 w=125 l=1",
        ".ends anolevel_core", ""]))
    assert blocks.pair_geometry(netlist) == (125.0, 1.0, 1)
    netlist.write_text(".subckt anolevel_core VDD\n.ends anolevel_core\n")
    with pytest.raises(blocks.BenchError):
        blocks.pair_geometry(netlist)


def test_follower_table_of_the_wrong_shape_raises():
    parameters = copy.deepcopy(synthetic())
    parameters["peak_detector"]["follower_a"] = parameters["peak_detector"]["follower_a"][:-1]
    with pytest.raises(model.ModelError, match="follower table"):
        model.Model(parameters)


# RECORDS

def load_records():
    path = pathlib.Path(__file__).resolve().parent.parent / "tools" / "records.py"
    specification = importlib.util.spec_from_file_location("records", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_records_say_they_are_generated(tmp_path):
    records = load_records()
    records.write_json(tmp_path / "parameters_tt.json", "tt", {"vdd_v": 1.8, "quads": {"gate_v": [0.5, 0.52]}})
    text = (tmp_path / "parameters_tt.json").read_text()
    assert text.split("\n")[0].startswith('{"generated": "by tools/records.py from the model bench at corner tt')
    assert json.loads(text)["quads"]["gate_v"] == [0.5, 0.52]
    records.write_csv(tmp_path / "transfer_tt.csv", "tt", ["input_dbv", "output_dbv"],
                      [{"input_dbv": -40.0, "output_dbv": -11.5}])
    lines = (tmp_path / "transfer_tt.csv").read_text().split("\n")
    assert lines[0] == "# generated by tools/records.py from the model bench at corner tt; do not edit"
    assert lines[1:3] == ["input_dbv,output_dbv", "-40,-11.5"]
    assert "\r" not in (tmp_path / "transfer_tt.csv").read_bytes().decode()
