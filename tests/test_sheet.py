import importlib.util
import math
import pathlib

import numpy as np
import pytest

from anolevel import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load("sheet_post", "benches/sheet_post.py")


def write_table(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def high_pass(frequency, corner, gain=6.0):
    return gain * frequency / np.sqrt(frequency ** 2 + corner ** 2)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# REJECTION

def test_rejection_refers_to_the_differential_gain():
    assert post.rejection_db(6.0, 6e-3) == pytest.approx(60.0)
    assert post.rejection_db(6e-3, 6.0) == pytest.approx(-60.0)


@pytest.mark.parametrize("unwanted", [0.0, -1e-3, math.nan, math.inf])
def test_rejection_refuses_bad_gains(unwanted):
    with pytest.raises(measure.MeasureError):
        post.rejection_db(6.0, unwanted)


def test_rejection_bench_reads_its_file(run_folder):
    (run_folder / "rejection.txt").write_text("signal supply common\n6.0 6e-4 6e-3\n")
    figures = post.rejection()
    assert figures["psrr_db"] == pytest.approx(80.0)
    assert figures["cmrr_db"] == pytest.approx(60.0)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(6.0))


@pytest.mark.parametrize("text", ["", "signal supply common\n", "signal common supply\n6 6e-3 6e-4\n",
                                  "signal supply common\n6 0 6e-3\n", "signal supply common\n6 x 6e-3\n"])
