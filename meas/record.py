"""Transient records written by the benches with ngspice's wrdata."""

import math

import numpy as np


class RecordError(Exception):
    """The record cannot give a figure: it is short, garbled or out of order."""


def read(path, names):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    if not header or header[0].lower() != "time":
        raise RecordError(f"{path}: the first line names no time column")
    columns = {name.lower(): index for index, name in enumerate(header)}
    missing = [name for name in ("time", *names) if name.lower() not in columns]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} (only {' '.join(header)})")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise RecordError(f"{path}: unreadable number: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise RecordError(f"{path}: rows do not match the {len(header)} columns of the header")
    return {name: table[:, columns[name.lower()]] for name in ("time", *names)}


def check(time, values, start, stop):
    """Raise unless the record is finite, moves forward in time and covers [start, stop]."""
    if not np.all(np.isfinite(time)) or not all(np.all(np.isfinite(column)) for column in values):
        raise RecordError("the record holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise RecordError("time goes backwards in the record")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise RecordError(f"the record spans {time[0]:.4g} to {time[-1]:.4g} s, short of the window {start:.4g} to {stop:.4g} s")


def resample(time, value, start, stop, points, longest_step=35e-12):
    """Values on a uniform grid of the window, end point excluded, by linear interpolation.

    The record's own steps must stay short, because linear interpolation of a sparse
    record folds its error into the bins that are measured.
    """
    inside = (time >= start) & (time <= stop)
    steps = np.diff(time[inside])
    if steps.size == 0 or steps.max() > longest_step:
        raise RecordError(f"the record steps by up to {steps.max() if steps.size else stop - start:.3g} s in the window, longer than {longest_step:.3g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def tones(time, value, start, stop, frequencies, step=2.5e-12):
    """Complex peak amplitudes at exactly these frequencies over the window.

    Phases refer to t = 0, not to the window's start, so a steady tone gives the
    same phasor in any window that holds a whole number of its periods.
    """
    check(time, [value], start, stop)
    points = int(round((stop - start) / step))
    grid, sampled = resample(time, value, start, stop, points)
    frequencies = np.asarray(frequencies, dtype=float)
    kernel = np.exp(-2j * math.pi * np.outer(frequencies, grid))
    return 2.0 * kernel @ sampled / points


def mean(time, value, start, stop):
    """Time average over the window, exact for the piecewise-linear record."""
    check(time, [value], start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def db(ratio):
    return 20.0 * math.log10(max(abs(ratio), 1e-30))
