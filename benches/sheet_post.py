import math
import os
import pathlib
import sys

import numpy as np

# The measurement package sits beside the benches; no install is needed.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from anolevel import measure  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import post  # noqa: E402

VOLUMES = ("minimum", "mid", "maximum")
CORNER_DROP_DB = 3.0


def folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def magnitudes(path, names):
    """One line of named positive magnitudes under a header line."""
    try:
        lines = [line for line in path.read_text().split("\n") if line.strip()]
        header = lines[0].split()
        values = [float(word) for word in lines[1].split()]
    except (OSError, IndexError, ValueError) as error:
        raise measure.MeasureError(f"{path}: unreadable ({error})") from None
    if header != list(names) or len(values) != len(names):
        raise measure.MeasureError(f"{path}: expected the columns {' '.join(names)}")
    for name, value in zip(names, values):
        if not math.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"{path}: {name} of {value:g} is not a positive magnitude")
    return dict(zip(names, values))


def rejection_db(wanted, unwanted):
    """Input-referred rejection: the differential gain over the gain from the unwanted source."""
    if not (math.isfinite(wanted) and math.isfinite(unwanted)) or wanted <= 0 or unwanted <= 0:
        raise measure.MeasureError(f"gains {wanted:g} and {unwanted:g} must be positive")
    return 20 * math.log10(wanted / unwanted)


def log_value(frequency, value, at):
    """Value at one frequency, interpolated on a logarithmic frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("frequency must rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{at:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log(at), np.log(frequency), value))


def high_pass_corner(frequency, gain, reference=1e3, drop_db=CORNER_DROP_DB):
    """Highest frequency under the reference at which the gain lies drop_db below its value there."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if np.any(gain <= 0):
        raise measure.MeasureError("gain must be positive")
    level = 20 * np.log10(gain)
    target = log_value(frequency, level, reference) - drop_db
    below = np.flatnonzero((frequency < reference) & (level < target))
    if below.size == 0:
        raise measure.MeasureError(f"the gain never falls {drop_db:g} dB below its {reference:g} Hz value")
    index = below[-1]
    if frequency[index + 1] > reference or level[index + 1] < target:
        raise measure.MeasureError("no crossing under the reference frequency")
    share = (target - level[index]) / (level[index + 1] - level[index])
    return float(math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index])))


def steady_amplitude(time, value, frequency, cycles):
    """Fundamental over the last cycles, refused while it still moves by more than 0.1 dB."""
    last = measure.harmonics(time, value, frequency, cycles, count=1)[0]
    earlier_end = time[-1] - cycles / frequency
    keep = time <= earlier_end
    if keep.sum() < 3:
        raise measure.MeasureError("record too short to check settling")
    earlier = measure.harmonics(time[keep], value[keep], frequency, cycles, count=1)[0]
    if last <= 0 or earlier <= 0:
        raise measure.MeasureError("no fundamental")
    if abs(20 * math.log10(last / earlier)) > 0.1:
        raise measure.MeasureError(f"output still moving: {earlier:.4g} V then {last:.4g} V")
    return last


# BENCHES

def rejection():
    gains = magnitudes(folder() / "rejection.txt", ("signal", "supply", "common"))
    return {"psrr_db": rejection_db(gains["signal"], gains["supply"]),
            "cmrr_db": rejection_db(gains["signal"], gains["common"]),
            "gain_db": 20 * math.log10(gains["signal"])}


def input_chain():
    impedances, corners = {}, {}
    for volume in VOLUMES:
        table = measure.read_table(folder() / f"input_{volume}.dat", ["frequency", "gain", "impedance"])
        impedances[volume] = log_value(table["frequency"], table["impedance"], 1e3) / 1e3
        corners[volume] = high_pass_corner(table["frequency"], table["gain"])
    figures = {f"zin_{volume}_kohm": impedances[volume] for volume in VOLUMES}
    figures.update({f"corner_{volume}_hz": corners[volume] for volume in VOLUMES})
    figures["zin_kohm"] = min(impedances.values())
    figures["corner_hz"] = max(corners.values())
    return figures


def swing():
    table = measure.read_table(folder() / "swing.dat", ["time", "vod"])
    if post.stopped_at(folder(), "swing") is not None:
        last = table["time"] >= table["time"][-1] - 1e-3
        output = table["vod"][last]
        return {"swing_vpp": output.max() - output.min(),
                "swing_thd_db": post.residual_db(table["time"][last], output, 1e3)}
    amplitude = steady_amplitude(table["time"], table["vod"], 1e3, cycles=4)
    return {"swing_vpp": 2 * amplitude,
            "swing_thd_db": measure.thd_db(table["time"], table["vod"], 1e3, cycles=4)}


def noise_density():
    table = measure.read_table(folder() / "noise.dat", ["frequency", "inoise_spectrum"])
    if np.any(table["inoise_spectrum"] <= 0):
        raise measure.MeasureError("noise density must be positive")
    density = np.log(table["inoise_spectrum"])
    return {"density_1k_nv": math.exp(log_value(table["frequency"], density, 1e3)) * 1e9,
            "density_10k_nv": math.exp(log_value(table["frequency"], density, 1e4)) * 1e9}


BENCHES = {"rejection": rejection, "input": input_chain, "swing": swing, "noise_density": noise_density}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: sheet_post.py {{{','.join(BENCHES)}}}")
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