def test_rejection_bench_refuses_garbled_file(run_folder, text):
    (run_folder / "rejection.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        post.rejection()


def test_rejection_bench_needs_its_file(run_folder):
    with pytest.raises(measure.MeasureError):
        post.rejection()


# INPUT AND CORNER

def test_log_value_interpolates_on_log_axis():
    assert post.log_value([100, 10000], [0.0, 2.0], 1000) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        post.log_value([100, 10000], [0.0, 2.0], 20000)


@pytest.mark.parametrize("corner", [25.0, 50.0])
def test_high_pass_corner_of_first_order_response(corner):
    frequency = np.logspace(0, np.log10(2000), 133)
    assert post.high_pass_corner(frequency, high_pass(frequency, corner)) == pytest.approx(corner, rel=0.01)


def test_high_pass_corner_needs_a_drop():
    frequency = np.logspace(0, np.log10(2000), 133)
    with pytest.raises(measure.MeasureError):
        post.high_pass_corner(frequency, np.full(frequency.size, 6.0))


def write_input(folder, corners, impedances):
    frequency = np.logspace(0, np.log10(2000), 133)
    for volume, corner, impedance in zip(post.VOLUMES, corners, impedances):
        write_table(folder / f"input_{volume}.dat", ["frequency", "gain", "impedance"],
                    [frequency, high_pass(frequency, corner), np.full(frequency.size, impedance)])


@pytest.mark.parametrize("order", [1, -1])
def test_input_bench_takes_lowest_impedance_and_highest_corner(run_folder, order):
    corners = [20.0, 25.0, 30.0][::order]
    impedances = [5.2e3, 5.9e3, 6.7e3][::order]
    write_input(run_folder, corners, impedances)
    figures = post.input_chain()
    assert figures["zin_kohm"] == pytest.approx(5.2)
    assert figures["corner_hz"] == pytest.approx(30.0, rel=0.01)
    assert figures["zin_minimum_kohm"] == pytest.approx(impedances[0] / 1e3)


def test_input_bench_needs_every_volume(run_folder):
    write_input(run_folder, [20.0, 25.0, 30.0], [5.2e3, 5.9e3, 6.7e3])
    (run_folder / "input_mid.dat").unlink()
    with pytest.raises(measure.MeasureError):
        post.input_chain()


# SWING

def sine_record(amplitudes, cycles_each=8, points=200):
    time, wave = [], []
    for index, amplitude in enumerate(amplitudes):
        local = np.arange(cycles_each * points) / (points * 1e3) + index * cycles_each / 1e3
        time.append(local)
        wave.append(amplitude * np.sin(2 * np.pi * 1e3 * local))
    return np.concatenate(time), np.concatenate(wave)


def test_swing_is_peak_to_peak_of_settled_output(run_folder):
    time, wave = sine_record([0.6, 0.6])
    wave = wave + 0.006 * np.sin(2 * np.pi * 3e3 * time)
    write_table(run_folder / "swing.dat", ["time", "vod"], [time, wave])
    (run_folder / "swing_end.txt").write_text(f"{time[-1]:.10e} {time[-1]:.10e}\n")
    figures = post.swing()
    assert figures["swing_vpp"] == pytest.approx(1.2, rel=1e-3)
    assert figures["swing_thd_db"] == pytest.approx(-40.0, abs=0.1)


def test_swing_refuses_unsettled_output(run_folder):
    time, wave = sine_record([0.8, 0.6], cycles_each=4)
    write_table(run_folder / "swing.dat", ["time", "vod"], [time, wave])
    (run_folder / "swing_end.txt").write_text(f"{time[-1]:.10e} {time[-1]:.10e}\n")
    with pytest.raises(measure.MeasureError):
        post.swing()


def test_swing_of_a_runaway_reads_its_last_millisecond(run_folder):
    time = np.linspace(0, 6e-3, 60001)
    wave = 0.6 * np.sin(2 * np.pi * 1e3 * time) + 0.5 * np.sin(2 * np.pi * 160e3 * time) * (time > 5e-3)
    write_table(run_folder / "swing.dat", ["time", "vod"], [time, wave])
    (run_folder / "swing_end.txt").write_text("40e-3 6e-3\n")
    (run_folder / "run.log").write_text("condition met\n")
    figures = post.swing()
    assert figures["swing_vpp"] > 2.0
    assert figures["swing_thd_db"] == pytest.approx(20 * math.log10(0.5 / 0.6), abs=0.3)


def test_swing_needs_its_end_file(run_folder):
    time, wave = sine_record([0.6, 0.6])
    write_table(run_folder / "swing.dat", ["time", "vod"], [time, wave])
    with pytest.raises(measure.MeasureError, match="swing_end.txt"):
        post.swing()


# NOISE DENSITY

def test_noise_density_at_both_points(run_folder):
    frequency = np.logspace(np.log10(50), np.log10(20e3), 80)
    density = 40e-9 * np.sqrt(1 + 1e3 / frequency)
    write_table(run_folder / "noise.dat", ["frequency", "inoise_spectrum"], [frequency, density])
    figures = post.noise_density()
    assert figures["density_1k_nv"] == pytest.approx(40 * math.sqrt(2), rel=1e-3)
    assert figures["density_10k_nv"] == pytest.approx(40 * math.sqrt(1.1), rel=1e-3)


def test_noise_density_needs_10k(run_folder):
    frequency = np.logspace(np.log10(50), np.log10(8e3), 60)
    write_table(run_folder / "noise.dat", ["frequency", "inoise_spectrum"], [frequency, np.full(60, 5e-8)])
    with pytest.raises(measure.MeasureError):
        post.noise_density()


# DATASHEET

datasheet = load("datasheet", "tools/datasheet.py")
CASES = ROOT / "tests" / "cases"


def test_limit_text():
    assert datasheet.limit_text({"min": 14, "max": 18}) == "14 to 18"
    assert datasheet.limit_text({"min": 40}) == "at least 40"
    assert datasheet.limit_text({"max": 100, "stretch": True}) == "at most 100 (stretch)"


def test_values_read_by_row_and_corner():
    values = datasheet.read_values(CASES / "sheet_values.csv")
    assert values["noise"] == {"tt": [5.656], "ss_cold": [4.685], "ff_hot": [6.837]}
    assert values["psrr"]["tt"] == [71.2, 68.4]


@pytest.mark.parametrize("value", ["", "nan", "n/a"])
def test_values_refuse_blank_or_garbled(tmp_path, value):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\nnoise,tt,{value},uVrms,schematic\n")
    with pytest.raises(datasheet.SheetError):
        datasheet.read_values(path)


def test_values_read_a_statistic_by_its_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\noffset,"tt, sigma of 50 samples",0.51,mV,schematic\n')
    assert datasheet.read_values(path)["offset"] == {"tt": [0.51]}


def test_values_need_their_file(tmp_path):
    with pytest.raises(datasheet.SheetError):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("numbers", [[71.2, 68.4], [68.4, 71.2]])
def test_worst_sample_of_a_lower_bound(numbers):
    assert datasheet.worst(numbers, {"min": 40}) == 68.4
    assert datasheet.worst(numbers, {"max": 80}) == 71.2


def test_worst_sample_of_two_bounds():
    assert datasheet.worst([14.5, 17.9], {"min": 14, "max": 18}) == 17.9
    assert datasheet.worst([17.9, 14.05], {"min": 14, "max": 18}) == 14.05


def test_transfer_rise_of_a_hard_knee():
    figures = datasheet.transfer_figures(CASES / "records" / "transfer_tt.csv")
    assert figures["rise_db"] == pytest.approx(1.2, abs=0.01)


def test_release_record_gives_attack_and_release():
    figures = datasheet.release_figures(CASES / "records" / "release_tt.csv")
    assert figures["attack_ms"] == pytest.approx(2.0, abs=0.01)
    assert figures["release_ms"] == pytest.approx(89.0, abs=0.01)


def test_snr_record_gives_its_largest_snr():
    assert datasheet.snr_figures(CASES / "records" / "snr_tt.csv")["snr_max_db"] == pytest.approx(73.0, abs=0.01)


def garble(source, target, change):
    lines = source.read_text().split("\n")
    target.write_text("\n".join(change(lines)))
    return target


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],
    lambda lines: [lines[0], lines[1].replace("output_dbv", "output_db")] + lines[2:],
    lambda lines: lines[:5] + ["-40,x"] + lines[6:],
    lambda lines: lines[:5] + ["-40"] + lines[6:],
    lambda lines: lines[:4],
])
def test_records_refuse_garbled_files(tmp_path, change):
    path = garble(CASES / "records" / "transfer_tt.csv", tmp_path / "transfer_tt.csv", change)
    with pytest.raises(datasheet.SheetError):
        datasheet.transfer_figures(path)


