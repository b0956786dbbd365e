"""Datasheet curves"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

# Import measure/ from the project's root, wherever the script is started
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import loop, post, waves  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

# Loads of loop runs 1 to 5, in the order the loop bench runs them
LOOP_LOADS = ("1 uA", "10 uA", "100 uA", "300 uA", "1 mA")
LOAD_POINTS = (("vout_1u", 1e-6), ("vout_10u", 10e-6), ("vout_100u", 100e-6), ("vout_300u", 300e-6), ("vout_1m", 1e-3))
WIDTH, HEIGHT, DPI = 6.4, 4.0, 100
MAX_BYTES = 100_000


class Run:
    """One corner of a signoff sim run folder."""

    def __init__(self, folder, corner):
        self.folder, self.corner = Path(folder), corner
        if not (self.folder / "spec").is_dir():
            raise MeasureError(f"{self.folder}: no spec folder, so this is not a signoff sim run folder")

    def bench(self, name):
        path = self.folder / "spec" / name / self.corner
        if not path.is_dir():
            raise MeasureError(f"{path}: no run of bench {name} at {self.corner}")
        return path

    def table(self, bench, name):
        return waves.read_table(self.bench(bench) / name)

    def printed(self, bench, *names):
        """Figures that the bench printed as 'name = value' in its run.log."""
        log = self.bench(bench) / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such log")
        return printed_figures(log.read_text(), names, log)

    def netlist(self, bench):
        """Which cells the bench simulated from their extracted layouts, from its cells.spice."""
        cells = self.bench(bench) / "cells.spice"
        if not cells.is_file():
            raise MeasureError(f"{cells}: no such netlist")
        return netlist_words(cells.read_text())

    def conditions(self, bench):
        """The corner line that signoff writes at the top of each deck."""
        deck = self.bench(bench) / "run.sp"
        first = deck.read_text().splitlines()[0] if deck.is_file() else ""
        match = re.match(r"\*\s*run at (.+)$", first)
        if not match:
            raise MeasureError(f"{deck}: no 'run at' line at its top")
        return match.group(1)

    def footnote(self, *benches):
        words = sorted({self.netlist(bench) for bench in benches})
        conditions = sorted({self.conditions(bench) for bench in benches})
        return f"{self.folder}, {'; '.join(conditions)}, {' / '.join(words)}. Drawn by doc/curves.py."


def printed_figures(text, names, source="run.log"):
    """Last value printed under each name, from print lines and from meas lines with their window.

    A name that was never printed is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+\w+=.*)?\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no printed figure {', '.join(missing)}")
    return [found[name] for name in names]


def netlist_words(text):
    extracted = re.findall(r"^\*\s*(\w+), extracted by Magic", text, re.MULTILINE)
    if not re.search(r"^\.subckt\s", text, re.MULTILINE | re.IGNORECASE):
        raise MeasureError("the bench netlist holds no subcircuit")
    if not extracted:
        return "schematic netlists"
    return f"extracted {' and '.join(extracted)}, other cells schematic"


def rejection_at(frequency, vout, at):
    """Supply rejection in dB at a frequency, from VOUT per volt of VIN, interpolated in log frequency."""
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    rejection = -20 * np.log10(np.abs(vout))
    return float(np.interp(np.log10(at), np.log10(frequency), rejection))


def sweep(vin, iout, load, rising, tolerance=0.01):
    """Indices where the load holds at one value while VIN moves in one direction."""
    vin, iout = np.asarray(vin, float), np.asarray(iout, float)
    step = np.diff(vin)
    moving = step > 0 if rising else step < 0
    held = np.abs(iout[1:] / load - 1) < tolerance
    indices = np.nonzero(moving & held)[0] + 1
    if len(indices) < 2:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} VIN sweep at {load:g} A")
    return indices


# Collect the data

