import math
import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

VOLUMES = np.linspace(-1, 1, 13)     # the vc_sweep settings, VC = VDD (1/2 + v/6)
KNEES = (0.20, 0.25, 0.30)           # VTH settings for the threshold replica
QUAD_GATE_STEP = 0.02                # V, cross-gate grid of the quad tables
CONTROL_POINTS = 145                 # VC grid of the pair transfer
ENVELOPE_STEP = 0.005                # V, ENV and E grids
MISMATCH_PAIRS = 64
OTA_OFFSET_LIMIT = 0.02              # V, differential output of the open-loop OTA
RAMP_TIME = 20e-3                    # s, each way of the follower gate ramp
RAMP_STEP = 20e-6
SWING_DRIVE = 0.3                    # V, differential drive of the summing nodes, each way
SWING_RAMP = 5e-3                    # s, from rest to either end
SWING_HOLD = 2e-3
SWING_FLAT = 0.005                   # V, allowed drift of a saturated output


class BenchError(RuntimeError):
    pass


# RUNNING

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist, folder = (pathlib.Path(os.environ[name]) for name in names[:3])
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"unreadable corner ({error})") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return {"header": header, "netlist": netlist, "folder": folder, "vdd": supply,
            "temp": temperature, "corner": os.environ.get("SIGNOFF_CORNER", "")}


