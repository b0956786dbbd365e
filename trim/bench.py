"""Trim search bench: read VOUT at code 1000, trim, and verify."""

import argparse
import subprocess
import sys
import time
from pathlib import Path
from string import Template

from measure import waves
from measure.command import FAILED, BenchError, environment
from measure.waves import MeasureError
from trim import code as trim

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "trim" / "points.sp"
CORE = ROOT / "spice" / "ldo_core.spice"

# Timing of the deck, in seconds: VIN up to 3.6 V, load to 1 mA, VIN back to 1.8 V, end
# The trim is made at tt, where each light reading taken 280 us after its last
# change lies within 0.02 mV of one taken 100 us later (both runs of 30 samples
# of the deck with 100 us more at each light load).
TIMES = {"t_line_up": 600e-6, "t_load": 900e-6, "t_line_down": 1000e-6, "t_stop": 1100e-6}

# Reading windows, each the last 20 us before the next change
WINDOW = 20e-6
WINDOWS = {name: (end - WINDOW, end) for name, end in zip(
    trim.POINTS, (TIMES["t_line_up"], TIMES["t_load"], TIMES["t_line_down"], TIMES["t_stop"]))}

def say(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def deck(code, places):
    """The verification deck at one code. Decks of two codes differ only in the levels of the code sources,
    so both runs of a sample see one mismatch draw."""
    title, body = TEMPLATE.read_text().split("\n", 1)
    levels = {f"trim{bit}": "{vddc}" if level else "0" for bit, level in zip((3, 2, 1, 0), trim.bits(code))}
    times = "\n".join(f".param {key}={value:.6g}" for key, value in TIMES.items())
    return "\n".join([title, f'.include "{places["header"]}"', f'.include "{places["netlist"]}"', CORE.read_text(),
                      times, Template(body).substitute(levels), ".end", ""])


def simulate(run, code, places):
    """Run the deck at one code and return the four readings."""
    folder = places["dir"]
    deck_path, log_path, table_path = folder / f"{run}.sp", folder / f"{run}.log", folder / f"{run}.data"
    deck_path.write_text(deck(code, places))
    (folder / "points.data").unlink(missing_ok=True)
    say(f"running {run} at code {code:04b}")
    start = time.monotonic()
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if done.returncode or (failed := FAILED.search(text)):
        reason = f"exit code {done.returncode}" if done.returncode else failed.group(0).strip()
        raise BenchError(f"{run} failed ({reason}); see {log_path}")
    say(f"{run} took {time.monotonic() - start:.0f} s")

    # Keep each run's table under its own name
    if not (folder / "points.data").is_file():
        raise BenchError(f"{run} wrote no table; see {log_path}")
    (folder / "points.data").replace(table_path)
    values = trim.readings(waves.read_table(table_path), WINDOWS)
    say(f"{run} readings " + " ".join(f"{name}={value:.7f}" for name, value in values.items()))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.bench", description=__doc__)
    parser.add_argument("--code", type=int, choices=range(16), metavar="0..15",
                        help="verify at this code in place of the one found, for example 8 to repeat the untrimmed run")
    args = parser.parse_args(argv)
    try:
        places = environment()

        # Read the untrimmed points
        before = simulate("untrimmed", trim.UNTRIMMED, places)
        centre = trim.middle(before)
        chosen = trim.pick(centre)
        say(f"middle {centre:.7f} V, code {chosen:04b}")
        if args.code is not None:
            chosen = args.code
            say(f"verifying at code {chosen:04b} as asked")

        # Verify the chosen code
        after = simulate("trimmed", chosen, places)
        figures = trim.summary(chosen, before, after)
    except (BenchError, MeasureError, OSError) as problem:
        print(f"trim bench failed: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
