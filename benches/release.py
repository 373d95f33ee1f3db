"""Attack and release at maximum volume for a 35 dB step of a 1 kHz tone across the knee."""
import math
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from anolevel import measure  # noqa: E402

KNEE = 0.25                      # VTH, knee peak per side above the output common mode
VOLUME = 1                       # VC = VDD (1/2 + VOLUME/6): maximum volume
BELOW_DB = -23                   # low level against the knee
ABOVE_DB = 12                    # high level against the knee
STEP_UP = 10e-3                  # on zero crossings of the tone
STEP_DOWN = 40e-3
RELEASE_BOUND = 250e-3           # simulated time allowed after the step down
TIME_STEP = 10e-6                # 100 points a cycle
STOP_BELOW_THRESHOLD = 0.03      # ENV under VTHR where the run may end, well past the release point
ATTACK_DB = 3
RELEASE_DB = 4
STEADY_DB = 0.5
STEADY_SPAN = 4e-3


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return [pathlib.Path(os.environ[name]) for name in names]


def deck(stimulus, analysis):
    header, netlist, _ = environment()
    microphone = (ROOT / "benches" / "microphone.inc").read_text().replace("$ROOT", str(ROOT))
    return "\n".join([
        "anolevel attack and release run",
        f".include {header}",
        f".include {netlist}",
        f".param volume={VOLUME} knee={KNEE}",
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


def small_signal():
    """Differential gain at 1 kHz, VTH as applied, and VTHR at the operating point."""
    analysis = "\n".join([
        "op",
        "let applied = v(vth)",
        "let replica = v(xdut.xpeak.threshold)",
        "echo \"$&applied $&replica\" > levels.txt",
        "ac lin 1 1k 1k",
        "let gain = abs(v(outp) - v(outn))",
        "echo \"$&gain\" > gain.txt"])
    simulate("gain", deck("vsig sig 0 dc 0 ac 1", analysis), "gain.txt")
    folder = environment()[2]
    try:
        gain = float((folder / "gain.txt").read_text())
        level, threshold = (float(word) for word in (folder / "levels.txt").read_text().split())
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable small-signal result ({error})") from None
    if not (gain > 1 and level > 0 and threshold > 0):
        raise BenchError(f"implausible operating point: gain {gain:.4g}, VTH {level:.4g} V, VTHR {threshold:.4g} V")
    return gain, level, threshold


def step_run(low, high, threshold):
    stop = STEP_DOWN + RELEASE_BOUND
    source = (f"bsig sig 0 v = sin(2 * pi * 1k * time) * "
              f"(time < {STEP_UP:.6g} ? {low:.6g} : (time < {STEP_DOWN:.6g} ? {high:.6g} : {low:.6g}))")
    # The run stops once ENV has fallen well below VTHR after the step down, long after the gain
    # has recovered. The release point must still be found inside the record.
    analysis = "\n".join([
        "save outp outn v(xdut.xpeak.env)",
        f"stop when time > {STEP_DOWN + 1e-3:.6g} when v(xdut.xpeak.env) < {threshold - STOP_BELOW_THRESHOLD:.6g}",
        f"tran {TIME_STEP:.6g} {stop:.6g} 0 {TIME_STEP:.6g}",
        "let vod = v(outp) - v(outn)",
        "let env = v(xdut.xpeak.env)",
        "wrdata step.dat vod env"])
    table = measure.read_table(simulate("step", deck(source, analysis), "step.dat"), ["time", "vod", "env"])

    # A stop condition and a failed time step both interrupt the run, so the log must name the condition.
    log = (environment()[2] / "step.log").read_text()
    if table["time"][-1] < stop * (1 - 1e-6) and "condition met" not in log:
        raise BenchError(f"the transient ended at {table['time'][-1] * 1e3:.4g} ms without its stop condition; see step.log")
    return table


def envelope_figures(table, threshold):
    time = table["time"]
    env = table["env"]

    # Envelopes of the three segments
    # Levels and release use half the peak-to-peak swing of each period, because the coupling
    # capacitors leave a decaying differential offset after each step. Attack is read on single
    # crests, where that offset is small against the overshoot.
    before = measure.swing_envelope(time, table["vod"], 1e3, STEP_UP - STEADY_SPAN, STEP_UP)
    limited = measure.swing_envelope(time, table["vod"], 1e3, STEP_UP, STEP_DOWN)
    after = measure.swing_envelope(time, table["vod"], 1e3, STEP_DOWN)
    crest_times, crests = measure.peaks(time, table["vod"], start=STEP_UP, floor=limited[1].min() / 2)
    rising = crest_times < STEP_DOWN
    final_low = measure.steady_level(*before, STEP_UP - STEADY_SPAN, STEP_UP, STEADY_DB)
    final_high = measure.steady_level(*limited, STEP_DOWN - STEADY_SPAN, STEP_DOWN, STEADY_DB)

    # ANSI S3.22 points
    attack = measure.envelope_entry(crest_times[rising], crests[rising], STEP_UP, final_high, ATTACK_DB)
    try:
        release = measure.envelope_entry(*after, STEP_DOWN, final_low, RELEASE_DB)
    except measure.MeasureError as error:
        if time[-1] < STEP_DOWN + RELEASE_BOUND * (1 - 1e-6):
            raise
        raise BenchError(f"no release point within {RELEASE_BOUND * 1e3:g} ms of the step down ({error}), "
                         f"so release is longer than that and no figure is printed") from None
    return {
        "attack_ms": attack * 1e3,
        "release_ms": release * 1e3,
        "low_swing_mv": final_low * 1e3,
        "limited_swing_mv": final_high * 1e3,
        "up_before_mv": before[1][-1] * 1e3,
        "up_after_mv": limited[1][0] * 1e3,
        "overshoot_db": 20 * math.log10(crests[rising].max() / final_high),
        "down_before_mv": limited[1][-1] * 1e3,
        "down_after_mv": after[1][0] * 1e3,
        "env_at_step_up_mv": (env[time <= STEP_UP][-1] - threshold) * 1e3,
        "env_limited_mv": (env[time <= STEP_DOWN][-1] - threshold) * 1e3,
        "record_ms": time[-1] * 1e3,
    }


def main():
    gain, level, threshold = small_signal()
    knee = 2 * level / gain
    table = step_run(knee * 10 ** (BELOW_DB / 20), knee * 10 ** (ABOVE_DB / 20), threshold)

    figures = {
        "gain_max_db": 20 * math.log10(gain),
        "knee_in_mv": knee * 1e3,
        "time_step_us": TIME_STEP * 1e6,
    }
    figures.update(envelope_figures(table, threshold))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        sys.exit(f"release: {error}")