def deck(title, body, control, mismatch=False):
    setting = environment()
    lines = [title, f".include {setting['header']}"]
    if mismatch:
        lines.append(".param MC_MM_SWITCH=1")
    lines += [f".include {setting['netlist']}", "vdd vdd 0 {vdd}", "iref 0 ibias dc 1u", "vpd pd 0 0",
              body, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              control, ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(name, text, results):
    folder = environment()["folder"]
    path = folder / f"{name}.sp"
    path.write_text(text)
    for result in results:
        (folder / result).unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    missing = [result for result in results if not (folder / result).is_file()]
    if run.returncode != 0 or missing:
        raise BenchError(f"ngspice failed on {name}; see {name}.log")
    # ngspice falls back to a transient operating point without an error, so refuse the run.
    if "Transient op started" in log:
        raise BenchError(f"the operating point of {name} did not converge; see {name}.log")
    return [folder / result for result in results]


def read_rows(path, names):
    """Named columns of a whitespace table with one header line; every other line must parse."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty file")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}, line {number}: unparsed line {line.strip()!r}") from None
        if len(values) != len(header):
            raise BenchError(f"{path}, line {number}: {len(values)} values under {len(header)} columns")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path}: no rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: NaN or infinity in the table")
    return {name: data[:, header.index(name)] for name in names}


def echo(path, *names):
    return f"echo \"{' '.join('$&' + name for name in names)}\" >> {path}"


def head(path, *names):
    return f"echo \"{' '.join(names)}\" > {path}"


# COMMON BLOCKS
BIAS = "xbias vdd 0 ibias pd inp inn vcm vmid vbp vbn pdb copy copy anolevel_bias"
INPUTS_AT_COMMON = "binp_keep inp 0 v = v(vcm)\nbinn_keep inn 0 v = v(vcm)"


def levels(path):
    table = read_rows(path, ["supply", "common", "middle"])
    return {"vdd_v": float(table["supply"][0]), "vcm_v": float(table["common"][0]),
            "vmid_v": float(table["middle"][0])}


LEVELS = "\n".join(["let supply = v(vdd)", "let common = v(vcm)", "let middle = v(vmid)",
                    head("levels.txt", "supply", "common", "middle"),
                    echo("levels.txt", "supply", "common", "middle")])


# QUADS
def quad_bench():
    """Each quad device group's conductance at VDS = 0 against the cross-gate voltage."""
    supply = environment()["vdd"]
    gates = np.arange(0.5, supply + 1e-9, QUAD_GATE_STEP)
    body = "\n".join([
        BIAS,
        "xcore vdd 0 inp inn outp outn gate gate vcm vbp vcmfb o1p o1n anolevel_core",
        "vgate gate 0 dc 1.5",
        "vcmfb vcmfb 0 0.6",
        "vo1p o1p 0 0.7",
        "vo1n o1n 0 0.7",
        "bhold hold 0 v = v(vcm)",
        "vinp inp hold dc 0 ac 0",
        "vinn inn hold dc 0 ac 0",
        "voutp outp hold dc 0 ac 0",
        "voutn outn hold dc 0 ac 0",
        "vsump xcore.sump hold dc 0",
        "vsumn xcore.sumn hold dc 0"])
    control = ["op", LEVELS, head("quad.txt", "gate", "terminal", "into_sump", "into_sumn")]
    for gate in gates:
        control.append(f"alter vgate dc = {gate:.6f}")
        for index, terminal in enumerate(("vinp", "vinn", "voutp", "voutn")):
            control += [f"alter @{terminal}[acmag] = 1", "ac lin 1 1k 1k",
                        f"let gate = {gate:.6f}", f"let terminal = {index}",
                        "let into_sump = real(i(vsump))", "let into_sumn = real(i(vsumn))",
                        echo("quad.txt", "gate", "terminal", "into_sump", "into_sumn"),
                        f"alter @{terminal}[acmag] = 0"]
    paths = simulate("quads", deck("anolevel quad conductances", body, "\n".join(control)),
                     ["levels.txt", "quad.txt"])
    table = read_rows(paths[1], ["gate", "terminal", "into_sump", "into_sumn"])
    groups = {}
    for index, terminal in enumerate(("inp", "inn", "outp", "outn")):
        rows = table["terminal"] == index
        if np.count_nonzero(rows) != gates.size:
            raise BenchError(f"quad table: {np.count_nonzero(rows)} rows for {terminal}, {gates.size} expected")
        groups[terminal] = (table["into_sump"][rows], table["into_sumn"][rows])
    # Fixed devices run INP to SUMP and INN to SUMN in MRC1, OUTP to SUMN and OUTN to SUMP in MRC2.
    quads = {
        "gate_v": gates.tolist(),
        "mrc1": {"fixed_p_s": groups["inp"][0], "cross_p_s": groups["inp"][1],
                 "fixed_n_s": groups["inn"][1], "cross_n_s": groups["inn"][0]},
        "mrc2": {"fixed_p_s": groups["outp"][1], "cross_p_s": groups["outp"][0],
                 "fixed_n_s": groups["outn"][0], "cross_n_s": groups["outn"][1]},
    }
    for name in ("mrc1", "mrc2"):
        quads[name] = {key: np.asarray(value).tolist() for key, value in quads[name].items()}
    return levels(paths[0]), quads


# GAIN CONTROL
def gain_control_bench(rest_envelope, threshold):
    """V1 and V2 against VC with ENV at rest, and against ENV at maximum volume.

    The peak detector drives E here, with ENV held by a source, because its gain resistor loads VMID
    by about 20 mV and VMID is the pair's reference."""
    supply = environment()["vdd"]
    low, high = supply / 3, 2 * supply / 3
    step = (high - low) / (CONTROL_POINTS - 1)
    body = "\n".join([
        BIAS, INPUTS_AT_COMMON,
        f"vvc vc 0 dc {supply / 2:.6f}",
        "vvth vth 0 dc 0.25",
        "boutp outp 0 v = v(vcm)",
        "boutn outn 0 v = v(vcm)",
        f"venv xpeak.env 0 dc {rest_envelope:.6f}",
        "xpeak vdd 0 outp outn vth vmid e vcm pd pdb vbp vbn knee knee anolevel_peak_detector",
        "xgain vdd 0 vc vmid e ibias v1 v2 vbn vbt vbt pd pdb anolevel_gain_control"])
    control = "\n".join([
        "op", LEVELS,
        f"dc vvc {low:.9g} {high + step / 2:.9g} {step:.9g}",
        "let control = v(vc)", "let gate = v(e)", "let gate1 = v(v1)", "let gate2 = v(v2)",
        "wrdata control.dat control gate gate1 gate2",
        f"alter vvc dc = {high:.6f}",
        f"dc venv 0 {min(threshold + 0.25, supply):.6f} {ENVELOPE_STEP}",
        "let envelope = v(xpeak.env)", "let gate = v(e)", "let gate1 = v(v1)", "let gate2 = v(v2)",
        "wrdata envelope.dat envelope gate gate1 gate2"])
    paths = simulate("gain_control", deck("anolevel gain control transfer", body, control),
                     ["levels.txt", "control.dat", "envelope.dat"])
    volume = read_rows(paths[1], ["control", "gate", "gate1", "gate2"])
    limiting = read_rows(paths[2], ["envelope", "gate", "gate1", "gate2"])
    return levels(paths[0]), {
        "vc_v": volume["control"].tolist(), "v1_v": volume["gate1"].tolist(), "v2_v": volume["gate2"].tolist(),
        "e_v": volume["gate"].tolist(), "rest_env_v": rest_envelope,
        "limit_env_v": limiting["envelope"].tolist(), "limit_e_v": limiting["gate"].tolist(),
        "limit_v1_v": limiting["gate1"].tolist(), "limit_v2_v": limiting["gate2"].tolist()}


# PEAK DETECTOR
def peak_detector_bench():
    """Threshold replica, bleed, hold capacitance, follower I-V and E against ENV."""
    supply = environment()["vdd"]
    body = "\n".join([
        BIAS, INPUTS_AT_COMMON,
        "vvth vth 0 dc 0.25",
        "voutp outp 0 dc 0",
        "voutn outn 0 dc 0",
        "venv xpeak.env 0 dc 0.2 ac 0",
        "xpeak vdd 0 outp outn vth vmid e vcm pd pdb vbp vbn knee knee anolevel_peak_detector"])
    first = "\n".join(
        ["op", LEVELS, head("threshold.txt", "knee", "replica")] +
        [line for knee in KNEES for line in (
            f"alter vvth dc = {knee}", "op", f"let knee = {knee}", "let replica = v(xpeak.threshold)",
            echo("threshold.txt", "knee", "replica"))])
    paths = simulate("peak_levels", deck("anolevel peak detector levels", body, first),
                     ["levels.txt", "threshold.txt"])
    common = levels(paths[0])
    replica = read_rows(paths[1], ["knee", "replica"])
    threshold = float(np.interp(0.25, replica["knee"], replica["replica"]))

    envelopes = threshold + np.array([-0.3, -0.2, -0.12, -0.06, -0.03, 0.0, 0.03, 0.06, 0.1])
    envelopes = envelopes[envelopes > 0.02]
    control = [
        "alter vvth dc = 0.25", "op",
        f"dc venv 0 {supply * 0.6:.6f} {ENVELOPE_STEP}",
        "let envelope = v(xpeak.env)", "let bleed = -i(venv)", "let gate = v(e)",
        "wrdata bleed.dat envelope bleed gate",
        f"alter venv dc = {threshold:.6f}", "alter @venv[acmag] = 1", "ac lin 1 1k 1k",
        "let capacitance = -imag(i(venv)) / (2 * pi * 1k)", head("hold.txt", "capacitance"),
        echo("hold.txt", "capacitance"), "alter @venv[acmag] = 0", "save outp venv#branch"]
    # A DC sweep of the follower gate fell back to gmin stepping at every point and took minutes, so
    # the gate is ramped up and down in a transient and the two ramps are averaged, which cancels
    # the gate capacitance's current.
    for index, envelope in enumerate(envelopes):
        control += [f"alter venv dc = {envelope:.6f}", f"tran {RAMP_STEP} {2 * RAMP_TIME} 0 {RAMP_STEP}",
                    "let output = v(outp)", "let current = i(venv)",
                    f"wrdata follower{index}.dat output current"]
    ramp = f"pwl(0 0 {RAMP_TIME} {supply:.6f} {2 * RAMP_TIME} 0)"
    body = body.replace("voutp outp 0 dc 0", f"voutp outp 0 dc 0 {ramp}")
    paths = simulate("peak_detector", deck("anolevel peak detector transfer", body, "\n".join(control)),
                     ["bleed.dat", "hold.txt"] + [f"follower{index}.dat" for index in range(envelopes.size)])
    bleed = read_rows(paths[0], ["envelope", "bleed", "gate"])
    hold = read_rows(paths[1], ["capacitance"])
    outputs = np.arange(0, supply + ENVELOPE_STEP / 2, ENVELOPE_STEP)
    currents = []
    for index in range(envelopes.size):
        table = read_rows(paths[2 + index], ["time", "output", "current"])
        rising = table["time"] <= RAMP_TIME
        falling = table["time"] >= RAMP_TIME
        up = np.interp(outputs, table["output"][rising], table["current"][rising])
        down = np.interp(outputs, table["output"][falling][::-1], table["current"][falling][::-1])
        current = (up + down) / 2
        # Outputs at VSS leave the followers off, so the first point is the bleed alone.
        currents.append((current - current[0]).tolist())
    return common, {
        "knee_v": replica["knee"].tolist(), "replica_v": replica["replica"].tolist(),
        "threshold_v": threshold,
        "bleed_env_v": bleed["envelope"].tolist(), "bleed_a": bleed["bleed"].tolist(),
        "e_v": bleed["gate"].tolist(),
        "hold_f": float(hold["capacitance"][0]),
        "follower_env_v": envelopes.tolist(), "follower_gate_v": outputs.tolist(),
        "follower_a": currents}


# OTA
def open_loop(first, second):
    return "\n".join([
        BIAS,
        "xcore core_vdd 0 inp inn outp outn v1 v2 vcm vbp vcmfb o1p o1n anolevel_core",
        "vcore core_vdd vdd dc 0",
        "xout vdd 0 o1p o1n outp outn vcm vbp vcmfb o1p o1n integral integral anolevel_output_stage",
        "clp outp 0 5p", "cln outn 0 5p",
        f"vv1 v1 0 dc {first:.6f}", f"vv2 v2 0 dc {second:.6f}",
        "binp inp 0 v = v(vcm)", "binn inn 0 v = v(vcm)",
        "vdrive drive 0 dc 0 ac 1",
        "bsump xcore.sump 0 v = v(vcm) + 0.5 * v(drive)",
        "bsumn xcore.sumn 0 v = v(vcm) - 0.5 * v(drive)"])


def ota_bench(gates):
    """Open-loop gain at 1 kHz under the quads' load, and input noise density at maximum volume.

    The summing nodes and inputs are held, so the quads load the outputs as in the amplifier
    while their noise flows into the holding sources. The response and the noise are taken at the
    last gate setting."""
    body = open_loop(1.2, 1.2)
    control = ["op", head("ota_op.txt", "offset", "tail"), head("ota.txt", "gate1", "gate2", "gain_re", "gain_im")]
    for first, second in gates:
        control += [f"alter vv1 dc = {first:.6f}", f"alter vv2 dc = {second:.6f}", "op",
                    "let offset = v(outp) - v(outn)", "let tail = -i(vcore)", echo("ota_op.txt", "offset", "tail"),
                    "ac lin 1 1k 1k", f"let gate1 = {first:.6f}", f"let gate2 = {second:.6f}",
                    "let gain = (v(outp) - v(outn)) / v(drive)", "let gain_re = real(gain)",
                    "let gain_im = imag(gain)", echo("ota.txt", "gate1", "gate2", "gain_re", "gain_im")]
    control += ["ac dec 20 50 20k", "let response = (v(outp) - v(outn)) / v(drive)",
                "let response_re = real(response)", "let response_im = imag(response)",
                "wrdata ota_response.dat response_re response_im"]
    paths = simulate("ota", deck("anolevel OTA under the quads' load", body, "\n".join(control)),
                     ["ota_op.txt", "ota.txt", "ota_response.dat"])
    # The noise runs on its own, because after the gain loop its operating point left no noise plot.
    first, second = gates[-1]
    quiet = open_loop(first, second)
    noise_control = "\n".join(["op", "noise v(outp, outn) vdrive dec 40 50 20k", "setplot noise1",
                                "let density = inoise_spectrum", "wrdata ota_noise.dat density"])
    paths += simulate("ota_noise", deck("anolevel OTA input noise", quiet, noise_control), ["ota_noise.dat"])
    bias = read_rows(paths[0], ["offset", "tail"])
    gain = read_rows(paths[1], ["gate1", "gate2", "gain_re", "gain_im"])
    response = read_rows(paths[2], ["frequency", "response_re", "response_im"])
    noise = read_rows(paths[3], ["frequency", "density"])
    if gain["gate1"].size != len(gates) or bias["tail"].size != len(gates):
        raise BenchError(f"OTA table: {gain['gate1'].size} rows, {len(gates)} expected")
    # Open loop, a few uV of systematic offset is normal; tens of mV means the outputs left their range.
    if np.max(np.abs(bias["offset"])) > OTA_OFFSET_LIMIT:
        raise BenchError(f"the open-loop OTA sits {np.max(np.abs(bias['offset'])) * 1e3:.1f} mV off balance")
    return {
        "v1_v": gain["gate1"].tolist(), "v2_v": gain["gate2"].tolist(),
        "gain_re": gain["gain_re"].tolist(), "gain_im": gain["gain_im"].tolist(),
        "offset_v": bias["offset"].tolist(), "tail_a": float(bias["tail"][-1]),
        "response_frequency_hz": response["frequency"].tolist(),
        "response_re": response["response_re"].tolist(), "response_im": response["response_im"].tolist(),
        "noise_frequency_hz": noise["frequency"].tolist(), "noise_v_per_rthz": noise["density"].tolist()}



# OUTPUT SWING
def swing_windows():
    """Second halves of the holds at the positive and the negative end of the drive."""
    ramp, hold = SWING_RAMP, SWING_HOLD
    return (ramp + hold / 2, ramp + hold), (3 * ramp + 1.5 * hold, 3 * ramp + 2 * hold)


def swing_limits(table, rest_p, rest_n):
    """Per-side output excursions from rest with the open-loop OTA driven hard both ways."""
    time, drive = table["time"], table["drive"]
    levels = {}
    for sign, (start, stop) in zip((1, -1), swing_windows()):
        held = (time >= start) & (time <= stop)
        if np.count_nonzero(held) < 3 or np.any(np.abs(drive[held] - sign * SWING_DRIVE) > 1e-3 * SWING_DRIVE):
            raise BenchError(f"swing table: the drive is not held at {sign * SWING_DRIVE:g} V "
                             f"from {start * 1e3:g} to {stop * 1e3:g} ms")
        # A held drive must leave flat outputs, or they never reached their limits.
        for name in ("positive", "negative"):
            spread = float(np.ptp(table[name][held]))
            if spread > SWING_FLAT:
                raise BenchError(f"{name} output still moves by {spread * 1e3:.1f} mV at {sign * SWING_DRIVE:g} V")
            levels[name, sign] = float(np.mean(table[name][held]))
    high_p, low_p = (function(levels["positive", 1], levels["positive", -1]) for function in (max, min))
    high_n, low_n = (function(levels["negative", 1], levels["negative", -1]) for function in (max, min))
    upper = min(high_p - rest_p, high_n - rest_n)
    lower = min(rest_p - low_p, rest_n - low_n)
    if not (upper > 0 and lower > 0):
        raise BenchError(f"outputs do not swing both ways from rest "
                         f"({upper * 1e3:.1f} mV up, {lower * 1e3:.1f} mV down)")
    return {"drive_v": SWING_DRIVE, "rest_p_v": rest_p, "rest_n_v": rest_n, "high_p_v": high_p, "low_p_v": low_p,
            "high_n_v": high_n, "low_n_v": low_n, "upper_v": upper, "lower_v": lower}


def swing_bench(first, second):
    """Output limits of the open-loop OTA under the quads' load, at the given gate voltages."""
    # A DC sweep of the drive stalled for minutes in gmin stepping, because the open-loop gain carries the
    # outputs from rest to the rails within one step. The drive is ramped in a transient instead and held
    # at each end, where the outputs are read.
    ramp, hold = SWING_RAMP, SWING_HOLD
    corners = [(0, 0), (ramp, SWING_DRIVE), (ramp + hold, SWING_DRIVE), (3 * ramp + hold, -SWING_DRIVE),
               (3 * ramp + 2 * hold, -SWING_DRIVE)]
    wave = " ".join(f"{time:.6g} {level:.6g}" for time, level in corners)
    body = open_loop(first, second).replace("vdrive drive 0 dc 0 ac 1", f"vdrive drive 0 dc 0 pwl({wave})")
    control = "\n".join([
        "op", "let rest_p = v(outp)", "let rest_n = v(outn)",
        head("swing_rest.txt", "rest_p", "rest_n"), echo("swing_rest.txt", "rest_p", "rest_n"),
        f"tran {RAMP_STEP} {corners[-1][0]:.6g} 0 {RAMP_STEP}",
        "let drive = v(drive)", "let positive = v(outp)", "let negative = v(outn)",
        "wrdata swing.dat drive positive negative"])
    paths = simulate("swing", deck("anolevel open-loop output swing", body, control), ["swing_rest.txt", "swing.dat"])
    rest = read_rows(paths[0], ["rest_p", "rest_n"])
    table = read_rows(paths[1], ["time", "drive", "positive", "negative"])
    return swing_limits(table, float(rest["rest_p"][0]), float(rest["rest_n"][0]))


# INPUT PAIR MISMATCH
OUTPUT_OF = {"sump": "o1p", "sumn": "o1n"}


def pair_geometry(netlist):
    """Finger width, length and count a side of the OTA input pair, read from the netlist."""
    sides = {"sump": [], "sumn": []}
    inside = False
    for line in pathlib.Path(netlist).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "anolevel_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][:1] in "Xx" and len(words) > 5 and words[5] == "sky130_fd_pr__pfet_01v8":
            gate, channel = words[2].lower(), {words[1].lower(), words[3].lower()}
            # The load replica also hangs on the summing nodes, so only devices between TAIL and O1 count.
            if gate in sides and channel == {"tail", OUTPUT_OF[gate]}:
                size = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line.lower()))
                if "w" not in size or "l" not in size:
                    raise BenchError(f"input pair device without w or l: {line.strip()}")
                sides[gate].append((float(size["w"]), float(size["l"])))
    if not sides["sump"] or len(sides["sump"]) != len(sides["sumn"]):
        raise BenchError(f"input pair: {len(sides['sump'])} and {len(sides['sumn'])} fingers a side")
    shapes = set(sides["sump"]) | set(sides["sumn"])
    if len(shapes) != 1:
        raise BenchError(f"input pair fingers of several sizes: {sorted(shapes)}")
    width, length = shapes.pop()
    return width, length, len(sides["sump"])


