"""Bench figures from the tables a bench wrote, printed as 'name = value' lines.

Run as: python3 -m measure.post BENCH [FOLDER]. FOLDER defaults to $SIGNOFF_DIR."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import loop, stress, waves
from .waves import MeasureError


def loop_figures(folder):
    """Phase margin and unity-gain frequency of each load, from loop1.data, loop2.data and so on."""
    tables = sorted(folder.glob("loop*.data"), key=lambda path: int(re.sub(r"\D", "", path.stem) or 0))
    if not tables:
        raise MeasureError(f"{folder}: no loop*.data table")
    figures = []
    for path in tables:
        table = waves.read_table(path)
        gain = loop.loop_gain(table["v(xv.fbx)"], table["v(xv.fby)"], table["v.xi.vz#branch"])
        try:
            margin, unity = loop.phase_margin(table["frequency"], gain)
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        figures += [("pm_deg", margin), ("ugf_khz", unity / 1e3)]
    return figures


def wake_figures(folder):
    """EN-to-PGOOD time of every wake-up, the worst of them, and VOUT's peak from the first EN edge on."""
    table = waves.read_table(folder / "wake.data")
    time, enable, pgood, vout = table["time"], table["v(en)"], table["v(pgood)"], table["v(vout)"]
    half = float(table["v(vddc)"][-1]) / 2
    figures, times, edge = [], [], 1
    while True:
        try:
            rise = waves.crossing(time, enable, half, True, edge)
        except MeasureError:
            break
        fall = None
        try:
            fall = waves.crossing(time, enable, half, False, 1, after=rise)
        except MeasureError:
            pass
        good = waves.crossing(time, pgood, half, True, 1, after=rise)
        if fall is not None and good > fall:
            raise MeasureError(f"PGOOD did not rise between the EN edges at {rise:g} and {fall:g}")
        if waves.extreme(time, pgood, rise, rise + 1e-6, highest=True) > half:
            raise MeasureError(f"PGOOD was already high when EN rose at {rise:g}")
        times.append(good - rise)
        figures.append(("t_en_to_pgood_us", 1e6 * (good - rise)))
        edge += 1
    if not times:
        raise MeasureError("EN never rose")
    first = waves.crossing(time, enable, half, True, 1)
    figures.append(("t_wake_us", 1e6 * max(times)))
    figures.append(("vout_peak_v", waves.extreme(time, vout, first, time[-1])))
    figures.append(("ea_leave_us", 1e6 * _rail_leave(time, vout, table["ea_out"], first)))
    return figures


def _rail_leave(time, vout, amplifier, start, threshold=1.14):
    """Delay from VOUT reaching the PGOOD threshold to the amplifier output falling 10% below its high rail.

    Negative when the amplifier leaves its rail before VOUT gets there."""
    reached = waves.crossing(time, vout, threshold, True, 1, after=start)
    rail = waves.extreme(time, amplifier, start, reached)
    return waves.crossing(time, amplifier, 0.9 * rail, False, 1, after=start) - reached


def step_figures(folder):
    """Drift before the load step, undershoot after it, and the lowest PGOOD during it."""
    table = waves.read_table(folder / "step.data")
    time, vout, pgood, load = table["time"], table["v(vout)"], table["v(pgood)"], table["v(load_ctl)"]
    step = waves.crossing(time, load, 0.5, True, 1)
    settled = waves.extreme(time, vout, step - 100e-6, step) - waves.extreme(time, vout, step - 100e-6, step, highest=False)
    before = waves.mean(time, vout, step - 10e-6, step)
    lowest = waves.extreme(time, vout, step, time[-1], highest=False)
    vddc = float(table["v(vddc)"][-1])
    return [("drift_mv", 1e3 * settled), ("undershoot_mv", 1e3 * (before - lowest)),
            ("pgood_min_ratio", waves.extreme(time, pgood, step, time[-1], highest=False) / vddc)]


def fault_figures(folder, bench, threshold=1.08):
    """Delay from VOUT falling through the threshold to PGOOD going low, and the highest PGOOD after it."""
    table = waves.read_table(folder / f"{bench}.data")
    vddc = float(table["v(vddc)"][-1])
    if not vddc > 0:
        raise MeasureError(f"{bench}.data: VDDC is {vddc:g} V at the end of the run")
    delay, highest = pgood_under_fault(table["time"], table["v(vout)"], table["v(pgood)"], vddc, threshold)
    return [("pg_delay_us", 1e6 * delay), ("pg_after_ratio", highest / vddc)]


def pgood_under_fault(time, vout, pgood, vddc, threshold=1.08):
    """PGOOD's delay after VOUT first falls through the threshold, and its highest value after that.

    The fall taken is PGOOD's last fall below a tenth of VDDC that still holds at
    the crossing, so the delay is negative when PGOOD falls first. The highest
    PGOOD counts from the end of that edge, wherever VOUT is below the threshold."""
    time, vout, pgood = (np.asarray(column, float) for column in (time, vout, pgood))
    low, high = 0.1 * vddc, 0.9 * vddc

    # Find the fault after the wake-up
    try:
        good = waves.crossing(time, pgood, high, True, 1)
    except MeasureError:
        raise MeasureError("PGOOD never rose to 90% of VDDC") from None
    try:
        fault = waves.crossing(time, vout, threshold, False, 1, after=good)
    except MeasureError:
        raise MeasureError(f"VOUT never fell through {threshold:g} V after PGOOD rose at {good:g}") from None

    # Take PGOOD's fall that still holds at the crossing
    last_up = np.nonzero((time <= fault) & (pgood >= low))[0][-1]
    try:
        fall = waves.crossing(time, pgood, low, False, 1, after=time[last_up])
    except MeasureError:
        raise MeasureError(f"PGOOD never fell below 10% of VDDC after VOUT fell through {threshold:g} V at {fault:g}") from None

    # Skip the rest of the falling edge
    edge = np.searchsorted(time, fall)
    while edge + 1 < len(time) and pgood[edge + 1] <= pgood[edge]:
        edge += 1

    # Judge PGOOD wherever VOUT is below the threshold
    inside = (time >= max(time[edge], fault)) & (vout < threshold)
    if not np.any(inside):
        raise MeasureError(f"VOUT is never below {threshold:g} V after PGOOD's fall at {fall:g}")
    return fall - fault, pgood[inside].max()


def pgcomp_figures(folder):
    """Edges of pg_raw over the slow VOUT ramp up and down."""
    table = waves.read_table(folder / "pgcomp.data")
    return [("pg_edges", waves.logic_edges(table["v(pg_raw)"], table["v(vout)"]))]


def wake_bench_figures(folder):
    """Wake-up figures and the gate stress over the same run."""
    return wake_figures(folder) + stress.figures(folder)


FIGURES = {"loop": loop_figures, "wake": wake_bench_figures, "step": step_figures, "pgcomp": pgcomp_figures, "shutdown": stress.figures,
           "vindip": lambda folder: fault_figures(folder, "vindip"),
           "overload": lambda folder: fault_figures(folder, "overload")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in FIGURES:
        print(f"usage: python3 -m measure.post {{{'|'.join(FIGURES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = FIGURES[argv[0]](folder)
    except MeasureError as error:
        print(f"error: {argv[0]} figures: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"error: {argv[0]} figures: no column {error} in the table", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
