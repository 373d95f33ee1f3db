import importlib.util
import math
import pathlib

import numpy as np
import pytest

from anolevel import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "FOLDER", tmp_path)
    return tmp_path


def write_table(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# RUNAWAY RECORDS

def test_a_whole_record_is_not_stopped(run_folder):
    (run_folder / "tone_end.txt").write_text("8e-3 8e-3\n")
    assert post.stopped_at(run_folder, "tone") is None


def test_a_record_stopped_by_its_condition_gives_its_end(run_folder):
    (run_folder / "tone_end.txt").write_text("8e-3 4.5e-4\n")
    (run_folder / "run.log").write_text("2 : condition met: stop  when v(runaway_dm) > 0.6\n")
    assert post.stopped_at(run_folder, "tone") == pytest.approx(4.5e-4)


def test_a_record_cut_short_otherwise_fails(run_folder):
    (run_folder / "tone_end.txt").write_text("8e-3 4.5e-4\n")
    (run_folder / "run.log").write_text("Error: timestep too small\n")
    with pytest.raises(measure.MeasureError, match="without its stop condition"):
        post.stopped_at(run_folder, "tone")


@pytest.mark.parametrize("text", [None, "", "8e-3\n", "8e-3 n/a\n", "8e-3 9e-3\n", "8e-3 0\n"])
def test_a_missing_or_garbled_end_fails(run_folder, text):
    if text is not None:
        (run_folder / "tone_end.txt").write_text(text)
    (run_folder / "run.log").write_text("condition met\n")
    with pytest.raises(measure.MeasureError):
        post.stopped_at(run_folder, "tone")


def test_residual_of_a_known_third_harmonic():
    time = np.linspace(0, 0.35e-3, 400)
    wave = 0.3 * np.sin(2 * np.pi * 1e3 * time + 0.4) + 0.03 * np.sin(2 * np.pi * 3e3 * time) + 0.45
    # 0.03 against 0.3, less what a 0.35-cycle fit absorbs of the harmonic
    assert -26 < post.residual_db(time, wave, 1e3) < -20
    time = np.linspace(0, 4e-3, 4000)
    wave = 0.3 * np.sin(2 * np.pi * 1e3 * time + 0.4) + 0.03 * np.sin(2 * np.pi * 3e3 * time)
    assert post.residual_db(time, wave, 1e3) == pytest.approx(-20.0, abs=0.05)
    wave = 0.3 * np.sin(2 * np.pi * 1e3 * time + 0.4) + 0.06 * np.sin(2 * np.pi * 3e3 * time)
    assert post.residual_db(time, wave, 1e3) == pytest.approx(-14.0, abs=0.05)


def test_residual_of_an_oscillation_is_high():
    time = np.linspace(0, 0.5e-3, 5000)
    wave = 0.01 * np.sin(2 * np.pi * 1e3 * time) + 1.0 * np.sin(2 * np.pi * 160e3 * time)
    assert post.residual_db(time, wave, 1e3) > 20


@pytest.mark.parametrize("time, wave", [([0, 1e-4, 2e-4], [0, 1, 0]), ([0, 2e-4, 1e-4, 3e-4], [0, 1, 0, 1]),
                                        ([0, 1e-4, 2e-4, 3e-4], [0, math.nan, 0, 1])])
def test_residual_refuses_short_or_garbled_records(time, wave):
    with pytest.raises(measure.MeasureError):
        post.residual_db(time, wave, 1e3)


@pytest.mark.parametrize("values, expected", [([0.1, -0.3, 0.2], -0.3), ([-0.1, 0.3, -0.2], 0.3)])
def test_largest_keeps_its_sign(values, expected):
    assert post.largest(values) == expected


def test_tone_of_a_runaway_reads_its_peaks(run_folder):
    time = np.linspace(0, 0.5e-3, 2001)
    source = 0.018 * np.sin(2 * np.pi * 1e3 * time)
    output = 1.0 * np.sin(2 * np.pi * 160e3 * time)
    common = -0.13 * np.sin(2 * np.pi * 320e3 * time) ** 2
    write_table(run_folder / "tone.dat", ["time", "vod", "v(sig)", "common"], [time, output, source, common])
    (run_folder / "knee.txt").write_text("0.28\n")
    (run_folder / "tone_end.txt").write_text("8e-3 5e-4\n")
    (run_folder / "run.log").write_text("condition met\n")
    figures = post.tone()
    assert figures["gain_db"] == pytest.approx(20 * math.log10(np.abs(output).max() / 0.018), abs=0.01)
    assert figures["gain_db"] > 34
    assert figures["cm_error_mv"] == pytest.approx(common.min() * 1e3, rel=1e-6)
    assert figures["cm_error_mv"] < -129
    assert figures["knee_margin_db"] == pytest.approx(20 * math.log10(0.28 / (np.abs(output).max() / 2)), abs=0.01)


def test_tone_of_a_whole_record_reads_the_fundamental(run_folder):
    time = np.linspace(0, 8e-3, 8001)
    source = 0.018 * np.sin(2 * np.pi * 1e3 * time)
    output = 0.12 * np.sin(2 * np.pi * 1e3 * time) + 0.01 * np.sin(2 * np.pi * 160e3 * time)
    write_table(run_folder / "tone.dat", ["time", "vod", "v(sig)", "common"],
                [time, output, source, np.full_like(time, 1e-3)])
    (run_folder / "knee.txt").write_text("0.28\n")
    (run_folder / "tone_end.txt").write_text("8e-3 8e-3\n")
    figures = post.tone()
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.12 / 0.018), abs=0.01)
    assert figures["cm_error_mv"] == pytest.approx(1.0, rel=1e-3)


