from pathlib import Path
from typing import NamedTuple

import numpy as np

from .figures import CarryFit, carry_fit
from .samples import LagFit, crossings, lag_periods, sample_at
from .waveform import MeasurementError, column, differential, read_waveform

# the last solver step before a clock breakpoint is interpolated across, so the output is
# read well inside the settled read phase
READ_MARGIN = 200e-12
MAX_SAMPLING_DELAY = 1e-9
DELAY_STEP = 5e-12


class Record(NamedTuple):
    edges: np.ndarray
    instants: np.ndarray
    u: np.ndarray
    y: np.ndarray
    waveform: dict


class DelayFit(NamedTuple):
    delay: float
    u: np.ndarray
    y: np.ndarray
    fit: LagFit


class CarryDelayFit(NamedTuple):
    delay: float
    u: np.ndarray
    y: np.ndarray
    fit: CarryFit


def clocked_record(path, release, read_margin=READ_MARGIN):
    """Input at each sampling instant and output at the end of each read phase, from the
    first clock edge after reset release: y[n] is read out just before edge n, u[n] is
    sampled when smpb rises after edge n."""
    wave = read_waveform(Path(path))
    time = wave["time"]
    clock = wave["v(clk)"]
    level = 0.5 * clock.max()

    edges = crossings(time, clock, level)
    edges = edges[edges > release]
    sampling = crossings(time, wave["v(xdut.smpb)"], level)
    if edges.size < 2 or sampling.size < edges.size - 1:
        raise MeasurementError(f"{path}: {edges.size} clock edges and {sampling.size} sampling edges")

    # an edge with no sampling edge after it ends the record
    instants = []
    for edge in edges:
        later = sampling[(sampling > edge) & (sampling < edge + 2e-9)]
        if later.size == 0:
            break
        instants.append(later[0])
    edges = edges[:len(instants)]

    instants = np.array(instants)
    u = sample_at(time, column(wave, "v(vd)"), instants)
    y = sample_at(time, differential(wave, "v(out_p)", "v(out_n)"), edges - read_margin)
    return Record(edges, instants, u, y, wave)


def input_at(record, delay):
    """Input taken delay after each rising clock edge."""
    return sample_at(record.waveform["time"], column(record.waveform, "v(vd)"), record.edges + delay)


def _usable(record, max_delay):
    end = record.waveform["time"][-1]
    usable = int(np.count_nonzero(record.edges + max_delay <= end))
    return record._replace(edges=record.edges[:usable], y=record.y[:usable])


def _best_delay(record, fit, result, max_delay, step):
    if max_delay < 0 or step <= 0:
        raise MeasurementError("max_delay must not be negative and step must be positive")
    shortened = _usable(record, max_delay)

    best = None
    for delay in np.arange(0.0, max_delay + step / 2, step):
        u = input_at(shortened, delay)
        trial = fit(u, shortened.y)
        if best is None or trial.residual < best.fit.residual:
            best = result(float(delay), u, shortened.y, trial)
    return best


def sampling_delay(record, discard=8, max_delay=MAX_SAMPLING_DELAY, step=DELAY_STEP):
    """Effective sampling instant after the clock edge, 0 to max_delay: the delay at which the
    input best fits the output, with the lag fitted at every trial delay. Records whose last
    edges leave no room for max_delay are shortened to the edges that do."""
    return _best_delay(record, lambda u, y: lag_periods(u, y, discard=discard), DelayFit,
                       max_delay, step)


def carry_over(record, discard=8, lag=3, max_delay=MAX_SAMPLING_DELAY, step=DELAY_STEP):
    """Per-cell carry-over and gain from carry_fit, with the sampling delay fitted together
    with them. Edges are shortened as in sampling_delay."""
    # on a smooth input a carry-over c reads like a sampling instant -c periods later, so a
    # delay fitted without the carry term takes up part of it
    return _best_delay(record, lambda u, y: carry_fit(u, y, discard=discard, lag=lag),
                       CarryDelayFit, max_delay, step)
