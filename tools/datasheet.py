#!/usr/bin/env python3
import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SheetError(RuntimeError):
    pass


# CONFIGURATION

class Config:
    def __init__(self, path):
        self.path = path
        self.rows, self.corners, self.layouts = {}, {}, set()
        seen = set()
        while path:
            if path in seen:
                raise SheetError(f"{self.path}: include loop at {path}")
            seen.add(path)
            try:
                data = tomllib.loads(path.read_text())
            except (OSError, tomllib.TOMLDecodeError) as error:
                raise SheetError(f"{path}: {error}") from None
            for spec in data.get("spec", []):
                self.rows[spec["name"]] = spec
            for corner in data.get("corner", []):
                self.corners[corner["name"]] = corner
            for cell in data.get("cell", []):
                if "layout" in cell:
                    self.layouts.add(cell["name"])
            library = data.get("library", {})
            if "layout" in library:
                self.layouts.update(library.get("cells", []))
            path = ROOT / data["include"] if "include" in data else None
        missing = [name for name in CORNERS if name not in self.corners]
        if missing:
            raise SheetError(f"{self.path}: no corner {', '.join(missing)}")

    def row(self, name):
        if name not in self.rows:
            raise SheetError(f"{self.path}: no row {name}")
        return self.rows[name]

    def row_corners(self, name):
        return [corner for corner in CORNERS if corner in self.row(name).get("corners", CORNERS)]


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    return text + " (stretch)" if spec.get("stretch") else text


# RUN FOLDERS

class Run:
    def __init__(self, folder, config, name):
        self.folder, self.config, self.name = folder, config, name
        self.values_path = folder / "spec" / "values.csv"
        self.values = read_values(self.values_path)
        report = folder / "report.json"
        self.report = None
        if report.is_file():
            try:
                self.report = json.loads(report.read_text())
            except json.JSONDecodeError as error:
                raise SheetError(f"{report}: {error}") from None

    def extracted(self, cell="anolevel_core"):
        if cell not in self.config.layouts:
            return False
        # A run that fell back to a cell's schematic says so in a note, and the note wins over the configuration.
        fallback = re.compile(r"simulated from the SPICE netlist|^Schematic of", re.IGNORECASE)
        named = re.compile(rf"\b{cell}\b")
        return not any(fallback.search(text) and named.search(text) for text in strings(self.report))

    def row_values(self, name):
        spec = self.config.row(name)
        if name not in self.values:
            raise SheetError(f"{self.values_path}: no value of row {name}")
        found = {}
        for corner in self.config.row_corners(name):
            numbers = self.values[name].get(corner)
            if not numbers:
                raise SheetError(f"{self.values_path}: row {name} has no value at {corner}")
            found[corner] = numbers
        if spec.get("samples") and not spec.get("statistic"):
            for corner, numbers in found.items():
                if len(numbers) != spec["samples"]:
                    raise SheetError(f"{self.values_path}: row {name} has {len(numbers)} samples at {corner}, "
                                     f"not {spec['samples']}")
        return found

    def printed(self, bench, name, corner):
        folder = self.folder / "spec" / bench / corner
        values = []
        for log in ("post.log", "run.log"):
            path = folder / log
            if path.is_file():
                for line in path.read_text(errors="replace").split("\n"):
                    match = FIGURE_LINE.match(line)
                    if match and match.group(1) == name:
                        values.append(match.group(2))
        if not values:
            raise SheetError(f"{folder}: the {bench} bench printed no {name}")
        try:
            value = float(values[-1])
        except ValueError:
            raise SheetError(f"{folder}: {name} = {values[-1]} is not a number") from None
        if not math.isfinite(value):
            raise SheetError(f"{folder}: {name} is not finite")
        return value

    def verdict(self):
        verdict = (self.report or {}).get("verdict")
        if not isinstance(verdict, str) or not verdict:
            raise SheetError(f"{self.folder}: no verdict in report.json")
        return verdict

    def area(self, cell):
        key = f"{cell}.area_um2"
        if self.report is None:
            raise SheetError(f"{self.folder}: no report.json, so no {key}")
        value = self.report.get("figures", {}).get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SheetError(f"{self.folder}/report.json: no figure {key}")
        return float(value)


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise SheetError(f"{path}: expected the columns row, where, value, unit, netlist")
            for record in reader:
                try:
                    number = float(record["value"])
                except (TypeError, ValueError):
                    raise SheetError(f"{path}: row {record['row']} at {record['where']} reads "
                                     f"{record['value']!r}, not a number") from None
                if not math.isfinite(number):
                    raise SheetError(f"{path}: row {record['row']} at {record['where']} is not finite")
                # "tt sample 3" for a sample, "tt, sigma of 50 samples" for a statistic
                words = re.split(r"[,\s]+", (record["where"] or "").strip())
                if not words[0]:
                    raise SheetError(f"{path}: row {record['row']} has no corner")
                values.setdefault(record["row"], {}).setdefault(words[0], []).append(number)
    except OSError as error:
        raise SheetError(f"no values of the run: {error}") from None
    return values