def test_tone_needs_its_end_file(run_folder):
    time = np.linspace(0, 8e-3, 801)
    write_table(run_folder / "tone.dat", ["time", "vod", "v(sig)", "common"], [time, time, time, time])
    (run_folder / "knee.txt").write_text("0.28\n")
    with pytest.raises(measure.MeasureError, match="tone_end.txt"):
        post.tone()


def test_thd_of_a_runaway_reads_the_residual(run_folder):
    time = np.linspace(0, 0.6e-3, 6001)
    output = 0.33 * np.sin(2 * np.pi * 1e3 * time) + 0.33 * np.sin(2 * np.pi * 160e3 * time)
    write_table(run_folder / "thd.dat", ["time", "vod", "v(sig)"], [time, output, time])
    (run_folder / "knee.txt").write_text("0.4\n")
    (run_folder / "thd_end.txt").write_text("9e-3 6e-4\n")
    (run_folder / "run.log").write_text("condition met\n")
    figures = post.thd()
    assert figures["thd_db"] == pytest.approx(0.0, abs=0.3)
    assert figures["vout_vpp"] > 1.1


# COMMON-MODE STEP

def ringing_common(zeta, level=0.45, frequency=30e3, stop=320e-6):
    time = np.linspace(0, stop, 6401)
    after = np.clip(time - 20e-6, 0, None)
    natural = 2 * np.pi * frequency
    wave = 1e-3 * np.exp(-zeta * natural * after) * np.sin(natural * math.sqrt(1 - zeta ** 2) * after)
    return time, level + wave


def test_cm_step_reads_the_damping_about_the_level_before_the_step(run_folder):
    for zeta in (0.23, 0.45):
        time, common = ringing_common(zeta)
        write_table(run_folder / "step.dat", ["time", "common"], [time, common])
        (run_folder / "step_end.txt").write_text("3.2e-4 3.2e-4\n")
        figures = post.cm_step()
        assert figures["damping"] == pytest.approx(zeta, abs=0.01)
        assert figures["peak_mv"] == pytest.approx(1e3 * (common.max() - 0.45), rel=1e-3)


def test_cm_step_of_a_runaway_is_negative(run_folder):
    time, common = ringing_common(-0.05, stop=150e-6)
    write_table(run_folder / "step.dat", ["time", "common"], [time, common])
    (run_folder / "step_end.txt").write_text("3.2e-4 1.5e-4\n")
    (run_folder / "run.log").write_text("condition met\n")
    assert post.cm_step()["damping"] < 0


def test_cm_step_needs_its_end_file_and_a_record_before_the_step(run_folder):
    time, common = ringing_common(0.23)
    write_table(run_folder / "step.dat", ["time", "common"], [time, common])
    with pytest.raises(measure.MeasureError, match="step_end.txt"):
        post.cm_step()
    (run_folder / "step_end.txt").write_text("3.2e-4 3.2e-4\n")
    keep = time >= 19.92e-6
    write_table(run_folder / "step.dat", ["time", "common"], [time[keep], common[keep]])
    with pytest.raises(measure.MeasureError, match="before the step"):
        post.cm_step()
