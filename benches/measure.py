"""Waveform measurements for the bench decks: wrdata reading, one-bin DFT, edges, worst picks."""
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0].split()
    try:
        data = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path}: {len(names)} names but rows of another width or too few rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, i] for i, name in enumerate(names)}


def column(columns, name):
    for key, values in columns.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name}")


def tone(time, value, frequency, start, stop):
    """Complex amplitude of one tone by a one-bin DFT over whole periods in [start, stop]."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window of {periods:.4f} periods is not whole")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window outside the waveform")
    grid = np.linspace(start, stop, 64 * int(round(periods)) * 16 + 1)
    sampled = np.interp(grid, time, value)
    phasor = np.exp(-2j * math.pi * frequency * grid)
    product = sampled * phasor
    integral = np.sum((product[1:] + product[:-1]) * np.diff(grid)) / 2
    return 2 * integral / (stop - start)


def crossings(time, value, level, rising=True):
    """Times where the waveform crosses the level upward (or downward), interpolated."""
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, rising=True, after=None):
    times = crossings(time, value, level, rising)
    if after is not None:
        times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    return float(times[0])


def mean_between(time, value, start, stop):
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("mean window outside the waveform")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def worst(values, lowest=True):
    """The lowest (or highest) of several figures; any missing figure fails."""
    values = list(values)
    if not values or any(v is None or not math.isfinite(v) for v in values):
        raise MeasureError("a figure to compare is missing")
    return min(values) if lowest else max(values)


def wrong_decisions(inputs, decisions, margin, trip_limit):
    """Comparator decisions against their inputs, allowing the comparator a trip point of its own.

    Returns the fewest decisions that disagree with the sign of (input - trip) by more than the
    margin, over trip points within +-trip_limit, and the middle of the trip points that reach it."""
    inputs, decisions = np.asarray(inputs, float), np.asarray(decisions, bool)
    if inputs.size == 0 or inputs.size != decisions.size or not np.all(np.isfinite(inputs)):
        raise MeasureError("no decisions, or inputs and decisions of unequal length")
    edges = np.unique(np.concatenate([inputs - margin, inputs + margin, [-trip_limit, trip_limit]]))
    candidates = np.concatenate([edges, (edges[1:] + edges[:-1]) / 2])
    candidates = candidates[np.abs(candidates) <= trip_limit]
    counts = np.array([np.count_nonzero((inputs - trip > margin) & ~decisions)
                       + np.count_nonzero((inputs - trip < -margin) & decisions) for trip in candidates])
    best = candidates[counts == counts.min()]
    return int(counts.min()), float((best.min() + best.max()) / 2)


def held_samples(time, track, value, start, stop, minimum, reference=None):
    """The value held at the end of each track window (track falling through 0.5) in [start, stop],
    less the reference at the instant of the hold where one is given.

    The held value is read 50 ns after the hold, once the switch is open. The reference is read at
    the hold itself, because the clock edge 20 ns later kicks VREF by about 0.5 mV."""
    holds = crossings(time, track, 0.5, rising=False)
    holds = holds[(holds >= start) & (holds <= stop)]
    if holds.size < minimum:
        raise MeasureError(f"{holds.size} track windows end between {start * 1e6:.1f} and {stop * 1e6:.1f} us,"
                           f" at least {minimum} needed")
    if holds[-1] + 50e-9 > time[-1]:
        raise MeasureError("the last hold lies at the end of the waveform")
    held = np.interp(holds + 50e-9, time, value)
    if reference is not None:
        held = held - np.interp(holds, time, reference)
    return held


def decision_margins(inputs, decisions, trip):
    """Each input's distance from the trip point, positive where the decision agrees with its sign."""
    inputs, decisions = np.asarray(inputs, float), np.asarray(decisions, bool)
    if inputs.size == 0 or inputs.size != decisions.size or not np.all(np.isfinite(inputs)) or not math.isfinite(trip):
        raise MeasureError("no decisions, or inputs and decisions of unequal length")
    return np.where(decisions, inputs - trip, trip - inputs)
