"""Limiting at maximum volume: knee search, then a 12 dB input step from the knee."""
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

# The measurement package sits beside the benches; no install is needed.
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from anolevel import measure  # noqa: E402

KNEES = (0.20, 0.30)             # VTH settings, knee peak per side above the output common mode
VOLUME = 1                       # VC = VDD (1/2 + VOLUME/6): maximum volume
STEP = 10 ** (12 / 20)
SETTLE_RECORD = 20e-3            # each knee-search run
STEP_AT = 20e-3
STEP_RECORD = 50e-3
SEARCH_STEPS = 5


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return [pathlib.Path(os.environ[name]) for name in names]


def deck(stimulus, analysis, knee):
    header, netlist, _ = environment()
    microphone = (ROOT / "benches" / "microphone.inc").read_text().replace("$ROOT", str(ROOT))
    return "\n".join([
        "anolevel limiting run",
        f".include {header}",
        f".include {netlist}",
        f".param volume={VOLUME} knee={knee}",
        stimulus,
        "vpd pd 0 0",
        microphone,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        ".endc",
        ".end", ""])


def simulate(name, text, result):
    folder = environment()[2]
    path = folder / f"{name}.sp"
    path.write_text(text)
    (folder / result).unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / result).is_file():
        raise BenchError(f"ngspice failed on {name}; see {name}.log")
    # ngspice falls back to a transient operating point without an error, so refuse the run.
    if "Transient op started" in run.stdout + run.stderr:
        raise BenchError(f"the operating point of {name} did not converge; see {name}.log")
    return folder / result


def small_signal_gain(knee, tag):
    analysis = "\n".join(["op", "let level = v(vth)", "echo \"$&level\" > knee.txt",
                           "ac lin 1 1k 1k", "let gain = abs(v(outp) - v(outn))", "echo \"$&gain\" > gain.txt"])
    simulate(f"gain{tag}", deck("vsig sig 0 dc 0 ac 1", analysis, knee), "gain.txt")
    folder = environment()[2]
    try:
        return float((folder / "gain.txt").read_text()), float((folder / "knee.txt").read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable small-signal result ({error})") from None


def tone_run(name, source, record, knee, step="5u"):
    analysis = (f"save outp outn sig\ntran {step} {record} 0 {step}\n"
                f"let vod = v(outp) - v(outn)\nwrdata {name}.dat vod v(sig)")
    return measure.read_table(simulate(name, deck(source, analysis, knee), f"{name}.dat"), ["time", "vod", "v(sig)"])


def steady_gain(amplitude, name, knee):
    # The search needs only the fundamental, so it steps at 10 us; the step run keeps 5 us for its THD.
    table = tone_run(name, f"vsig sig 0 dc 0 sin(0 {amplitude:.6g} 1k)", SETTLE_RECORD, knee, "10u")
    output = measure.harmonics(table["time"], table["vod"], 1e3, cycles=2, count=1)[0]
    return output / amplitude


def knee_point(knee, tag):
    """Input amplitude at 1 dB compression, the per-side output peak there, and VTH as the deck applied it."""
    gain, level = small_signal_gain(knee, tag)
    if level <= 0:
        raise BenchError(f"VTH of {level:.3f} V is not positive")
    nominal = 2 * level / gain
    gains = []

    def compression(amplitude):
        gains.append((amplitude, steady_gain(amplitude, f"search{tag}_{len(gains)}", knee)))
        return 20 * math.log10(gain / gains[-1][1])

    amplitude = measure.find_knee(compression, nominal * 0.7, nominal * 1.6, target_db=1.0, steps=SEARCH_STEPS)
    # The last two trials bracket the knee within 3 %, so the gain there is interpolated, not simulated.
    output = measure.log_interpolate(gains, amplitude) * amplitude / 2
    return amplitude, output, level


def main():
    low, high = KNEES
    amplitude, peak, level = knee_point(low, "_low")
    _, peak_high, level_high = knee_point(high, "_high")

    source = (f"bsig sig 0 v = {amplitude:.6g} * sin(2 * pi * 1k * time) * "
              f"(time < {STEP_AT} ? 1 : {STEP:.6g})")
    table = tone_run("step", source, STEP_RECORD, low)
    times, values = measure.peaks(table["time"], table["vod"], floor=peak)
    before = values[(times > STEP_AT - 4e-3) & (times < STEP_AT)]
    if before.size < 4:
        raise BenchError("too few peaks before the step")
    after = values[times > STEP_AT]
    settle = measure.settle_time(times, values, STEP_AT, 0.5)
    limited = table["time"] >= STEP_RECORD - 4.5e-3
    figures = {
        "rise_db": 20 * math.log10(after[-1] / np.mean(before)),
        "settle_ms": settle * 1e3,
        "knee_in_mv": amplitude * 1e3,
        "knee_err_db": 20 * math.log10(peak / level),
        "knee_err_high_db": 20 * math.log10(peak_high / level_high),
        "limited_thd_db": measure.thd_db(table["time"][limited], table["vod"][limited], 1e3, cycles=4),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        sys.exit(f"limit: {error}")
