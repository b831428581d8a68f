from typing import NamedTuple

import numpy as np

from .waveform import MeasurementError


class LagFit(NamedTuple):
    lag: int
    gain: float
    offset: float
    residual: float


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty 1-d sequence")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinity")
    return array


def sample_at(time, signal, instants):
    """Linear interpolation of signal at each instant, which must lie inside the waveform."""
    time = _vector(time, "time")
    signal = _vector(signal, "signal")
    instants = _vector(np.atleast_1d(instants), "instants")
    if time.size != signal.size:
        raise MeasurementError(f"time has {time.size} points, signal has {signal.size}")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must hold at least two increasing points")
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        first = instants[np.argmax(outside)]
        raise MeasurementError(
            f"instant {first:.6e} s is outside the waveform ({time[0]:.6e} to {time[-1]:.6e} s)")
    return np.interp(instants, time, signal)


def edges(t_first, period, count):
    if period <= 0:
        raise MeasurementError(f"period must be positive, got {period}")
    if int(count) != count or count < 1:
        raise MeasurementError(f"count must be a positive integer, got {count}")
    return t_first + period * np.arange(int(count))


def read_instants(edge_times, margin):
    """End of each read phase, margin before the rising clock edge that closes it."""
    if margin <= 0:
        raise MeasurementError(f"margin must be positive, got {margin}")
    return _vector(edge_times, "edge_times") - margin


def _line_fit(x, y):
    if x.size < 3:
        raise MeasurementError(f"{x.size} samples are too few for a line fit")
    if np.ptp(x) == 0:
        raise MeasurementError("input is constant over the fitted samples")
    design = np.column_stack([x, np.ones_like(x)])
    (gain, offset), *_ = np.linalg.lstsq(design, y, rcond=None)
    residual = float(np.sum((y - (gain * x + offset)) ** 2))
    return float(gain), float(offset), residual


def _pair(u, y):
    u = _vector(u, "u")
    y = _vector(y, "y")
    if u.size != y.size:
        raise MeasurementError(f"u has {u.size} samples, y has {y.size}")
    return u, y


def _lagged(u, y, lag, start):
    counted = np.arange(start, u.size)
    return u[counted - lag], y[counted]


def lag_periods(u, y, discard=8, max_lag=6):
    """Lag in 0..max_lag with the smallest residual of y[n] = gain*u[n-lag] + offset."""
    u, y = _pair(u, y)
    if discard < 0 or max_lag < 0:
        raise MeasurementError("discard and max_lag must not be negative")

    # every lag is fitted over the same samples so that the residuals compare
    start = max(discard, max_lag)
    fits = [LagFit(lag, *_line_fit(*_lagged(u, y, lag, start))) for lag in range(max_lag + 1)]
    return min(fits, key=lambda fit: fit.residual)


def order_errors(u, y, discard=8, tolerance=0.03, lag=3, reach=1):
    """Count of samples that do not match u[n-lag]: off the fitted line by more than
    tolerance (V), or nearer the place of an input up to reach periods earlier or later,
    which is where a slipped or swapped cell puts its sample."""
    u, y = _pair(u, y)
    if tolerance <= 0:
        raise MeasurementError(f"tolerance must be positive, got {tolerance}")
    if discard < 0 or lag < 0 or reach < 1:
        raise MeasurementError("discard and lag must not be negative, reach must be positive")
    start = max(discard, lag + reach)
    x, counted = _lagged(u, y, lag, start)
    gain, offset, _ = _line_fit(x, counted)
    error = np.abs(counted - (gain * x + offset))
    wrong = error > tolerance

    # a sample nearer another input's place on the line came from that input
    for other in range(lag - reach, lag + reach + 1):
        if other == lag or other < 0:
            continue
        candidate, _ = _lagged(u, y, other, start)
        wrong |= np.abs(counted - (gain * candidate + offset)) < error
    return int(np.count_nonzero(wrong))


def crossings(time, signal, level, rising=True):
    """Instants where signal crosses level, interpolated between points."""
    time, signal = _vector(time, "time"), _vector(signal, "signal")
    if time.size != signal.size:
        raise MeasurementError(f"time has {time.size} points, signal has {signal.size}")
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])
