import math
from typing import NamedTuple

import numpy as np

from .samples import _pair, _vector
from .waveform import MeasurementError


class Sfdr(NamedTuple):
    dbc: float
    spur_bin: int


class CellFit(NamedTuple):
    gains: np.ndarray
    offsets: np.ndarray
    gain_spread_pct: float
    gain_cell: int
    offset_mv: float
    offset_cell: int


class CarryCubic(NamedTuple):
    carry: float
    cubic: float
    memory: float
    offsets: np.ndarray
    rms: float


class CarryFit(NamedTuple):
    gains: np.ndarray
    carries: np.ndarray
    carry_errors: np.ndarray
    memories: np.ndarray
    offsets: np.ndarray
    residual: float
    carry_pct: float
    carry_spread_pct: float


def sfdr(samples, fundamental_bin, length=64):
    """SFDR in dBc of a coherent record, no window, spurs searched over bins 1 to N/2."""
    samples = _vector(samples, "samples")
    if samples.size != length:
        raise MeasurementError(f"record has {samples.size} samples, expected {length}")
    if length < 4 or length % 2:
        raise MeasurementError(f"record length must be even and at least 4, got {length}")
    half = length // 2
    if int(fundamental_bin) != fundamental_bin or not 1 <= fundamental_bin <= half - 1:
        raise MeasurementError(f"fundamental bin {fundamental_bin} is not in 1..{half - 1}")
    fundamental_bin = int(fundamental_bin)

    # one-sided power, where the Nyquist bin has no mirror image and is not doubled
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:half] *= 2.0

    fundamental = power[fundamental_bin]
    if fundamental == 0:
        raise MeasurementError(f"no power in fundamental bin {fundamental_bin}")
    spurs = power.copy()
    spurs[0] = spurs[fundamental_bin] = -1.0
    spur_bin = int(np.argmax(spurs))
    if spurs[spur_bin] == 0:
        return Sfdr(math.inf, spur_bin)
    return Sfdr(float(10.0 * np.log10(fundamental / spurs[spur_bin])), spur_bin)


def carry_cubic(u, y, discard=8, lag=3, cells=4, zero=1e-4, least=3):
    """Share of the previous output in the outputs whose own input was zero, as
    y[n] = o[k] + c p + c3 p^3 + m u[n-lag-cells] with p = y[n-1], one c, c3 and m for all
    cells and an offset per cell. Sample n is read out of cell (n - lag) mod cells, and m is
    the share of that cell's own previous input."""
    u, y = _pair(u, y)
    if lag < 0 or cells < 1 or discard < 0:
        raise MeasurementError("discard and lag must not be negative, cells must be positive")
    n = np.arange(max(discard, lag + cells, 1), y.size)
    n = n[np.abs(u[n - lag]) < zero]
    cell_of = (n - lag) % cells
    for cell in range(cells):
        if np.count_nonzero(cell_of == cell) < least:
            raise MeasurementError(f"cell {cell} reads {np.count_nonzero(cell_of == cell)} zero "
                                   f"inputs, {least} needed")
    previous = y[n - 1]
    if not (previous.min() < 0 < previous.max()):
        raise MeasurementError("the previous outputs of the zero inputs do not take both signs")
    design = np.column_stack([(cell_of == cell).astype(float) for cell in range(cells)]
                             + [previous, previous ** 3, u[n - lag - cells]])
    norms = np.linalg.norm(design, axis=0)
    if np.any(norms == 0) or np.linalg.matrix_rank(design / norms, tol=1e-6) < cells + 3:
        raise MeasurementError("the record cannot tell carry-over, its cube and the cell's "
                               "own previous input apart")
    solution, *_ = np.linalg.lstsq(design, y[n], rcond=None)
    residual = y[n] - design @ solution
    return CarryCubic(float(solution[cells]), float(solution[cells + 1]),
                      float(solution[cells + 2]), solution[:cells],
                      float(np.sqrt(np.mean(residual ** 2))))


def harmonic_dbc(samples, fundamental_bin, order, length=64):
    """Level of the harmonic of the given order against the fundamental, in dBc, from the bin
    it aliases to in a coherent record of the given length."""
    samples = _vector(samples, "samples")
    if samples.size != length:
        raise MeasurementError(f"record has {samples.size} samples, expected {length}")
    if int(order) != order or order < 2:
        raise MeasurementError(f"harmonic order {order} is not a whole number from 2")
    if int(fundamental_bin) != fundamental_bin or not 1 <= fundamental_bin <= length // 2 - 1:
        raise MeasurementError(f"fundamental bin {fundamental_bin} is not in 1..{length // 2 - 1}")
    folded = (int(order) * int(fundamental_bin)) % length
    folded = min(folded, length - folded)
    if folded in (0, fundamental_bin):
        raise MeasurementError(f"harmonic {order} of bin {fundamental_bin} falls on bin {folded}")

    # the Nyquist bin has no mirror image, so its power is not doubled
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:length // 2] *= 2.0
    if power[folded] == 0:
        return -math.inf
    return float(10.0 * np.log10(power[folded] / power[int(fundamental_bin)]))


