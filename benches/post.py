"""Figures from the files that a bench deck wrote in its run folder."""
import math
import os
import pathlib
import sys

import numpy as np

# The measurement package sits beside the benches; no install is needed.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from anolevel import measure  # noqa: E402

FOLDER = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def knee_level():
    path = FOLDER / "knee.txt"
    try:
        level = float(path.read_text().split()[0])
    except (OSError, IndexError, ValueError):
        raise measure.MeasureError(f"{path}: no knee level") from None
    if level <= 0:
        raise measure.MeasureError(f"VTH of {level:.3g} V is not positive")
    return level


def knee_margin_db(differential_peak):
    return 20 * math.log10(knee_level() / (differential_peak / 2))


# RUNAWAY RECORDS

def stopped_at(folder, name):
    """Time at which the runaway condition stopped the transient that wrote NAME.dat, or None.

    Each deck writes NAME_end.txt with the planned and the reached end of its transient. A record that
    ends early must have been stopped by the deck's own condition, which ngspice reports in run.log.
    """
    path = pathlib.Path(folder) / f"{name}_end.txt"
    planned, reached = numbers_line(path, 2)
    if not 0 < reached <= planned * (1 + 1e-6):
        raise measure.MeasureError(f"{path}: reached end {reached:.4g} s against a planned {planned:.4g} s")
    if reached >= planned * (1 - 1e-6):
        return None
    log = pathlib.Path(folder) / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise measure.MeasureError(f"{log}: unreadable ({error})") from None
    if "condition met" not in text:
        raise measure.MeasureError(f"the {name} transient ended at {reached * 1e3:.4g} ms without its stop condition")
    print(f"{name}: runaway output, transient stopped at {reached * 1e3:.4g} ms; figures from what ran",
          file=sys.stderr)
    return reached


