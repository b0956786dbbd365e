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


def test_an_empty_run_folder_fails(tmp_path):
    (tmp_path / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit):
        bench_times.bench_times(tmp_path)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times.bench_times(tmp_path / "absent")


def test_links_to_built_files_do_not_count(tmp_path):
    make_run(tmp_path / "wake" / "tt", 1000, 1400)
    built = tmp_path / "built.vvp"
    built.write_text("model\n")
    os.utime(built, (10, 10))
    (tmp_path / "wake" / "tt" / "cosim").symlink_to(built)
    times = bench_times.bench_times(tmp_path)
    assert ("wake", 1, 400) in times
