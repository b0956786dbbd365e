"""Waveform tables and the basic measures on them."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be taken from the data it was given."""


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A name that appears twice in a row is a complex vector (real, then imaginary part).
    Rows whose scale repeats the row before keep only the last of them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header {names}")

    # Keep the last of repeated scale values
    # Where ngspice cuts its step far below a femtosecond at a breakpoint, the
    # printed times of successive points can be equal.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: the scale {names[0]} does not rise")
    data = data[np.append(step > 0, True)]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two distinct points of {names[0]}")
    table, column = {names[0]: data[:, 0]}, 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def crossing(time, value, level, rising=True, nth=1, after=None):
    """Time of the nth crossing of level in the given direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    start = 0 if after is None else np.searchsorted(time, after)
    above = value[start:] > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0] + start
    if len(edges) < nth:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing number {nth} of {level:g}" + (f" after {after:g}" if after is not None else ""))
    index = edges[nth - 1]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _window(time, start, stop):
    time = np.asarray(time, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run ({time[0]:g} to {time[-1]:g})")
    return (time >= start) & (time <= stop)


def mean(time, value, start, stop):
    """Time average over a window."""
    inside = _window(time, start, stop)
    time, value = np.asarray(time, float)[inside], np.asarray(value, float)[inside]
    if len(time) < 2:
        raise MeasureError(f"window {start:g} to {stop:g} holds fewer than two points")
    return np.trapezoid(value, time) / (time[-1] - time[0])


def extreme(time, value, start, stop, highest=True):
    """Highest or lowest value over a window."""
    inside = _window(time, start, stop)
    value = np.asarray(value, float)[inside]
    return value.max() if highest else value.min()


def logic_edges(value, supply, low=0.3, high=0.7):
    """Number of full logic edges: passes from below low to above high of the supply, or back.

    A glitch that turns back inside the band is not an edge."""
    value, supply = np.asarray(value, float), np.asarray(supply, float)
    if value.size < 2 or value.shape != supply.shape:
        raise MeasureError("logic edges need two or more points of the signal and its supply")
    if not np.all(np.isfinite(value)) or not np.all(supply > 0):
        raise MeasureError("logic edges need a finite signal and a positive supply")
    ratio = value / supply
    state, edges = None, 0
    for level in ratio:
        if level < low:
            edges += state == "high"
            state = "low"
        elif level > high:
            edges += state == "low"
            state = "high"
    return edges
