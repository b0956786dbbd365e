"""Bench run times"""

import importlib.util
import os
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("bench_times", Path(__file__).parent.parent / "doc" / "bench_times.py")
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_runs_are_summed_per_bench(tmp_path):
    make_run(tmp_path / "loop" / "tt", 1000, 1060)
    make_run(tmp_path / "loop" / "ff_hot", 2000, 2030)
    make_run(tmp_path / "wake" / "tt", 1000, 1400)
    times = dict((name, (runs, seconds)) for name, runs, seconds in bench_times.bench_times(tmp_path))
    assert times == {"loop": (2, 90), "wake": (1, 400)}
    lines = bench_times.table(bench_times.bench_times(tmp_path)).splitlines()
    assert lines[2] == "| wake | 1 | 400 |" and lines[3] == "| loop | 2 | 90 |" and lines[-1] == "| all | 3 | 490 |"


def test_a_run_without_its_deck_fails(tmp_path):
    make_run(tmp_path / "loop" / "tt", 1000, 1060)
    (tmp_path / "loop" / "tt" / "run.sp").unlink()
    with pytest.raises(SystemExit):
        bench_times.bench_times(tmp_path)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times.bench_times(tmp_path / "absent")