def strings(node):
    if isinstance(node, str):
        yield node
    elif isinstance(node, dict):
        for value in node.values():
            yield from strings(value)
    elif isinstance(node, list):
        for item in node:
            yield from strings(item)


# MODEL RECORDS

def read_record(path, columns):
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise SheetError(f"no model record: {error}") from None
    if not lines[0].startswith("# generated by"):
        raise SheetError(f"{path}: first line must say which generator wrote it")
    header = [word.strip() for word in lines[1].split(",")] if len(lines) > 1 else []
    if header != list(columns):
        raise SheetError(f"{path}: expected the columns {', '.join(columns)}, found {', '.join(header)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split(",")]
        except ValueError:
            raise SheetError(f"{path}: line {number} is not numbers") from None
        if len(row) != len(columns) or not all(math.isfinite(value) for value in row):
            raise SheetError(f"{path}: line {number} must hold {len(columns)} finite numbers")
        rows.append(row)
    if len(rows) < 3:
        raise SheetError(f"{path}: fewer than three rows")
    return {name: [row[index] for row in rows] for index, name in enumerate(columns)}


RELEASE_COLUMNS = ("time_s", "input_peak_v", "output_peak_v", "gain_db", "env_v")
SNR_COLUMNS = ("input_dbv", "output_dbv", "gain_db", "snr_db")
TRANSFER_COLUMNS = ("input_dbv", "output_dbv")


def step_times(time, level):
    """Times of the largest rise and of the largest fall of a stepped level."""
    ratios = [math.log(max(level[index + 1], 1e-30) / max(level[index], 1e-30)) for index in range(len(level) - 1)]
    rise, fall = max(range(len(ratios)), key=ratios.__getitem__), min(range(len(ratios)), key=ratios.__getitem__)
    if ratios[rise] < math.log(10) or ratios[fall] > -math.log(10):
        raise SheetError("the release record holds no 35 dB step up and down")
    return time[rise + 1], time[fall + 1]


def entry_after(time, output, start, final, bound_db, stay=True):
    """First time after start from which the output lies within bound_db of final (stay) or first reaches it."""
    inside = [abs(20 * math.log10(max(value, 1e-30) / final)) <= bound_db for value in output]
    for index, when in enumerate(time):
        if when >= start and inside[index] and (not stay or all(inside[index:])):
            return when - start
    raise SheetError(f"the output never settles within {bound_db:g} dB after {start:g} s")


def release_figures(path):
    record = read_record(path, RELEASE_COLUMNS)
    time, output = record["time_s"], record["output_peak_v"]
    up, down = step_times(time, record["input_peak_v"])
    if not up < down:
        raise SheetError(f"{path}: the step down comes before the step up")
    limited = [value for when, value in zip(time, output) if up + 0.5 * (down - up) <= when < down]
    if not limited:
        raise SheetError(f"{path}: no limited part before the step down")
    attack_window = [(when, value) for when, value in zip(time, output) if when < down]
    attack = entry_after([w for w, _ in attack_window], [v for _, v in attack_window], up, limited[-1], 3.0)
    release = entry_after(time, output, down, output[-1], 4.0, stay=False)
    return {"attack_ms": attack * 1e3, "release_ms": release * 1e3}


def snr_figures(path):
    record = read_record(path, SNR_COLUMNS)
    return {"snr_max_db": max(record["snr_db"])}


def transfer_figures(path, above_db=12.0, compression_db=1.0):
    record = read_record(path, TRANSFER_COLUMNS)
    source, output = record["input_dbv"], record["output_dbv"]
    if any(later <= earlier for earlier, later in zip(source, source[1:])):
        raise SheetError(f"{path}: input level must rise")
    offset = output[0] - source[0]
    knee = None
    for index in range(1, len(source)):
        lost = (source[index] + offset) - output[index]
        if lost >= compression_db:
            before = (source[index - 1] + offset) - output[index - 1]
            share = (compression_db - before) / (lost - before)
            knee = source[index - 1] + share * (source[index] - source[index - 1])
            break
    if knee is None:
        raise SheetError(f"{path}: the output never compresses by {compression_db:g} dB")
    if source[-1] < knee + above_db:
        raise SheetError(f"{path}: the record ends less than {above_db:g} dB over the knee")

    def level(at):
        for index in range(1, len(source)):
            if source[index] >= at:
                share = (at - source[index - 1]) / (source[index] - source[index - 1])
                return output[index - 1] + share * (output[index] - output[index - 1])
        raise SheetError(f"{path}: no output at {at:g} dBV")

    return {"rise_db": level(knee + above_db) - level(knee)}


# FIGURES

class Figure:
    def __init__(self, label, unit, config="preamp", row=None, bench=None, printed=None, record=None,
                 derive=None, condition="", area=None):
        self.label, self.unit, self.config_name, self.row = label, unit, config, row
        self.bench, self.printed, self.record, self.derive = bench, printed, record, derive
        self.condition, self.area = condition, area


GROUPS = [
    ("Supply", [
        Figure("Active supply power", "uW", row="power"),
        Figure("Active supply current", "uA", row="power", derive="current",
               condition="power row over VDD"),
        Figure("Power-down supply current", "nA", row="pd_current"),
    ]),
    ("Gain", [
        Figure("Gain at mid volume, 1 kHz", "dB", row="function"),
        Figure("Gain at minimum volume, 1 kHz", "dB", bench="vc_sweep", printed="gain_min_db"),
        Figure("Gain at maximum volume, 1 kHz", "dB", bench="vc_sweep", printed="gain_max_db"),
        Figure("Gain span across VC", "dB", row="gain_span"),
        Figure("Departure from a straight line in dB", "dB", row="gain_law"),
        Figure("Droop at 8 kHz, maximum volume", "dB", row="audio_band"),
        Figure("Model against transistors, gain at 1 kHz", "dB", row="model_gain"),
    ]),
    ("Input", [
        Figure("Input impedance per side, 1 kHz", "kOhm", row="input_impedance"),
        Figure("High-pass corner, 1 kOhm and 1 uF a side", "Hz", row="high_pass_corner"),
        Figure("Offset sigma, mid volume", "mV", row="offset"),
        Figure("Offset sigma, minimum volume", "mV", row="offset_min_volume"),
        Figure("Offset sigma, maximum volume", "mV", row="offset_max_volume"),
        Figure("PSRR at 1 kHz, input-referred", "dB", row="psrr"),
        Figure("CMRR at 1 kHz, input-referred", "dB", row="cmrr"),
    ]),
    ("Noise", [
        Figure("Input noise, 100 Hz to 8 kHz, maximum volume", "uVrms", row="noise"),
        Figure("Input noise density at 1 kHz", "nV/rtHz", row="noise_density_1k"),
        Figure("Input noise density at 10 kHz", "nV/rtHz", row="noise_density_10k"),
        Figure("Largest SNR, maximum volume", "dB", record="snr_max_db"),
    ]),
    ("Output", [
        Figure("THD at mid volume", "dB", row="thd"),
        Figure("Differential output for that THD", "Vpp", row="thd_level"),
        Figure("Output swing at VTH = 0.30 V", "Vpp", row="output_swing"),
        Figure("THD at that swing", "dB", row="output_swing_thd"),
        Figure("Output common-mode error", "mV", row="output_common_mode"),
    ]),
    ("Limiting, maximum volume", [
        Figure("Knee error, VTH = 0.20 V", "dB", row="knee_tracks_vth"),
        Figure("Knee error, VTH = 0.30 V", "dB", row="knee_tracks_vth_high"),
        Figure("Output rise, knee to 12 dB above", "dB", row="limit_rise"),
        Figure("Output rise, knee to 12 dB above", "dB", record="rise_db"),
        Figure("Settling after that step", "ms", row="limit_settle"),
        Figure("THD of the limited output", "dB", row="limited_unclipped"),
        Figure("Attack time", "ms", row="attack"),
        Figure("Release time", "ms", row="release"),
        Figure("Attack time, 0.5 s record", "ms", record="attack_ms"),
        Figure("Release time, 0.5 s record", "ms", record="release_ms"),
    ]),
    ("Power-down and start-up", [
        Figure("Output peak error from 0.5 ms after PD release", "dB", row="wakeup"),
        Figure("Bias start-up after VDD, coupling capacitors charged", "ms", row="startup"),
        Figure("Coupling capacitors into 1 %, first power-up", "ms", bench="startup", printed="coupling_ms"),
    ]),
    ("Stability", [
        Figure("Differential loop phase margin, minimum gain", "deg", row="pm_diff"),
        Figure("Common-mode loop phase margin, minimum gain, opened at O1", "deg", row="pm_cm"),
        Figure("Common-mode loop phase margin, minimum gain, opened at the integrator", "deg", row="pm_cm_integral"),
        Figure("Output common-mode damping after a 2 uA step a side, minimum gain", "", row="cm_step_damping"),
        Figure("Knee reference loop phase margin", "deg", row="pm_knee"),
        Figure("Overdrive loop phase margin", "deg", row="pm_overdrive"),
        Figure("Bias copy loop phase margin", "deg", row="pm_copy"),
    ]),
    ("Core", [
        Figure("Core gain, extracted core alone", "dB", config="core", row="core_function"),
        Figure("Core area", "mm2", config="core", area="anolevel_core"),
    ]),
]

MODEL_BENCHES = {"model"}


def bench_of(config, row):
    return config.row(row)["figure"].split(".")[0]


def worst(numbers, spec):
    if len(numbers) == 1:
        return numbers[0]
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is None:
        return min(numbers)
    if high is not None and low is None:
        return max(numbers)
    return max(numbers, key=lambda value: max(low - value, value - high))


def missed(value, spec):
    return ((spec.get("min") is not None and value < spec["min"])
            or (spec.get("max") is not None and value > spec["max"]))


def number(value):
    return f"{value:.4g}"


class Sheet:
    def __init__(self, runs, records, run_label):
        self.runs, self.records, self.run_label = runs, records, run_label
        self.record_cache = {}

    def record_values(self, name, corner):
        if corner not in self.record_cache:
            figures = {}
            figures.update(release_figures(self.records / f"release_{corner}.csv"))
            figures.update(snr_figures(self.records / f"snr_{corner}.csv"))
            figures.update(transfer_figures(self.records / f"transfer_{corner}.csv"))
            self.record_cache[corner] = figures
        return self.record_cache[corner][name]

    def line(self, figure):
        run = self.runs[figure.config_name]
        cells, limit = {}, "none"
        if figure.area:
            cells = {corner: "-" for corner in CORNERS}
            cells["tt"] = number(run.area(figure.area) / 1e6)
            return [figure.label, figure.unit, limit, cells, "layout", f"{run.name}: lvs"]

        if figure.record:
            cells = {corner: number(self.record_values(figure.record, corner)) for corner in CORNERS}
            return [figure.label, figure.unit, limit, cells, "model", "model records"]

        if figure.printed:
            bench = figure.bench
            for corner in CORNERS:
                cells[corner] = number(run.printed(bench, figure.printed, corner))
        else:
            spec = run.config.row(figure.row)
            bench = bench_of(run.config, figure.row)
            found = run.row_values(figure.row)
            limit = limit_text(spec) if not figure.derive else "none"
            for corner in CORNERS:
                if corner not in found:
                    cells[corner] = "-"
                    continue
                value = worst(found[corner], spec)
                if figure.derive == "current":
                    value = value / float(run.config.corners[corner]["vdd"])
                text = number(value)
                if len(found[corner]) > 1:
                    text += f" (worst of {len(found[corner])})"
                if not figure.derive and missed(value, spec):
                    text = f"**{text}**"
                cells[corner] = text

        source = "extracted core" if run.extracted() else "schematic"
        if bench in MODEL_BENCHES:
            source = "model and " + source
        label = figure.label + (f" ({figure.condition})" if figure.condition else "")
        return [label, figure.unit, limit, cells, source, f"{run.name}: {bench}"]

    def text(self, commit):
        out = [f".. Generated by tools/datasheet.py from {self.run_label} at commit {commit}; "
               "do not edit by hand.", "",
               f"The figures come from the {self.run_label} at commit {commit}. Its verdicts were SIGNOFF "
               f"{self.runs['preamp'].verdict()} for the amplifier and SIGNOFF {self.runs['core'].verdict()} "
               "for the core.", ""]
        for title, figures in GROUPS:
            out += [f".. list-table:: {title}", "   :header-rows: 1",
                    "   :widths: 34 8 12 10 10 10 14 16", ""]
            header = ["Figure", "Unit", "Limit", *CORNERS, "Source", "Run: bench"]
            out += table_row(header)
            for figure in figures:
                label, unit, limit, cells, source, bench = self.line(figure)
                out += table_row([label, unit, limit, *(cells[corner] or "-" for corner in CORNERS), source, bench])
            out.append("")
        return "\n".join(out)


def table_row(cells):
    lines = [f"   * - {cells[0]}"]
    lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figure tables of the datasheet from a whole sign-off run.")
    parser.add_argument("--preamp", type=pathlib.Path, required=True, help="folder of signoff run signoff/preamp.toml")
    parser.add_argument("--core", type=pathlib.Path, required=True, help="folder of signoff run signoff/core.toml")
    parser.add_argument("--records", type=pathlib.Path, default=ROOT / "doc" / "records")
    parser.add_argument("--commit", required=True, help="commit of the run")
    parser.add_argument("--run", required=True, help="name of the run, e.g. 'CI run'")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "datasheet_figures.rst")
    parser.add_argument("--preamp-config", type=pathlib.Path, default=ROOT / "signoff" / "preamp.toml")
    parser.add_argument("--core-config", type=pathlib.Path, default=ROOT / "signoff" / "core.toml")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        parser.error(f"--commit {args.commit!r} is not a commit hash")
    try:
        runs = {"preamp": Run(args.preamp, Config(args.preamp_config), "preamp"),
                "core": Run(args.core, Config(args.core_config), "core")}
        text = Sheet(runs, args.records, args.run).text(args.commit)
    except SheetError as error:
        sys.exit(f"datasheet: {error}")
    args.out.write_text(text)
    print(f"datasheet: wrote {args.out}")


if __name__ == "__main__":
    main()