def test_transfer_needs_twelve_db_over_the_knee(tmp_path):
    path = garble(CASES / "records" / "transfer_tt.csv", tmp_path / "transfer_tt.csv", lambda lines: lines[:17])
    with pytest.raises(datasheet.SheetError, match="12 dB"):
        datasheet.transfer_figures(path)


def make_run(folder):
    """A whole run of both configurations with every row the datasheet reads, from the case files."""
    preamp = datasheet.Config(ROOT / "signoff" / "preamp.toml")
    core = datasheet.Config(ROOT / "signoff" / "core.toml")
    for config, name in ((preamp, "preamp"), (core, "core")):
        lines = ["row,where,value,unit,netlist"]
        for row, spec in config.rows.items():
            low, high = spec.get("min"), spec.get("max")
            value = (low + high) / 2 if low is not None and high is not None else \
                (low + 1 if low is not None else high - 1)
            for corner in config.row_corners(row):
                if spec.get("samples") and not spec.get("statistic"):
                    lines += [f"{row},{corner} sample {index + 1},{value + index},x,schematic"
                              for index in range(spec["samples"])]
                else:
                    lines.append(f"{row},{corner},{value},x,schematic")
        (folder / name / "spec").mkdir(parents=True)
        (folder / name / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "core" / "report.json").write_text('{"verdict": "PASS", "figures": {"anolevel_core.area_um2": 80265.6}}')
    (folder / "preamp" / "report.json").write_text('{"verdict": "OPEN", "figures": {}}')
    for corner in datasheet.CORNERS:
        printed = (("vc_sweep", "gain_min_db = 4.1\ngain_max_db = 29.2\n"), ("startup", "coupling_ms = 189\n"))
        for bench, text in printed:
            (folder / "preamp" / "spec" / bench / corner).mkdir(parents=True)
            (folder / "preamp" / "spec" / bench / corner / "post.log").write_text(text)
        (folder / "preamp" / "spec" / "vc_sweep" / corner / "sweep.txt").write_text(
            "volume gain_db\n" + "".join(f"{v / 6:.4f} {16.7 + 12 * v / 6:.3f}\n" for v in range(-6, 7)))
        frequency = np.logspace(np.log10(50), np.log10(20e3), 40)
        (folder / "preamp" / "spec" / "noise" / corner).mkdir(parents=True)
        write_table(folder / "preamp" / "spec" / "noise" / corner / "noise.dat", ["frequency", "inoise_spectrum"],
                    [frequency, 60e-9 * np.sqrt(1 + 200 / frequency)])
    records = folder / "records"
    records.mkdir()
    for name in ("release", "snr", "transfer"):
        for corner in datasheet.CORNERS:
            (records / f"{name}_{corner}.csv").write_text((CASES / "records" / f"{name}_tt.csv").read_text())
    return folder