def pair_mismatch_bench(finger_current):
    """V_SG spread of pairs of input pair fingers at the pair's current, with the kit's mismatch on."""
    width, length, count = pair_geometry(environment()["netlist"])
    lines = []
    for index in range(2 * MISMATCH_PAIRS):
        lines += [f"xfinger{index} gate{index} gate{index} vdd vdd sky130_fd_pr__pfet_01v8 "
                  f"w={width:g} l={length:g} ad={0.29 * width:g} as={0.29 * width:g} "
                  f"pd={2 * width + 0.58:g} ps={2 * width + 0.58:g}",
                  f"ifinger{index} gate{index} 0 dc {finger_current:.6g}"]
    control = ["op", head("spread.txt", "pair", "spread")]
    for index in range(MISMATCH_PAIRS):
        control += [f"let pair = {index}", f"let spread = v(gate{2 * index}) - v(gate{2 * index + 1})",
                    echo("spread.txt", "pair", "spread")]
    paths = simulate("pair_mismatch", deck("anolevel input pair finger mismatch", "\n".join(lines),
                                           "\n".join(control), mismatch=True), ["spread.txt"])
    spread = read_rows(paths[0], ["pair", "spread"])["spread"]
    if spread.size != MISMATCH_PAIRS:
        raise BenchError(f"mismatch table: {spread.size} pairs, {MISMATCH_PAIRS} expected")
    sigma = float(np.std(spread, ddof=1))
    if not sigma > 0:
        raise BenchError("the mismatch bench gave no spread, so the kit's mismatch was not applied")
    return {"finger_w_um": width, "finger_l_um": length, "fingers_a_side": count,
            "finger_current_a": finger_current, "finger_sigma_v": sigma,
            "pelgrom_avt_mv_um": sigma * 1e3 * math.sqrt(width * length),
            "pair_sigma_v": sigma / math.sqrt(count)}


