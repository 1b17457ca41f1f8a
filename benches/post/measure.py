# ============================================================================
# measure.py  waveform measurements shared by the transient benches
# ============================================================================
"""Tone amplitude, cycle-mean level, settling time and compression point."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


# ---------------------------------------------------------------- input
def load_table(path, names):
    """Reads a wrdata file with a header line into a dict of arrays.

    The file must name every column in `names`; a missing file, a missing
    column, a non-numeric entry or fewer than 16 rows raises MeasureError.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header:
        raise MeasureError(f"{path} has no header line")
    width = len(header)
    if len(rows) < 16:
        raise MeasureError(f"{path} has {len(rows)} rows")
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path} holds a non-numeric entry: {error}") from error
    if data.ndim != 2 or data.shape[1] != width:
        raise MeasureError(f"{path}: rows do not have {width} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    table = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path} has no column {name!r}")
        table[name] = data[:, header.index(name)]
    return table


def _check_window(t, t0, t1, span):
    if t1 - t0 < span:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s is shorter than {span:.4g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s lies outside the data")


# ---------------------------------------------------------------- tone
def tone_amplitude(t, v, freq, t0, t1, points=64):
    """Peak amplitude of the component at freq, over whole periods in t0..t1."""
    period = 1.0 / freq
    _check_window(t, t0, t1, period)
    cycles = math.floor((t1 - t0) / period + 1e-9)
    grid = t0 + np.arange(cycles * points) * (period / points)
    samples = np.interp(grid, t, v)
    phase = 2 * math.pi * freq * grid
    inphase = 2 * np.mean(samples * np.cos(phase))
    quadrature = 2 * np.mean(samples * np.sin(phase))
    return math.hypot(inphase, quadrature)


def cycle_mean(t, v, period, times):
    """Mean of v over the one period that ends at each of times."""
    times = np.atleast_1d(times)
    if times.min() - period < t[0] or times.max() > t[-1]:
        raise MeasureError("cycle mean asked outside the data")
    points = 32
    offsets = (np.arange(points) + 0.5) * (period / points) - period
    grid = times[:, None] + offsets[None, :]
    return np.interp(grid, t, v).mean(axis=1)


# ---------------------------------------------------------------- settling
def settle_time(t, v, t_start, t_ref, tol, period=None, step=None):
    """Time after t_start from which v stays within tol of its level at t_ref.

    With a period, v is the cycle mean (a tone on the output is averaged out).
    The level is the mean over the last period, or the last 100 ns, before
    t_ref. Returns 0 when v is already within tol at t_start.
    """
    window = period if period else 100e-9
    if t_ref - window < t_start:
        raise MeasureError("reference window starts before t_start")
    step = step or window / 16
    grid = np.arange(t_start, t_ref, step)
    if period:
        trace = cycle_mean(t, v, period, grid)
        level = cycle_mean(t, v, period, np.array([t_ref]))[0]
    else:
        if t_start < t[0] or t_ref > t[-1]:
            raise MeasureError("settling window lies outside the data")
        trace = np.interp(grid, t, v)
        level = np.mean(np.interp(np.linspace(t_ref - window, t_ref, 65), t, v))
    outside = np.nonzero(np.abs(trace - level) > tol)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(grid) - 1:
        raise MeasureError("still outside the band at the reference time")
    return grid[last + 1] - t_start


# ---------------------------------------------------------------- edges and plateaus
def crossings(t, v, level, rising=True):
    """Times at which v crosses level in the given direction, interpolated."""
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def plateaus(t, v, min_length, rel_tol=1e-3):
    """(start, stop, value) of the stretches where v stays constant and non-zero."""
    scale = max(np.max(np.abs(v)), 1e-30)
    found = []
    start = 0
    for i in range(1, len(v) + 1):
        if i == len(v) or abs(v[i] - v[start]) > rel_tol * scale:
            if abs(v[start]) > rel_tol * scale and t[i - 1] - t[start] >= min_length:
                found.append((t[start], t[i - 1], v[start]))
            start = i
    return found


# ---------------------------------------------------------------- sequencer
def require_ready(t, ready, at, level=0.9):
    """Fails unless READY is above level (half of the lowest supply) at time at."""
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the data")
    if np.interp(at, t, ready) < level:
        raise MeasureError(f"READY is low at {at * 1e6:.3f} us")


# ---------------------------------------------------------------- compression
def compression_point(inputs, outputs, drop_db=1.0):
    """Input amplitude at which the gain falls drop_db below its small-signal value.

    The small-signal gain is the gain of the smallest input. Points may come in
    any order. Returns None when no point has compressed that far.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 2 or inputs.size != outputs.size:
        raise MeasureError("compression needs two or more input and output pairs")
    if np.any(inputs <= 0) or np.any(outputs <= 0):
        raise MeasureError("compression needs positive amplitudes")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    gain = 20 * np.log10(outputs / inputs)
    target = gain[0] - drop_db
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        return None
    i = below[0]
    x0, x1 = 20 * np.log10(inputs[i - 1]), 20 * np.log10(inputs[i])
    g0, g1 = gain[i - 1], gain[i]
    x = x0 + (target - g0) * (x1 - x0) / (g1 - g0)
    return 10 ** (x / 20)