def sheet_arguments(folder):
    return ["--preamp", str(folder / "preamp"), "--core", str(folder / "core"), "--records", str(folder / "records"),
            "--commit", "b66d69c", "--run", "test run", "--out", str(folder / "figures.rst")]


def test_datasheet_writes_every_figure(tmp_path):
    folder = make_run(tmp_path)
    datasheet.main(sheet_arguments(folder))
    text = (folder / "figures.rst").read_text()
    assert text.split("\n")[0].startswith(".. Generated by tools/datasheet.py from test run at commit b66d69c")
    assert "Input impedance per side, 1 kHz" in text
    assert "(worst of 10)" in text
    assert "SIGNOFF OPEN for the amplifier and SIGNOFF PASS for the core" in text
    assert "0.08027" in text
    assert "preamp: rejection" in text
    lines = text.split("\n")
    assert lines[lines.index("     - preamp: noise") - 1] == "     - extracted core"


def test_datasheet_fails_on_a_missing_row(tmp_path):
    folder = make_run(tmp_path)
    path = folder / "preamp" / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().split("\n") if not line.startswith("cmrr,")))
    with pytest.raises(SystemExit, match="no value of row cmrr"):
        datasheet.main(sheet_arguments(folder))
    assert not (folder / "figures.rst").exists()


def test_datasheet_fails_on_a_missing_corner(tmp_path):
    folder = make_run(tmp_path)
    path = folder / "preamp" / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().split("\n")
                              if not line.startswith("noise,ss_cold")))
    with pytest.raises(SystemExit, match="row noise has no value at ss_cold"):
        datasheet.main(sheet_arguments(folder))


def test_datasheet_fails_on_a_missing_printed_figure(tmp_path):
    folder = make_run(tmp_path)
    (folder / "preamp" / "spec" / "startup" / "ff_hot" / "post.log").write_text("startup_ms = 0.36\n")
    with pytest.raises(SystemExit, match="no coupling_ms"):
        datasheet.main(sheet_arguments(folder))


def test_datasheet_names_a_core_that_fell_back_to_its_schematic(tmp_path):
    folder = make_run(tmp_path)
    (folder / "preamp" / "report.json").write_text(
        '{"verdict": "OPEN", "checks": {"spec": {"notes": ["anolevel_core is simulated from the SPICE netlist"]}}}')
    datasheet.main(sheet_arguments(folder))
    lines = (folder / "figures.rst").read_text().split("\n")
    assert lines[lines.index("     - preamp: noise") - 1] == "     - schematic"
    assert lines[lines.index("     - preamp: model") - 1] == "     - model and schematic"
    assert lines[lines.index("     - core: core_gain") - 1] == "     - extracted core"


def test_datasheet_needs_the_verdict(tmp_path):
    folder = make_run(tmp_path)
    (folder / "preamp" / "report.json").unlink()
    with pytest.raises(SystemExit, match="no verdict"):
        datasheet.main(sheet_arguments(folder))


def test_datasheet_marks_a_missed_limit(tmp_path):
    folder = make_run(tmp_path)
    path = folder / "preamp" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("noise,ff_hot,9", "noise,ff_hot,12"))
    datasheet.main(sheet_arguments(folder))
    assert "**12**" in (folder / "figures.rst").read_text()


# PLOTS

plots = load("plots", "tools/plots.py")


def plot_arguments(folder):
    return ["--preamp", str(folder / "preamp"), "--records", str(folder / "records"),
            "--commit", "b66d69c", "--run", "test run", "--out", str(folder)]


def test_plots_are_small_pictures(tmp_path):
    folder = make_run(tmp_path)
    plots.main(plot_arguments(folder))
    for name in ("gain", "noise", "transfer", "release", "snr"):
        path = folder / f"datasheet_{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 5e3 < path.stat().st_size < 100e3


def test_plots_fail_on_a_garbled_sweep(tmp_path):
    folder = make_run(tmp_path)
    (folder / "preamp" / "spec" / "vc_sweep" / "tt" / "sweep.txt").write_text("volume gain_db\n0 x\n")
    with pytest.raises(SystemExit, match="unreadable"):
        plots.main(plot_arguments(folder))
    assert not (folder / "datasheet_gain.png").exists()


def test_plots_fail_on_a_missing_record(tmp_path):
    folder = make_run(tmp_path)
    (folder / "records" / "snr_ff_hot.csv").unlink()
    with pytest.raises(SystemExit, match="no model record"):
        plots.main(plot_arguments(folder))
