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
    """Phase margin and unity-gain frequency of each load, from loop1-v.data and loop1-i.data, loop2-v.data and
    so on: the voltage run's two sides of the series source and the current run's current through it."""
    voltage_runs = sorted(folder.glob("loop*-v.data"), key=lambda path: int(re.sub(r"\D", "", path.stem) or 0))
    if not voltage_runs:
        raise MeasureError(f"{folder}: no loop*-v.data table")
    figures = []
    for voltage_path in voltage_runs:
        current_path = voltage_path.with_name(voltage_path.name.replace("-v.data", "-i.data"))
        if not current_path.exists():
            raise MeasureError(f"{folder}: {voltage_path.name} has no current run {current_path.name}")
        voltages, currents = waves.read_table(voltage_path), waves.read_table(current_path)

        # Give a loop that is not negative feedback no margin, so its row fails as a circuit
        # failure: its phase stands at -180 degrees at DC, where its gain is above unity.
        try:
            margin, unity = loop.runs_margin(voltages, currents)
        except loop.NotNegativeFeedback as error:
            print(f"{voltage_path.name}: {error}; its phase margin is taken as 0 degrees", file=sys.stderr)
            figures.append(("pm_deg", 0.0))
            continue
        except MeasureError as error:
            raise MeasureError(f"{voltage_path.name}: {error}") from None
        figures += [("pm_deg", margin), ("ugf_khz", unity / 1e3)]
    return figures


def wake_edges(time, enable, pgood, half):
    """EN's rising edge, PGOOD's rise after it and EN's next fall (or None), for every wake-up."""
    wakes, edge = [], 1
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
        try:
            good = waves.crossing(time, pgood, half, True, 1, after=rise)
        except MeasureError:
            raise MeasureError(f"PGOOD never rose after EN rose at {rise:g}") from None
        if fall is not None and good > fall:
            raise MeasureError(f"PGOOD did not rise between the EN edges at {rise:g} and {fall:g}")
        if waves.extreme(time, pgood, rise, rise + 1e-6, highest=True) > half:
            raise MeasureError(f"PGOOD was already high when EN rose at {rise:g}")
        wakes.append((rise, good, fall))
        edge += 1
    if not wakes:
        raise MeasureError("EN never rose")
    return wakes


def wake_figures(folder):
    """EN-to-PGOOD time of every wake-up, the worst of them, and VOUT's peak from the first EN edge on."""
    table = waves.read_table(folder / "wake.data")
    time, enable, pgood, vout = table["time"], table["v(en)"], table["v(pgood)"], table["v(vout)"]
    half = float(table["v(vddc)"][-1]) / 2
    times = [good - rise for rise, good, _ in wake_edges(time, enable, pgood, half)]
    figures = [("t_en_to_pgood_us", 1e6 * delay) for delay in times]
    first = waves.crossing(time, enable, half, True, 1)
    figures.append(("t_wake_us", 1e6 * max(times)))
    figures.append(("vout_peak_v", waves.extreme(time, vout, first, time[-1])))
    figures.append(("ea_leave_us", 1e6 * _rail_leave(time, vout, table["ea_out"], first)))
    return figures


def _rail_leave(time, vout, amplifier, start, threshold=1.14):
    """Delay from VOUT reaching the PGOOD threshold to the amplifier output falling 10% below its high rail.

    Negative when the amplifier leaves its rail before VOUT gets there."""
    reached = waves.crossing(time, vout, threshold, True, 1, after=start)
    level = 0.9 * waves.extreme(time, amplifier, start, reached)

    # Take the fall after the amplifier last reached its rail, since it can touch
    # the rail and dip again before VOUT moves at all.
    arrival, count = start, 1
    while True:
        try:
            edge = waves.crossing(time, amplifier, level, True, count, after=start)
        except MeasureError:
            break
        if edge > reached:
            break
        arrival, count = edge, count + 1
    return waves.crossing(time, amplifier, level, False, 1, after=arrival) - reached


