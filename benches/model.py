import csv
import json
import math
import os
import pathlib
import re
import sys

# The model package sits beside the benches; no install is needed.
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from anolevel import blocks, measure, model  # noqa: E402
import release  # noqa: E402

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not match:
        raise blocks.BenchError(f"unreadable SPICE value {word!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def microphone():
    """Source resistance and coupling capacitance a side, as the benches' microphone model has them."""
    path = ROOT / "benches" / "microphone.inc"
    values = {}
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) == 4 and words[0].lower() in ("rsp", "rsn", "ccp", "ccn"):
            values[words[0].lower()] = spice_number(words[3])
    if len(values) != 4 or values["rsp"] != values["rsn"] or values["ccp"] != values["ccn"]:
        raise blocks.BenchError(f"{path}: no matched rsp, rsn, ccp and ccn")
    return values["rsp"], values["ccp"]


# PARAMETER BENCHES
def parameters():
    setting = blocks.environment()
    common, detector = blocks.peak_detector_bench()
    rest = model.rest_envelope(model.PeakDetector(detector), common["vcm_v"])
    quad_levels, quads = blocks.quad_bench()
    control_levels, control = blocks.gain_control_bench(rest, detector["threshold_v"])
    steering = model.GainControl(control)
    gates = [steering.gates(setting["vdd"] * (0.5 + volume / 6)) for volume in blocks.VOLUMES]
    ota = blocks.ota_bench(gates)
    swing = blocks.swing_bench(*gates[-1])
    _, _, fingers = blocks.pair_geometry(setting["netlist"])
    mismatch = blocks.pair_mismatch_bench(ota["tail_a"] / 2 / fingers)
    source_ohms, coupling = microphone()
    return {
        "corner": setting["corner"], "vdd_v": setting["vdd"], "temperature_c": setting["temp"],
        "vcm_v": quad_levels["vcm_v"], "vmid_v": control_levels["vmid_v"],
        "source_ohms": source_ohms, "coupling_f": coupling,
        "quads": quads, "gain_control": control, "peak_detector": detector, "ota": ota, "output_swing": swing,
        "mismatch": mismatch}


# FIGURES
def envelope_gain(detector, span=0.01):
    """G_E, the slope of E against ENV about VTHR at VTH = 0.25 V."""
    threshold = detector.reference_threshold
    rise = detector.envelope_gate(threshold + span) - detector.envelope_gate(threshold - span)
    return float(rise) / (2 * span)


