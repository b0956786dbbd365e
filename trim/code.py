"""Trim code from the verification readings."""

import math

import numpy as np

from measure import waves
from measure.waves import MeasureError

TARGET = 1.2
STEP = 4.85e-3
UNTRIMMED = 0b1000
LOWEST, HIGHEST = 0b0000, 0b1111

# Verification points: load and VIN
POINTS = ("1ua_1v8", "1ua_3v6", "1ma_3v6", "1ma_1v8")


def checked(values):
    """The four readings as floats, refusing a missing, extra or unreadable one."""
    if not isinstance(values, dict):
        raise MeasureError(f"the readings are a {type(values).__name__}, not a table of the points {', '.join(POINTS)}")
    if missing := [name for name in POINTS if name not in values]:
        raise MeasureError(f"no reading at {', '.join(missing)}")
    if extra := sorted(set(values) - set(POINTS)):
        raise MeasureError(f"readings at unknown points {', '.join(map(str, extra))}")
    readings = {}
    for name in POINTS:
        try:
            readings[name] = float(values[name])
        except (TypeError, ValueError):
            raise MeasureError(f"the reading at {name} is {values[name]!r}, not a voltage") from None
        if not math.isfinite(readings[name]):
            raise MeasureError(f"the reading at {name} is {readings[name]}")
    return readings


def readings(table, windows):
    """VOUT averaged over the window of each point in a transient table."""
    try:
        time, vout = np.asarray(table["time"], float), np.asarray(table["v(vout)"], float)
    except KeyError as missing:
        raise MeasureError(f"no column {missing.args[0]} in the table") from None
    if missing := [name for name in POINTS if name not in windows]:
        raise MeasureError(f"no window for {', '.join(missing)}")
    return checked({name: waves.mean(time, vout, *windows[name]) for name in POINTS})


def middle(values):
    """Halfway between the highest and the lowest reading."""
    values = checked(values).values()
    return (max(values) + min(values)) / 2


def pick(centre, step=STEP, target=TARGET):
    """The code that brings the middle of the untrimmed readings nearest the target.

    VOUT rises with the code, so a low middle takes a higher code. Half a step
    rounds up, to the higher code."""
    if not math.isfinite(centre):
        raise MeasureError(f"the middle of the readings is {centre}")
    if not step > 0:
        raise MeasureError(f"the trim step is {step} V, not a positive voltage")
    code = UNTRIMMED + math.floor((target - centre) / step + 0.5)
    return min(HIGHEST, max(LOWEST, code))


def bits(code):
    """Levels of trim3, trim2, trim1 and trim0 for a code."""
    if isinstance(code, bool) or not isinstance(code, int) or not LOWEST <= code <= HIGHEST:
        raise MeasureError(f"{code!r} is not a trim code from {LOWEST} to {HIGHEST}")
    return tuple((code >> bit) & 1 for bit in (3, 2, 1, 0))


def summary(code, before, after, target=TARGET):
    """Figures of one trim: the code, the error of the middle before and after, and the trimmed range."""
    bits(code)
    trimmed = checked(after).values()
    return {"code": code,
            "error_before_mv": 1e3 * (middle(before) - target),
            "error_after_mv": 1e3 * (middle(after) - target),
            "vout_min_v": min(trimmed),
            "vout_max_v": max(trimmed),
            "spread_mv": 1e3 * (max(trimmed) - min(trimmed))}
