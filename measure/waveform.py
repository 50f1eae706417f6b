"""Edges, periods and envelopes of sampled transient waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be one-dimensional arrays of one length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    return time, value


def crossings(time, value, level, direction="rise"):
    """Times where value passes level, interpolated linearly."""
    time, value = _arrays(time, value)
    above = value >= level
    if direction == "rise":
        index = np.where(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.where(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown direction {direction!r}")
    v0, v1 = value[index], value[index + 1]
    share = (level - v0) / (v1 - v0)
    return time[index] + share * (time[index + 1] - time[index])


def full_edges(time, value, low, high, direction="rise"):
    """Times at mid-level of the transitions that swing from below low to above high.

    A falling edge is the reverse swing. A runt that turns back before
    reaching the far threshold is not an edge.
    """
    time, value = _arrays(time, value)
    if not low < high:
        raise MeasureError("low must lie below high")
    middle = 0.5 * (low + high)
    edges = []
    state = None
    start = None
    for k, v in enumerate(value):
        if v <= low:
            if state == "high" and direction == "fall":
                edges.append(_mid_crossing(time, value, start, k, middle, "fall"))
            state, start = "low", k
        elif v >= high:
            if state == "low" and direction == "rise":
                edges.append(_mid_crossing(time, value, start, k, middle, "rise"))
            state, start = "high", k
    return np.array(edges)


def _mid_crossing(time, value, first, last, level, direction):
    found = crossings(time[first:last + 1], value[first:last + 1], level, direction)
    return found[-1]


def window(time, value, start, stop):
    time, value = _arrays(time, value)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g}")
    return time[keep], value[keep]


def mean(time, value, start, stop):
    """Time average over [start, stop], trapezoidal on the simulator's own points."""
    time, value = _arrays(time, value)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"interval {start:g} to {stop:g} is outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def cycle_peaks(time, value, start, stop):
    """(times, peaks): the largest |value| in each half cycle between zero crossings."""
    time, value = window(time, value, start, stop)
    zeros = np.sort(np.concatenate((crossings(time, value, 0.0, "rise"), crossings(time, value, 0.0, "fall"))))
    if zeros.size < 3:
        raise MeasureError("fewer than two half cycles in the window")
    times, peaks = [], []
    for left, right in zip(zeros[:-1], zeros[1:]):
        inside = (time > left) & (time < right)
        if not np.any(inside):
            continue
        k = np.argmax(np.abs(np.where(inside, value, 0.0)))
        times.append(time[k])
        peaks.append(abs(value[k]))
    return np.array(times), np.array(peaks)


def mean_period(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a period needs two edges")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def fundamental(time, value, period, start, cycles):
    """Amplitude of the component at 1/period over a whole number of cycles from start."""
    time, value = _arrays(time, value)
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{cycles} cycles from {start:g} run past the data")
    points = 64 * cycles
    grid = start + period * cycles * np.arange(points) / points
    samples = np.interp(grid, time, value)
    phase = 2 * np.pi * (grid - start) / period
    return float(2 * abs(np.mean(samples * np.exp(-1j * phase))))
