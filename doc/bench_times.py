"""Bench run times of a sign-off run"""

import os
import sys
from pathlib import Path


def run_seconds(folder):
    # Time a run from the first file its bench wrote (the deck, or a command's log) to the last
    stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
    if not stamps:
        raise SystemExit(f"error: {folder} holds no files")
    return max(stamps) - min(stamps)


def bench_times(spec_folder):
    # Sum the runs of every bench under signoff's spec folder
    spec_folder = Path(spec_folder)
    benches = sorted(path for path in spec_folder.iterdir() if path.is_dir()) if spec_folder.is_dir() else []
    if not benches:
        raise SystemExit(f"error: {spec_folder} holds no bench folders")
    times = []
    for bench in benches:
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise SystemExit(f"error: {bench} holds no runs")
        times.append((bench.name, len(runs), sum(runs)))
    return times


def table(times):
    lines = ["| Bench | Runs | Summed run time, s |", "|---|---|---|"]
    lines += [f"| {name} | {runs} | {seconds:.0f} |" for name, runs, seconds in sorted(times, key=lambda item: -item[2])]
    lines.append(f"| all | {sum(item[1] for item in times)} | {sum(item[2] for item in times):.0f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 doc/bench_times.py SPEC_FOLDER")
    print(table(bench_times(sys.argv[1])))