# WHOLE AMPLIFIER
def amplifier_bench():
    """Gain of the whole amplifier at 1 kHz at the vc_sweep volumes, with its DC gate levels."""
    setting = environment()
    microphone = (ROOT / "benches" / "microphone.inc").read_text().replace("$ROOT", str(ROOT))
    control = ["op", head("amplifier_op.txt", "volume", "gate1", "gate2", "envelope"),
               head("amplifier.txt", "volume", "gain_db")]
    for volume in VOLUMES:
        control += [f"alter vvc dc = {setting['vdd'] * (0.5 + volume / 6):.6f}", "op",
                    f"let volume = {volume:.6f}", "let gate1 = v(xdut.v1)", "let gate2 = v(xdut.v2)",
                    "let envelope = v(xdut.xpeak.env)",
                    echo("amplifier_op.txt", "volume", "gate1", "gate2", "envelope"),
                    "ac lin 1 1k 1k", f"let volume = {volume:.6f}", "let gain_db = db(v(outp) - v(outn))",
                    echo("amplifier.txt", "volume", "gain_db")]
    text = "\n".join(["anolevel whole amplifier gain at 1 kHz", f".include {setting['header']}",
                      f".include {setting['netlist']}", ".param volume=0 knee=0.25",
                      "vsig sig 0 dc 0 ac 1", "vpd pd 0 0", microphone, ".control", "set num_threads=1",
                      "\n".join(control), ".endc", ".end", ""])
    paths = simulate("amplifier", text, ["amplifier_op.txt", "amplifier.txt"])
    levels_table = read_rows(paths[0], ["volume", "gate1", "gate2", "envelope"])
    gain = read_rows(paths[1], ["volume", "gain_db"])
    if gain["volume"].size != VOLUMES.size or levels_table["volume"].size != VOLUMES.size:
        raise BenchError(f"amplifier table: {gain['volume'].size} rows, {VOLUMES.size} expected")
    return {"volume": gain["volume"].tolist(), "gain_db": gain["gain_db"].tolist(),
            "v1_v": levels_table["gate1"].tolist(), "v2_v": levels_table["gate2"].tolist(),
            "env_v": levels_table["envelope"].tolist()}