def worst_cell(values):
    """Largest signed deviation from the mean and its cell, the lower cell on a tie."""
    values = _vector(values, "values")
    deviation = values - values.mean()
    magnitude = np.abs(deviation)

    # rounding in the mean can split an exact tie, so near-equal magnitudes count as equal
    largest = magnitude.max()
    cell = int(np.flatnonzero(magnitude >= largest * (1 - 1e-9))[0])
    return float(deviation[cell]), cell


def cell_fit(u, y, phase=0, cells=4):
    """Fit y = g*u + o per cell, where sample n belongs to cell (n + phase) mod cells."""
    u, y = _pair(u, y)
    cell_of = (np.arange(u.size) + phase) % cells
    gains = np.empty(cells)
    offsets = np.empty(cells)
    for cell in range(cells):
        x = u[cell_of == cell]
        if np.unique(x).size < 2:
            raise MeasurementError(
                f"cell {cell} has {x.size} samples with {np.unique(x).size} distinct inputs, "
                "needs at least 2 inputs")
        design = np.column_stack([x, np.ones_like(x)])
        (gains[cell], offsets[cell]), *_ = np.linalg.lstsq(design, y[cell_of == cell], rcond=None)

    mean_gain = gains.mean()
    if mean_gain == 0:
        raise MeasurementError("mean cell gain is zero")
    gain_deviation, gain_cell = worst_cell(gains)
    offset_deviation, offset_cell = worst_cell(offsets)
    return CellFit(
        gains=gains,
        offsets=offsets,
        gain_spread_pct=gain_deviation / mean_gain * 100.0,
        gain_cell=gain_cell,
        offset_mv=offset_deviation / mean_gain * 1000.0,
        offset_cell=offset_cell,
    )


def carry_fit(u, y, discard=8, lag=3, cells=4, min_independent=0.2):
    """Fit y[n] = g*u[n-lag] + c*y[n-1] + m*u[n-lag-cells] + o per cell over samples discard
    on, where sample n is read out of cell (n - lag) mod cells. c is the share of the previous
    output sample carried into the next one, with its standard error from the residuals, and
    m the share of the same cell's previous input sample."""
    u, y = _pair(u, y)
    if lag < 0 or cells < 1 or discard < 0:
        raise MeasurementError("discard and lag must not be negative, cells must be positive")
    counted = np.arange(max(discard, lag + cells), y.size)
    cell_of = (counted - lag) % cells

    gains = np.empty(cells)
    carries = np.empty(cells)
    carry_errors = np.empty(cells)
    memories = np.empty(cells)
    offsets = np.empty(cells)
    residual = 0.0
    for cell in range(cells):
        n = counted[cell_of == cell]
        taken, previous, output = u[n - lag], y[n - 1], y[n]
        before = u[n - lag - cells]
        if n.size < 5 or np.unique(taken).size < 2:
            raise MeasurementError(
                f"cell {cell} has {n.size} samples with {np.unique(taken).size} distinct inputs, "
                "needs at least 5 samples and 2 inputs")

        # the previous output must move apart from the cell's own inputs, or a gain error and a
        # few ps of sampling-instant error read as carry-over
        others = np.column_stack([taken, before, np.ones_like(taken)])
        explained, *_ = np.linalg.lstsq(others, previous, rcond=None)
        independent = previous - others @ explained
        if not np.ptp(independent) > min_independent * np.ptp(output):
            raise MeasurementError(
                f"cell {cell}: the previous sample follows the cell's own inputs, its independent "
                f"part spans {np.ptp(independent) * 1e3:.3g} mV against "
                f"{np.ptp(output) * 1e3:.3g} mV of output")

        design = np.column_stack([taken, previous, before, np.ones_like(taken)])
        scaled = design / np.linalg.norm(design, axis=0)
        if np.linalg.matrix_rank(scaled, tol=1e-6) < 4:
            raise MeasurementError(
                f"cell {cell}: its input and its previous input move together, so gain and "
                "memory cannot be told apart")
        solution, *_ = np.linalg.lstsq(design, output, rcond=None)
        gains[cell], carries[cell], memories[cell], offsets[cell] = solution
        squares = float(np.sum((output - design @ solution) ** 2))
        variance = squares / (n.size - 4) * np.linalg.inv(design.T @ design)[1, 1]
        carry_errors[cell] = np.sqrt(variance)
        residual += squares

    return CarryFit(
        gains=gains,
        carries=carries,
        carry_errors=carry_errors,
        memories=memories,
        offsets=offsets,
        residual=residual,
        carry_pct=float(carries.mean() * 100.0),
        carry_spread_pct=float(np.ptp(carries) * 100.0),
    )


def droop_mv(unheld, held):
    unheld = _vector(unheld, "unheld")
    held = _vector(held, "held")
    if unheld.size != held.size:
        raise MeasurementError(f"unheld has {unheld.size} samples, held has {held.size}")
    return float(np.max(np.abs(held - unheld)) * 1000.0)