def step_figures(folder):
    """Drift before the load step, undershoot after it, and the lowest gated pg_raw during it."""
    table = waves.read_table(folder / "step.data")
    time, vout, gated, load = table["time"], table["v(vout)"], table["v(pg_gated)"], table["v(load_ctl)"]
    step = waves.crossing(time, load, 0.5, True, 1)
    settled = waves.extreme(time, vout, step - 100e-6, step) - waves.extreme(time, vout, step - 100e-6, step, highest=False)
    before = waves.mean(time, vout, step - 10e-6, step)
    lowest = waves.extreme(time, vout, step, time[-1], highest=False)
    vddc = float(table["v(vddc)"][-1])
    return [("drift_mv", 1e3 * settled), ("undershoot_mv", 1e3 * (before - lowest)),
            ("pgood_min_ratio", waves.extreme(time, gated, step, time[-1], highest=False) / vddc)]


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


def code_levels(time, vout, bits, vddc, window=10e-6):
    """VOUT at each trim code: its mean over the last `window` of the longest span in which the bits (LSB first)
    hold that code. Every one of the 2**len(bits) codes must appear."""
    time, vout, vddc = np.asarray(time, float), np.asarray(vout, float), np.asarray(vddc, float)
    if len(bits) == 0 or any(np.shape(bit) != time.shape for bit in bits) or vout.shape != time.shape:
        raise MeasureError("the code bits, VOUT and time must be columns of one table")
    code = np.zeros(time.shape, int)
    for place, bit in enumerate(bits):
        code |= (np.asarray(bit, float) > vddc / 2).astype(int) << place

    # Find the longest span of each code
    # A code held for one or two points between two bit edges is a passing state, not a code of the sweep.
    starts = np.flatnonzero(np.diff(code, prepend=code[0] - 1))
    ends = np.append(starts[1:] - 1, len(code) - 1)
    longest = {}
    for start, end in zip(starts, ends):
        value = code[start]
        if value not in longest or time[end] - time[start] > time[longest[value][1]] - time[longest[value][0]]:
            longest[value] = (start, end)

    levels = {}
    for value in range(2 ** len(bits)):
        if value not in longest:
            raise MeasureError(f"code {value:0{len(bits)}b} never appears in the sweep")
        start, end = longest[value]
        if time[end] - time[start] < 2 * window:
            raise MeasureError(f"code {value:0{len(bits)}b} is held for {time[end] - time[start]:g} s, under twice the "
                               f"{window:g} s reading window")
        levels[value] = waves.mean(time, vout, time[end] - window, time[end])
    return levels


def trim_figures(levels, middle=8):
    """Least and largest step between neighbouring codes, the range each side of the middle code, and whether
    VOUT rises with every code."""
    codes = sorted(levels)
    if codes != list(range(len(codes))) or len(codes) < 2 or middle not in levels:
        raise MeasureError(f"trim levels need every code from 0 with code {middle} among them, got {codes}")
    steps = np.diff([levels[code] for code in codes])
    return [("step_min_mv", 1e3 * steps.min()), ("step_max_mv", 1e3 * steps.max()),
            ("range_up_mv", 1e3 * (levels[codes[-1]] - levels[middle])),
            ("range_down_mv", 1e3 * (levels[middle] - levels[codes[0]])),
            ("monotonic", float(np.all(steps > 0))), ("vout_middle_v", levels[middle])]


def trimsweep_figures(folder):
    """Trim figures from the sweep of the 16 codes."""
    table = waves.read_table(folder / "trimsweep.data")
    bits = [table[f"v(trim{place})"] for place in range(4)]
    levels = code_levels(table["time"], table["v(vout)"], bits, table["v(vddc)"])
    return trim_figures(levels) + [(f"vout_{code:04b}_v", levels[code]) for code in sorted(levels)]