def figures(amplifier, parameter_set):
    amplifier_model = model.Model(parameter_set)
    supply = parameter_set["vdd_v"]
    rows = []
    for volume, measured in zip(amplifier["volume"], amplifier["gain_db"]):
        rows.append((volume, amplifier_model.volume_control(volume), measured, amplifier_model.gain_db(volume)))
    error = max(abs(predicted - measured) for _, _, measured, predicted in rows)

    first, second = amplifier_model.volume_gates(0.0)
    _, drop = model.steering(first, second, supply)
    common_gate = supply - drop
    input_quad, feedback_quad = amplifier_model.input_quad, amplifier_model.feedback_quad
    x_minimum, _ = model.steering(*amplifier_model.volume_gates(-1.0), supply)
    x_maximum, _ = model.steering(*amplifier_model.volume_gates(1.0), supply)
    maximum_first, maximum_second = amplifier_model.volume_gates(1.0)
    attack, release = model.attack_release(amplifier_model)
    detector = amplifier_model.detector
    rest = parameter_set["gain_control"]["rest_env_v"]
    result = {
        "gain_err_db": error,
        "k_ratio": input_quad.conductance(common_gate) / feedback_quad.conductance(common_gate),
        "mid_ratio": input_quad.conductance(first) / feedback_quad.conductance(second),
        "g1_imbalance_pct": round(input_quad.imbalance_pct(first), 3),
        "g2_imbalance_pct": round(feedback_quad.imbalance_pct(second), 3),
        "r1_max": input_quad.excess(maximum_first),
        "r2_max": feedback_quad.excess(maximum_second),
        "noise_gain_max": amplifier_model.noise_gain(1.0),
        "noise_gain_mid": amplifier_model.noise_gain(0.0),
        "feedback_max": amplifier_model.feedback_factor(1.0),
        "x_min": x_minimum,
        "x_max": x_maximum,
        "d_mid_v": drop,
        "noise_uvrms": amplifier_model.input_noise(1.0) * 1e6,
        "offset_mv": amplifier_model.offset_sigma(0.0) * 1e3,
        "offset_min_mv": amplifier_model.offset_sigma(-1.0) * 1e3,
        "offset_max_mv": amplifier_model.offset_sigma(1.0) * 1e3,
        "ota_sigma_uv": amplifier_model.pair_sigma * 1e6,
        "pelgrom_avt_mv_um": parameter_set["mismatch"]["pelgrom_avt_mv_um"],
        "i_att_na": detector.attack * 1e9,
        "i_rel_pa": float(detector.release_current(rest)) * 1e12,
        "c_e_pf": detector.hold * 1e12,
        "env_rest_v": rest,
        "vthr_v": detector.reference_threshold,
        "envelope_gain": envelope_gain(detector),
        "swing_upper_mv": amplifier_model.upper * 1e3,
        "swing_lower_mv": amplifier_model.lower * 1e3,
        "attack_ms": attack * 1e3,
        "release_ms": release * 1e3,
    }
    return result, rows


# TRANSISTOR RELEASE
def transistor_release(folder):
    """ANSI attack and release of the transistor transient, run by the release bench in its own folder."""
    folder.mkdir(exist_ok=True)
    # The release bench keeps its files in the run folder, and its levels.txt would overwrite the model's own.
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if os.environ.get(name):
            os.environ[name] = str(pathlib.Path(os.environ[name]).resolve())
    os.environ["SIGNOFF_DIR"] = str(folder.resolve())
    gain, level, threshold = release.small_signal()
    knee = 2 * level / gain
    table = release.step_run(knee * 10 ** (release.BELOW_DB / 20), knee * 10 ** (release.ABOVE_DB / 20), threshold)
    result = release.envelope_figures(table, threshold)
    return result["attack_ms"], result["release_ms"]


def gap_pct(predicted, measured):
    if not (math.isfinite(measured) and measured > 0):
        raise model.ModelError(f"transistor figure {measured} is not a positive time")
    return 100 * (predicted - measured) / measured


def compare(result, attack, release_time):
    result["transistor_attack_ms"] = attack
    result["transistor_release_ms"] = release_time
    result["attack_gap_pct"] = gap_pct(result["attack_ms"], attack)
    result["release_gap_pct"] = gap_pct(result["release_ms"], release_time)
    return result


def main():
    folder = blocks.environment()["folder"]
    parameter_set = parameters()
    amplifier = blocks.amplifier_bench()
    result, rows = figures(amplifier, parameter_set)
    compare(result, *transistor_release(folder / "release"))

    parameter_set["amplifier"] = amplifier
    parameter_set["figures"] = result
    (folder / "parameters.json").write_text(json.dumps(parameter_set, indent=1) + "\n")
    with open(folder / "gain.csv", "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["volume", "vc_v", "transistor_db", "model_db"])
        for volume, control, measured, predicted in rows:
            writer.writerow([f"{volume:.4f}", f"{control:.5f}", f"{measured:.4f}", f"{predicted:.4f}"])
    for name, value in result.items():
        if not math.isfinite(value):
            raise model.ModelError(f"{name} is {value}")
        print(f"{name} = {value:.5g}")


def command():
    try:
        main()
    except (blocks.BenchError, release.BenchError, measure.MeasureError, model.ModelError, OSError,
            ValueError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    command()