def residual_db(time, value, frequency):
    """Everything but a sine of the given frequency (and an offset), in dB of that sine, by least squares.

    It reads a record of any length, so it also gives a distortion figure for a run cut short.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise measure.MeasureError("a distortion fit needs equal records of four points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("record holds NaN, infinity or a time that does not rise")
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time)])
    weights = np.gradient(time)
    root = np.sqrt(weights)
    coefficients = np.linalg.lstsq(basis * root[:, None], value * root, rcond=None)[0]
    fundamental = np.hypot(coefficients[0], coefficients[1]) / math.sqrt(2)
    residual = math.sqrt(np.sum(weights * (value - basis @ coefficients) ** 2) / np.sum(weights))
    if fundamental <= 0:
        raise measure.MeasureError("no fundamental")
    return 20 * math.log10(max(residual, 1e-30) / fundamental)


def largest(value):
    """The sample of greatest magnitude, with its sign."""
    value = np.asarray(value, dtype=float)
    return float(value[np.argmax(np.abs(value))])


def noise():
    table = measure.read_table(FOLDER / "noise.dat", ["frequency", "inoise_spectrum"])
    total = measure.integrated_noise(table["frequency"], table["inoise_spectrum"], 100, 8e3)
    return {"vn_in_uvrms": total * 1e6}


def thd():
    table = measure.read_table(FOLDER / "thd.dat", ["time", "vod"])
    time, output = table["time"], table["vod"]
    if stopped_at(FOLDER, "thd") is not None:
        swing = output.max() - output.min()
        return {"thd_db": residual_db(time, output, 1e3), "vout_vpp": swing,
                "knee_margin_db": knee_margin_db(swing / 2)}
    window = time >= time[-1] - 4e-3
    swing = output[window].max() - output[window].min()
    return {"thd_db": measure.thd_db(time, output, 1e3, cycles=4),
            "vout_vpp": swing,
            "knee_margin_db": knee_margin_db(swing / 2)}


def quad():
    path = FOLDER / "levels.txt"
    try:
        supply, common, cross_gate = (float(word) for word in path.read_text().split())
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: no gate levels ({error})") from None
    drop = measure.cross_drop(supply, common, cross_gate)
    table = measure.read_table(FOLDER / "quad.dat", ["time", "current"])
    # The quad is driven from sources, so a record cut short by the amplifier beside it still gives
    # its harmonic over the last whole cycle that ran.
    cycles = 2 if stopped_at(FOLDER, "quad") is None else 1
    return {"hd3_db": measure.harmonic_db(table["time"], table["current"], 1e3, cycles=cycles, order=3),
            "cross_drop_v": drop}


def tone():
    table = measure.read_table(FOLDER / "tone.dat", ["time", "vod", "v(sig)", "common"])
    if stopped_at(FOLDER, "tone") is not None:
        output = np.abs(table["vod"]).max()
        source = np.abs(table["v(sig)"]).max()
        if source <= 0:
            raise measure.MeasureError("no source signal in the record")
        return {"gain_db": 20 * math.log10(output / source), "knee_margin_db": knee_margin_db(output),
                "cm_error_mv": largest(table["common"]) * 1e3}
    output = measure.harmonics(table["time"], table["vod"], 1e3, cycles=4, count=1)[0]
    source = measure.harmonics(table["time"], table["v(sig)"], 1e3, cycles=4, count=1)[0]
    common = measure.cycle_mean(table["time"], table["common"], 1e3, cycles=4)
    return {"gain_db": 20 * math.log10(output / source), "knee_margin_db": knee_margin_db(output),
            "cm_error_mv": common * 1e3}


def wakeup(release=200e-6, delay=500e-6):
    table = measure.read_table(FOLDER / "wakeup.dat", ["time", "vod"])
    time, output = table["time"], table["vod"]
    cycles = 4 if stopped_at(FOLDER, "wakeup") is None else 1
    final = measure.harmonics(time, output, 4e3, cycles=cycles, count=1)[0]
    times, values = measure.peaks(time, output, start=release + delay, floor=0.3 * final)
    return {"peak_err_db": measure.worst_peak_error_db(times, values, release + delay, final),
            "knee_margin_db": knee_margin_db(final)}


def numbers(path, columns):
    """Rows of numbers under a header line, as a two-dimensional array."""
    try:
        lines = path.read_text().split("\n")
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: unreadable ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != columns or not np.all(np.isfinite(rows)):
        raise measure.MeasureError(f"{path}: expected rows of {columns} numbers")
    return rows


def numbers_line(path, count):
    """The numbers on the first line of a file."""
    try:
        values = [float(word) for word in path.read_text().split()]
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: unreadable ({error})") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"{path}: expected {count} numbers")
    return values


def vc_sweep():
    path = FOLDER / "sweep.txt"
    rows = numbers(path, 2)
    control = numbers(FOLDER / "control.txt", 3)
    high = numbers_line(FOLDER / "high.txt", 1)[0]
    supply, common = numbers_line(FOLDER / "levels.txt", 2)
    if rows.shape[0] < 5:
        raise measure.MeasureError(f"{path}: expected five or more rows")
    volume, gain = rows.T
    if np.any(np.diff(volume) <= 0):
        raise measure.MeasureError(f"{path}: volume must rise")
    if control.shape[0] != 3 or list(control[:, 0]) != [-1, 0, 1]:
        raise measure.MeasureError("control.txt: expected minimum, mid and maximum volume")
    line = np.polyval(np.polyfit(volume, gain, 1), volume)
    stopped_at(FOLDER, "probe")
    probe = measure.read_table(FOLDER / "probe.dat", ["gate_source", "conductance"])
    overdrive = supply - common - measure.linear_threshold(probe["gate_source"], probe["conductance"])
    if overdrive <= 0:
        raise measure.MeasureError(f"quad overdrive {overdrive:.3g} V is not positive")
    return {"span_db": gain[-1] - gain[0],
            "law_dev_db": float(np.max(np.abs(gain - line))),
            "gain_max_db": gain[-1],
            "gain_min_db": gain[0],
            "droop_8k_db": gain[-1] - high,
            "x_min": control[0, 1],
            "x_max": control[2, 1],
            "vov_v": overdrive,
            "d_over_vov": control[1, 2] / overdrive}


def loop_gain(name, margin=measure.phase_margin):
    voltage = measure.read_table(FOLDER / f"{name}_voltage.dat", ["frequency", "tv_re", "tv_im"])
    current = measure.read_table(FOLDER / f"{name}_current.dat", ["frequency", "ti_re", "ti_im"])
    if not np.allclose(voltage["frequency"], current["frequency"]):
        raise measure.MeasureError(f"{name}: the two injections have different frequencies")
    gain = measure.middlebrook(voltage["tv_re"] + 1j * voltage["tv_im"], current["ti_re"] + 1j * current["ti_im"])
    return margin(voltage["frequency"], gain)


def open_loop(name):
    table = measure.read_table(FOLDER / f"ota_{name}.dat", ["frequency", "ota_re", "ota_im"])
    return table["frequency"], table["ota_re"] + 1j * table["ota_im"]


def loop():
    figures = {}
    for name in ("dm", "cm", "overdrive", "copy", "knee"):
        crossing, margin = loop_gain(name)
        figures[f"pm_{name}_deg"] = margin
        figures[f"ugf_{name}_mhz"] = crossing / 1e6
    # Opened at the integrator, the rest of the common-mode path regenerates at DC, so the return
    # ratio is negative there and only its unity crossings give the margin.
    crossing, margin = loop_gain("integral", measure.crossing_margin)
    figures["pm_integral_deg"] = margin
    figures["ugf_integral_mhz"] = crossing / 1e6
    # GBW is read at 100 kHz: the quads' feedthrough flattens the response near 1 MHz.
    gain, bandwidth = measure.worst_open_loop([open_loop("min"), open_loop("max")])
    figures["ota_gain_1k_db"] = gain
    figures["ota_gbw_mhz"] = bandwidth / 1e6
    return figures


def cm_step(step=20e-6, before=5e-6, floor=10e-6):
    table = measure.read_table(FOLDER / "step.dat", ["time", "common"])
    time, common = table["time"], table["common"]
    # A runaway record is measured as it stands: growing lobes give a negative damping. The floor
    # lies well above the record's numerical jitter of a few microvolts.
    stopped_at(FOLDER, "step")
    quiet = (time >= step - before) & (time < step)
    if np.count_nonzero(quiet) < 3:
        raise measure.MeasureError("fewer than three points before the step")
    deviation = common - np.mean(common[quiet])
    damping, lobes = measure.ringing(time, deviation, step, floor)
    return {"damping": damping, "lobes": lobes, "peak_mv": np.max(np.abs(deviation[time >= step])) * 1e3}


def startup(fraction=0.01, hold=0.5e-3, coupling_hold=0.1):
    path = FOLDER / "final.txt"
    try:
        lines = path.read_text().split("\n")
        finals = dict(zip(lines[0].split(), (float(word) for word in lines[1].split())))
    except (OSError, IndexError, ValueError) as error:
        raise measure.MeasureError(f"{path}: unreadable ({error})") from None
    bias = ["vbp", "vbn", "vcm", "vbt", "output_cm"]
    inputs = ["inp", "inn"]
    if sorted(finals) != sorted(bias + inputs):
        raise measure.MeasureError(f"{path}: expected {', '.join(bias + inputs)}")

    # A runaway record is measured as it stands: a node that never settled fails its entry.
    stopped_at(FOLDER, "startup")
    table = measure.read_table(FOLDER / "startup.dat", ["time"] + bias)
    times, slowest = measure.slowest_entry(table["time"], {name: table[name] for name in bias},
                                           {name: finals[name] for name in bias}, fraction, hold)
    figures = {f"{name}_ms": value * 1e3 for name, value in times.items()}
    figures["startup_ms"] = times[slowest] * 1e3

    stopped_at(FOLDER, "coupling")
    table = measure.read_table(FOLDER / "coupling.dat", ["time"] + inputs)
    times, slowest = measure.slowest_entry(table["time"], {name: table[name] for name in inputs},
                                           {name: finals[name] for name in inputs}, fraction, coupling_hold)
    figures["coupling_ms"] = times[slowest] * 1e3
    return figures


BENCHES = {"noise": noise, "quad": quad, "thd": thd, "tone": tone, "wakeup": wakeup, "vc_sweep": vc_sweep,
           "loop": loop, "startup": startup, "cm_step": cm_step}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{','.join(BENCHES)}}}")
    try:
        figures = BENCHES[sys.argv[1]]()
    except measure.MeasureError as error:
        sys.exit(f"{sys.argv[1]}: {error}")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"{sys.argv[1]}: {name} is not finite")
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
