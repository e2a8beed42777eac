"""Whole-cycle measurements on ngspice wrdata files."""

import numpy as np


class WaveError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    if not names or names[0] != "time":
        raise WaveError(f"{path}: no wrdata header with time first")
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveError(f"{path}: unreadable sample") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times where value passes level in one direction, linearly interpolated."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean(time, value, start, stop):
    """Time average of value over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the run")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inner],
                        [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def last_cycles(edges, count):
    """Start and end of the last count whole cycles between like edges."""
    if count < 1 or len(edges) < count + 1:
        raise WaveError(f"{len(edges)} edges, {count} whole cycles wanted")
    return float(edges[-count - 1]), float(edges[-1])


def window_before(edges, end, count, least):
    """Shortest window of whole cycles ending at edges[end], at least count cycles and least seconds."""
    start = end - count
    while start >= 0 and edges[end] - edges[start] < least * (1 - 1e-9):
        start -= 1
    if start < 0:
        raise WaveError(f"no {count} whole cycles of at least {least:g} s end at {edges[end]:g} s")
    return start


def last_windows(edges, count, least):
    """The last two windows of whole cycles, each at least count cycles and least seconds, latest first."""
    if count < 1 or len(edges) < 2:
        raise WaveError(f"{len(edges)} edges, {count} whole cycles wanted")
    end = len(edges) - 1
    start = window_before(edges, end, count, least)
    before = window_before(edges, start, count, least)
    return (float(edges[start]), float(edges[end])), (float(edges[before]), float(edges[start]))


def settling(time, value, windows):
    """Mean over the last window, its change from the window before, and that change a second."""
    last, before = windows
    now = mean(time, value, *last)
    change = now - mean(time, value, *before)
    spacing = 0.5 * (last[0] + last[1] - before[0] - before[1])
    return now, change, change / spacing
