import importlib.util
import json
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results", ROOT / "tools" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def make_run(folder, bench, corner, start, seconds):
    """A run folder whose command line is written at start and its log seconds later."""
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log.cmd", start), ("run.log", start + seconds / 2),
                        ("post.log", start + seconds)):
        (run / name).write_text("x\n")
        os.utime(run / name, (stamp, stamp))
    return run


@pytest.mark.parametrize("first, second", [(30.0, 90.0), (90.0, 30.0)])
def test_bench_times_by_corner_in_either_order(tmp_path, first, second):
    make_run(tmp_path, "tone", "tt", 1000.0, first)
    make_run(tmp_path, "tone", "ss_cold", 5000.0, second)
    make_run(tmp_path, "thd", "ff_hot", 9000.0, 45.0)
    times = results.bench_times(tmp_path / "spec")
    assert times["tone"] == {"tt": pytest.approx(first), "ss_cold": pytest.approx(second)}
    assert times["thd"] == {"ff_hot": pytest.approx(45.0)}


def test_samples_add_up_to_their_corner(tmp_path):
    make_run(tmp_path, "rejection", "tt_sample1", 1000.0, 20.0)
    make_run(tmp_path, "rejection", "tt_sample2", 2000.0, 25.0)
    make_run(tmp_path, "rejection", "ff_hot", 3000.0, 10.0)
    assert results.bench_times(tmp_path / "spec")["rejection"] == {"tt": pytest.approx(45.0),
                                                                   "ff_hot": pytest.approx(10.0)}


def test_a_run_without_its_command_line_fails(tmp_path):
    run = make_run(tmp_path, "tone", "tt", 1000.0, 30.0)
    (run / "run.log.cmd").unlink()
    with pytest.raises(ValueError, match="no command line"):
        results.bench_times(tmp_path / "spec")


def test_an_unknown_corner_or_an_empty_run_fails(tmp_path):
    make_run(tmp_path, "tone", "fast_cold", 1000.0, 30.0)
    with pytest.raises(ValueError, match="names no corner"):
        results.bench_times(tmp_path / "spec")
    with pytest.raises(ValueError, match="no such folder"):
        results.bench_times(tmp_path / "missing")
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    with pytest.raises(ValueError, match="no bench runs"):
        results.bench_times(tmp_path / "empty" / "spec")


def test_check_times_from_the_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"seconds": 1500.5}, "faults": {"seconds": 600}}}))
    assert results.check_times(report) == {"spec": 1500.5, "faults": 600.0}


@pytest.mark.parametrize("text", ["", "{", '{"checks": {"spec": {}}}', '{"verdict": "PASS"}'])
def test_check_times_refuse_a_garbled_report(tmp_path, text):
    report = tmp_path / "report.json"
    report.write_text(text)
    with pytest.raises(ValueError):
        results.check_times(report)
