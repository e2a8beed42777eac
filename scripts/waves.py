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


def settling(time, value, edges, count):
    """Mean over the last count cycles and its change from the count before."""
    if len(edges) < 2 * count + 1:
        raise WaveError(f"{len(edges)} edges, {2 * count} whole cycles wanted")
    last = mean(time, value, *last_cycles(edges, count))
    before = mean(time, value, *last_cycles(edges[:-count], count))
    return last, last - before