def gather(run):
    data = {}

    # Read the wake-up
    wake = run.table("wake", "wake.data")
    figures = post.wake_figures(run.bench("wake"))
    data["wake"] = (wake, figures, run.footnote("wake"))

    # Read the load step
    step = run.table("step", "step.data")
    figures = dict(post.step_figures(run.bench("step")))
    data["step"] = (step, figures, run.footnote("step"))

    # Take the loop gain at each load
    curves = []
    for index, label in enumerate(LOOP_LOADS, start=1):
        voltages = waves.read_table(run.bench("loop") / f"loop{index}-v.data")
        currents = waves.read_table(run.bench("loop") / f"loop{index}-i.data")
        gain = loop.loop_gain(voltages["v(fbx)"], voltages["v(fby)"], currents["vz#branch"])
        margin, unity = loop.phase_margin(voltages["frequency"], gain)
        curves.append((label, voltages["frequency"], gain, margin, unity))
    data["loop"] = (curves, run.footnote("loop"))

    # Read the supply rejection
    psrr = run.table("psrr", "psrr.data")
    points = {at: rejection_at(psrr["frequency"], psrr["v(vout)"], at) for at in (1e3, 100e3)}
    data["psrr"] = (psrr, points, run.footnote("psrr"))

    # Read the regulation points and VIN sweeps
    regulation = run.table("regulation", "regulation.data")
    vout = run.printed("regulation", *(name for name, _ in LOAD_POINTS))
    slopes = run.printed("regulation", "load_reg_mv_per_ma", "line_reg_1m_mv_per_v", "line_reg_1u_mv_per_v")
    heavy = sweep(regulation["v(vin)"], regulation["iout"], 1e-3, rising=True)
    light = sweep(regulation["v(vin)"], regulation["iout"], 1e-6, rising=False)
    data["regulation"] = (regulation, vout, slopes, heavy, light, run.footnote("regulation"))

    # Read the overload sweep and the short
    overload = run.table("overload", "overload.data")
    limit = run.printed("climit", "ilim_ma", "vout_short")
    data["climit"] = (overload, limit, run.footnote("overload", "climit"))
    return data


# Draw each curve

def figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot, *pyplot.subplots(rows, columns, figsize=(WIDTH, HEIGHT), dpi=DPI, **options)


def finish(pyplot, canvas, title, footnote, path):
    canvas.suptitle(title, fontsize=10)
    canvas.text(0.01, 0.01, footnote, fontsize=6, color="0.35")
    canvas.tight_layout(rect=(0, 0.03, 1, 1))
    canvas.savefig(path, dpi=DPI)
    pyplot.close(canvas)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise MeasureError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    print(f"wrote {path} ({size} bytes)")


def draw_wake(data, path):
    table, figures, footnote = data
    times = [value for name, value in figures if name == "t_en_to_pgood_us"]
    peak = dict(figures)["vout_peak_v"]
    time = 1e6 * table["time"]
    pyplot, canvas, (top, bottom) = figure(2, 1, sharex=True, height_ratios=(2, 1))
    top.plot(time, table["v(vout)"], color="C0")
    top.set_ylabel("VOUT (V)")
    top.grid(alpha=0.3)
    wakes = " and ".join(f"{value:.1f}" for value in times)
    top.text(0.02, 0.9, f"EN to PGOOD {wakes} us, peak {peak:.4f} V",
             transform=top.transAxes, fontsize=8, va="top")
    bottom.plot(time, table["v(en)"], label="EN", color="C1")
    bottom.plot(time, table["v(pgood)"], label="PGOOD", color="C2")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="center right")
    bottom.grid(alpha=0.3)
    finish(pyplot, canvas, "Wake-up by EN at 1 mA, with a re-wake", footnote, path)


def draw_step(data, path):
    table, figures, footnote = data
    time, load = table["time"], table["v(load_ctl)"]
    start = waves.crossing(time, load, 0.5, True, 1)
    shown = time >= start - 20e-6
    micro = 1e6 * (time[shown] - start)
    pyplot, canvas, (top, bottom) = figure(2, 1, sharex=True, height_ratios=(2, 1))
    top.plot(micro, table["v(vout)"][shown], color="C0")
    top.set_ylabel("VOUT (V)")
    top.grid(alpha=0.3)
    top.text(0.98, 0.1, f"undershoot {figures['undershoot_mv']:.2f} mV", transform=top.transAxes, fontsize=8, ha="right")
    bottom.plot(micro, 1e3 * (1e-6 + 999e-6 * load[shown]), color="C3")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time from the step (us)")
    bottom.grid(alpha=0.3)
    finish(pyplot, canvas, "Load step from 1 uA to 1 mA in 100 ns", footnote, path)