def absent_spans(time, vddc, fraction=0.05):
    """Start and end times of every span where VDDC is below a fraction of its highest value."""
    time, vddc = np.asarray(time, float), np.asarray(vddc, float)
    absent = vddc < fraction * vddc.max()
    if not absent.any():
        raise MeasureError("VDDC is never absent")
    edges = np.diff(absent.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    stops = list(np.nonzero(edges == -1)[0])
    if absent[0]:
        starts.insert(0, 0)
    if absent[-1]:
        stops.append(len(time) - 1)
    return [(time[start], time[stop]) for start, stop in zip(starts, stops)]


def last_full_run(time, vin, start, stop, fraction=0.99):
    """The last stretch inside start to stop where VIN stays at its full level."""
    time, vin = np.asarray(time, float), np.asarray(vin, float)
    inside = np.nonzero((time >= start) & (time <= stop) & (vin >= fraction * vin.max()))[0]
    if len(inside) < 2:
        raise MeasureError(f"VIN is never at its full level between {start:g} and {stop:g}")
    breaks = np.nonzero(np.diff(inside) > 1)[0]
    first = inside[breaks[-1] + 1] if len(breaks) else inside[0]
    return time[first], time[inside[-1]]


def powerup_figures(folder, limit=0.1, vin_min=1.8, detect=50e-6, settle=100e-6, window=20e-6,
                    read_delay=20e-6, read_span=10e-6):
    """Enables, VOUT and VIN current while VDDC is absent, and each wake-up's time and VOUT.

    The PMOS-side enables are judged by their gate drive, VIN less the higher
    of the two, from detect after the span starts, where VIN is at least
    vin_min. VOUT counts from settle after it first falls through
    limit, or from the start of the span if it is already below. The VIN
    current is averaged over the last window of the span's stretch at full VIN,
    after at least one window at full VIN. VOUT after a wake-up is averaged over
    read_span, read_delay after PGOOD rises."""
    table = waves.read_table(folder / "powerup.data")
    time, vddc, vin, vout = (np.asarray(table[name], float) for name in ("time", "v(vddc)", "v(vin)", "v(vout)"))
    enables = np.maximum(table["en_bias_p"], table["en_loop_p"])
    current = -np.asarray(table["i(vin)"], float)
    figures = []

    # Judge every span without VDDC
    for start, stop in absent_spans(time, vddc):
        span = (time >= start) & (time <= stop)
        supplied = span & (time >= start + detect) & (vin >= vin_min - 1e-6)
        if not supplied.any():
            raise MeasureError(f"VIN is never at {vin_min:g} V from {detect:g} s after VDDC is lost at {start:g} to {stop:g}")
        figures.append(("en_p_gap_v", (vin - enables)[supplied].min()))

        begin = start
        if np.interp(start, time, vout) >= limit:
            try:
                fall = waves.crossing(time, vout, limit, False, 1, after=start)
            except MeasureError:
                fall = stop
            if fall >= stop:
                raise MeasureError(f"VOUT never fell through {limit:g} V while VDDC was absent from {start:g} to {stop:g}")
            begin = fall + settle
            if begin >= stop:
                raise MeasureError(f"VOUT fell through {limit:g} V too late to be judged before VDDC returned at {stop:g}")
        figures.append(("vout_off_v", waves.extreme(time, vout, begin, stop)))

        full_start, full_stop = last_full_run(time, vin, start, stop)
        if full_stop - full_start < 2 * window:
            raise MeasureError(f"VIN is at its full level for only {full_stop - full_start:g} s without VDDC")
        figures.append(("ivin_off_ua", 1e6 * waves.mean(time, current, full_stop - window, full_stop)))

    # Time and VOUT of every wake-up
    half = float(vddc.max()) / 2
    for rise, good, fall in wake_edges(time, table["v(en)"], table["v(pgood)"], half):
        read = good + read_delay
        if fall is not None and read + read_span > fall:
            raise MeasureError(f"EN fell at {fall:g}, before VOUT could be read after PGOOD rose at {good:g}")
        figures.append(("t_en_to_pgood_us", 1e6 * (good - rise)))
        figures.append(("vout_v", waves.mean(time, vout, read, read + read_span)))
    return figures


def wake_bench_figures(folder):
    """Wake-up figures and the gate stress over the same run."""
    return wake_figures(folder) + stress.figures(folder)


FIGURES = {"loop": loop_figures, "wake": wake_bench_figures, "step": step_figures, "pgcomp": pgcomp_figures, "shutdown": stress.figures,
           "powerup": powerup_figures, "trimsweep": trimsweep_figures,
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
