"""Differences between two runs of the same window."""

import numpy as np


def _record(name, time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ValueError(f"{name}: time and volts must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(volts)):
        raise ValueError(f"{name}: not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{name}: time runs backwards")
    return time, volts


def worst_difference(time_a, volts_a, time_b, volts_b, start, stop):
    """Largest |a - b| over [start, stop], both records taken at every point of either one."""
    time_a, volts_a = _record("a", time_a, volts_a)
    time_b, volts_b = _record("b", time_b, volts_b)
    if not start < stop:
        raise ValueError("the window is empty")
    for name, time in (("a", time_a), ("b", time_b)):
        if time[0] > start or time[-1] < stop:
            raise ValueError(f"{name} does not cover the window")
    grid = np.union1d(time_a, time_b)
    grid = np.union1d(grid[(grid > start) & (grid < stop)], [start, stop])
    difference = np.interp(grid, time_a, volts_a) - np.interp(grid, time_b, volts_b)
    return float(np.max(np.abs(difference)))


def read_figures(path):
    """Lines "name = number" of a bench's output; any other non-blank line is an error."""
    figures = {}
    for line in open(path).read().splitlines():
        if not line.strip():
            continue
        name, separator, value = line.partition(" = ")
        if not separator:
            raise ValueError(f"{path}: not a figure line: {line!r}")
        figures[name.strip()] = float(value)
    return figures