def draw_loop(data, path):
    curves, footnote = data
    pyplot, canvas, (top, bottom) = figure(2, 1, sharex=True)
    for label, frequency, gain, margin, unity in curves:
        line, = top.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{label}: {margin:.0f} deg at {unity / 1e3:.3g} kHz")
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=line.get_color())
    top.axhline(0, color="0.5", linewidth=0.8)
    top.set_ylabel("gain (dB)")
    top.legend(fontsize=6, loc="lower left")
    top.grid(alpha=0.3)
    bottom.axhline(-180, color="0.5", linewidth=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(alpha=0.3)
    finish(pyplot, canvas, "Loop gain by double injection, phase margin at each load", footnote, path)


def draw_psrr(data, path):
    table, points, footnote = data
    pyplot, canvas, axes = figure()
    axes.semilogx(table["frequency"], -20 * np.log10(np.abs(table["v(vout)"])), color="C0")
    for at, value in points.items():
        axes.plot(at, value, "o", color="C3")
        axes.annotate(f"{value:.1f} dB at {at / 1e3:g} kHz", (at, value), xytext=(6, 6), textcoords="offset points", fontsize=8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.grid(alpha=0.3)
    finish(pyplot, canvas, "Supply rejection at 1 mA", footnote, path)


def draw_regulation(data, path):
    table, vout, slopes, heavy, light, footnote = data
    load_slope, heavy_slope, light_slope = slopes
    pyplot, canvas, (left, right) = figure(1, 2, sharey=True)
    loads = [1e3 * load for _, load in LOAD_POINTS]
    left.semilogx(loads, vout, "o-", color="C0")
    left.set_xlabel("load (mA)")
    left.set_ylabel("VOUT (V)")
    left.set_title(f"load, at the corner's VIN: {load_slope:.2f} mV/mA", fontsize=8)
    left.grid(alpha=0.3)
    right.plot(table["v(vin)"][heavy], table["v(vout)"][heavy], label=f"1 mA: {heavy_slope:.2f} mV/V", color="C1")
    right.plot(table["v(vin)"][light], table["v(vout)"][light], label=f"1 uA: {light_slope:.2f} mV/V", color="C2")
    right.set_xlabel("VIN (V)")
    right.set_title("line, slow VIN sweeps", fontsize=8)
    right.legend(fontsize=7)
    right.grid(alpha=0.3)
    finish(pyplot, canvas, "Load and line regulation", footnote, path)


def draw_climit(data, path):
    table, (limit_ma, vout_short), footnote = data
    current = table["iout"]
    start = np.argmax(current > 2e-3)
    if current[start] <= 2e-3:
        raise MeasureError("overload.data: the load current never exceeds 2 mA")
    pyplot, canvas, axes = figure()
    axes.plot(1e3 * current[start:], table["v(vout)"][start:], color="C0", label="load falling from 200 ohm to 2 ohm")
    axes.plot(limit_ma, vout_short, "o", color="C3", label=f"10 ohm short after a wake-up: {limit_ma:.2f} mA")
    axes.set_xlabel("load current (mA)")
    axes.set_ylabel("VOUT (V)")
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3)
    finish(pyplot, canvas, "Current limit", footnote, path)


DRAWINGS = (("wake", draw_wake), ("step", draw_step), ("loop", draw_loop), ("psrr", draw_psrr),
            ("regulation", draw_regulation), ("climit", draw_climit))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from a signoff sim run folder.")
    parser.add_argument("folder", help="run folder given to signoff sim --out")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--into", default=str(ROOT / "doc"), help="folder for the PNGs")
    options = parser.parse_args(argv)

    # Read every table first, so nothing is drawn from a partial run
    try:
        data = gather(Run(options.folder, options.corner))
    except MeasureError as error:
        print(f"error: curves: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"error: curves: no column {error} in a table", file=sys.stderr)
        return 1

    for name, draw in DRAWINGS:
        print(f"drawing {name}")
        try:
            draw(data[name], Path(options.into) / f"curve_{name}.png")
        except MeasureError as error:
            print(f"error: curves: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
