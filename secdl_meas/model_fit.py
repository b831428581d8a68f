import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from .records import DELAY_STEP, MAX_SAMPLING_DELAY, READ_MARGIN, _usable, input_at
from .samples import _vector, sample_at
from .waveform import MeasurementError, column

CELLS = 4
LAG = 3

PARAMETER_NAMES = (
    ["common_mode_v", "delay_s", "tau0_s", "tau1_s_per_v", "tau2_s_per_v2", "a3_per_v2"]
    + [f"gain_{k}" for k in range(CELLS)]
    + [f"offset_{k}_v" for k in range(CELLS)]
    + [f"carry_{k}" for k in range(CELLS)]
    + [f"memory_{k}" for k in range(CELLS)]
    + [f"droop_{k}_v" for k in range(CELLS)]
)

# half-width of the second difference that gives the input's curvature
CURVATURE_STEP = 50e-12


class LineModelFit(NamedTuple):
    delay: float
    a3: float
    curvature: float
    gains: np.ndarray
    carries: np.ndarray
    memories: np.ndarray
    offsets: np.ndarray
    residual: float
    rms: float
    common_mode: float


class TrackFit(NamedTuple):
    tau0: float
    tau1: float
    tau2: float


class CubicFit(NamedTuple):
    a3: float
    gains: np.ndarray
    offsets: np.ndarray
    rms: float


def cubic_fit(u, y, cell_of, cells=CELLS):
    """Third-order coefficient a3 of y = G[k] (u + a3 u^3) + O[k], one a3 for all cells, with
    the cells' gains and offsets."""
    u = _vector(u, "u")
    y = _vector(y, "y")
    cell_of = np.asarray(cell_of, dtype=int)
    if not u.size == y.size == cell_of.size:
        raise MeasurementError("u, y and cell_of differ in length")
    if u.size <= 2 * cells + 1:
        raise MeasurementError(f"{u.size} ramp samples are too few for {2 * cells + 1} terms")
    for cell in range(cells):
        if np.unique(u[cell_of == cell]).size < 2:
            raise MeasurementError(f"cell {cell} has fewer than 2 distinct ramp inputs")

    # a linear fit with one shared cubic term starts the nonlinear one
    mask = np.column_stack([cell_of == cell for cell in range(cells)]).astype(float)
    design = np.column_stack([mask * u[:, None], mask, u ** 3])
    start, *_ = np.linalg.lstsq(design, y, rcond=None)
    if np.any(start[:cells] == 0):
        raise MeasurementError("a cell has zero gain on the ramp")
    start[-1] /= start[:cells].mean()

    def residual(terms):
        gains, offsets, a3 = terms[:cells], terms[cells:2 * cells], terms[-1]
        return (mask @ gains) * (u + a3 * u ** 3) + mask @ offsets - y

    result = least_squares(residual, start, method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15)
    if not result.success:
        raise MeasurementError(f"the third-order fit did not settle: {result.message}")
    terms = result.x
    return CubicFit(float(terms[-1]), terms[:cells], terms[cells:2 * cells],
                    float(np.sqrt(np.mean(result.fun ** 2))))


def slow_ramp_fit(record, ramp, period, lag=LAG, cells=CELLS, least=12, span=0.8):
    """Common third-order coefficient of a slow ramp record, with each cell's gain and offset.
    Only samples taken inside the ramp and a rotation after its start are used, so that the
    previous output and the cell's previous sample are on the ramp too. Every cell needs at
    least `least` samples, spread over the fraction `span` of the ramp's input range."""
    # on a ramp the previous output is the present one less one step and the cell's previous
    # sample is the present input less four steps, so carry-over and memory only scale a
    # cell's gain and shift its offset, and a3 is left as the sample's own
    start, end = ramp
    if not start < end:
        raise MeasurementError(f"ramp ends at {end} s, before it starts at {start} s")
    wave = record.waveform
    levels = sample_at(wave["time"], column(wave, "v(vd)"), np.array([start, end]))
    full = abs(levels[1] - levels[0])
    if full == 0:
        raise MeasurementError("the input does not move over the ramp")

    read = np.arange(lag, record.y.size)
    taken = read - lag
    instants = record.instants[taken]
    on_ramp = (instants >= start + cells * period) & (instants <= end)
    read, taken = read[on_ramp], taken[on_ramp]
    u = record.u[taken]
    cell_of = taken % cells
    for cell in range(cells):
        inputs = u[cell_of == cell]
        if inputs.size < least:
            raise MeasurementError(f"cell {cell} takes {inputs.size} ramp samples, {least} needed")
        if np.ptp(inputs) < span * full:
            raise MeasurementError(f"the ramp samples of cell {cell} cover "
                                   f"{np.ptp(inputs) / full:.0%} of its range")
    return cubic_fit(u, record.y[read], cell_of, cells)


class JointFit(NamedTuple):
    gains: np.ndarray
    carries: np.ndarray
    memory: float
    offsets: np.ndarray
    curvature: float
    a3: float
    residual: float


def joint_fit(u, curvature, y, discard=8, lag=LAG, cells=CELLS):
    """Fit y[n] = g (u + a3 u^3) + c y[n-1] + o per cell, where sample n is read out of cell
    (n - lag) mod cells and u is the input it took, plus, for all cells alike, m times the
    same cell's previous input and k times the input's curvature at the sampling instant."""
    u, curvature, y = (_vector(values, name) for values, name in
                       ((u, "u"), (curvature, "curvature"), (y, "y")))
    if not u.size == curvature.size == y.size:
        raise MeasurementError("u, curvature and y differ in length")
    n = np.arange(max(discard, lag + cells), y.size)
    cell_of = (n - lag) % cells
    mask = np.column_stack([cell_of == cell for cell in range(cells)]).astype(float)
    if np.any(mask.sum(axis=0) < 6):
        raise MeasurementError(f"{n.size} samples leave a cell fewer than 6")
    taken = u[n - lag]
    design = np.column_stack([mask * taken[:, None], mask * y[n - 1][:, None], mask,
                              u[n - lag - cells], curvature[n - lag], taken ** 3])
    norms = np.linalg.norm(design, axis=0)
    if np.any(norms == 0):
        raise MeasurementError("a term of the fit is zero over the record")
    scaled = design / norms
    if np.linalg.matrix_rank(scaled, tol=1e-6) < design.shape[1]:
        raise MeasurementError("the record cannot tell gain, carry-over, memory, curvature "
                               "and third order apart")
    solution, *_ = np.linalg.lstsq(scaled, y[n], rcond=None)
    solution = solution / norms
    residual = float(np.sum((y[n] - design @ solution) ** 2))
    gains = solution[:cells]
    if np.any(gains == 0):
        raise MeasurementError("a cell has zero gain")
    return JointFit(gains, solution[cells:2 * cells], float(solution[3 * cells]),
                    solution[2 * cells:3 * cells], float(solution[3 * cells + 1]),
                    float(solution[-1] / gains.mean()), residual)


def _curvature(record, delay):
    """Second difference of the input around each sampling instant, V/s^2."""
    h = CURVATURE_STEP
    return (input_at(record, delay + h) - 2 * input_at(record, delay)
            + input_at(record, delay - h)) / h ** 2


def line_model_fit(record, discard=8, max_delay=MAX_SAMPLING_DELAY, step=DELAY_STEP):
    """Per-cell gain, carry-over and offset, the common memory, curvature and third-order
    terms, and the effective sampling delay from a line record (ramp, sine and steps). The
    delay is the one with the smallest residual."""
    if max_delay < 0 or step <= 0:
        raise MeasurementError("max_delay must not be negative and step must be positive")

    # the curvature reaches one step beyond the delay
    shortened = _usable(record, max_delay + CURVATURE_STEP)
    if shortened.edges.size == 0 or shortened.edges[0] - CURVATURE_STEP < record.waveform["time"][0]:
        raise MeasurementError("the record leaves no room around its first sampling instant")
    best = None
    for delay in np.arange(0.0, max_delay + step / 2, step):
        fit = joint_fit(input_at(shortened, delay), _curvature(shortened, delay), shortened.y,
                        discard=discard)
        if best is None or fit.residual < best[1].residual:
            best = (float(delay), fit)
    delay, fit = best

    counted = shortened.y.size - max(discard, LAG + CELLS)
    wave = record.waveform
    common = 0.5 * (column(wave, "v(out_p)") + column(wave, "v(out_n)"))
    reads = record.edges[discard:] - READ_MARGIN
    common_mode = float(np.interp(reads, wave["time"], common).mean())
    return LineModelFit(delay, fit.a3, fit.curvature,
                        fit.gains, fit.carries, np.full(CELLS, fit.memory), fit.offsets,
                        fit.residual, math.sqrt(fit.residual / counted), common_mode)


def track_fit(tau_negative, tau_middle, tau_positive, level=0.3):
    """tau(u) = tau0 + tau1 u + tau2 u^2 through the time constants at -level, 0 and +level."""
    values = _vector([tau_negative, tau_middle, tau_positive], "time constants")
    if np.any(values <= 0):
        raise MeasurementError(f"time constants must be positive, got {values}")
    if level <= 0:
        raise MeasurementError(f"level must be positive, got {level}")
    tau0 = float(tau_middle)
    tau1 = float((tau_positive - tau_negative) / (2 * level))
    tau2 = float((tau_positive + tau_negative - 2 * tau_middle) / (2 * level ** 2))
    return TrackFit(tau0, tau1, tau2)


def stall_droop(record, period, held_periods=3, cells=CELLS, lag=LAG):
    """Change per extra held period of each cell's read-out after a clock stall, against
    the same cell one rotation earlier, averaged over the stalls that hold the cell. Read-out
    n comes from the sample taken at edge n - lag, so after the stall at edge s the read-outs
    s to s + lag - 1 were held through it."""
    gaps = np.flatnonzero(np.diff(record.edges) > 1.5 * period) + 1
    if gaps.size == 0:
        raise MeasurementError("no clock stall in the record")
    changes = [[] for _ in range(cells)]
    for first in gaps:
        stall = round((record.edges[first] - record.edges[first - 1]) / period) - 1
        if stall != held_periods:
            raise MeasurementError(f"stall at edge {first} lasts {stall} periods, not {held_periods}")
        if first < cells or first + lag > record.y.size:
            raise MeasurementError(f"stall at edge {first} leaves too few read-outs around it")
        for n in range(first, first + lag):
            changes[(n - lag) % cells].append((record.y[n] - record.y[n - cells]) / held_periods)
    missing = [cell for cell in range(cells) if not changes[cell]]
    if missing:
        raise MeasurementError(f"no stall holds cell {missing[0]}")
    return np.array([np.mean(values) for values in changes])


def model_parameters(line, track, droop, a3):
    """The model's parameter set, with the third-order term a3 of the slow ramp. Its sampling
    delay puts the effective sampling instant of the line fit after the track lag of tau0."""
    values = {
        "common_mode_v": line.common_mode,
        "delay_s": line.delay + track.tau0,
        "tau0_s": track.tau0,
        "tau1_s_per_v": track.tau1,
        "tau2_s_per_v2": track.tau2,
        "a3_per_v2": float(a3),
    }
    for cell in range(CELLS):
        values[f"gain_{cell}"] = float(line.gains[cell])
        values[f"offset_{cell}_v"] = float(line.offsets[cell])
        values[f"carry_{cell}"] = float(line.carries[cell])
        values[f"memory_{cell}"] = float(line.memories[cell])
        values[f"droop_{cell}_v"] = float(droop[cell])
    return values


def write_parameters(path, values):
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise MeasurementError(f"parameter {missing[0]} missing")
    extra = sorted(set(values) - set(PARAMETER_NAMES))
    if extra:
        raise MeasurementError(f"unknown parameter {extra[0]}")
    lines = [f"{name} {values[name]:.12e}" for name in PARAMETER_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a parameter file as the model does: name value per line, # starts a comment."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read parameters ({error.strerror})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in PARAMETER_NAMES:
            raise MeasurementError(f"{path}:{number}: expected 'name value', got '{line}'")
        if fields[0] in values:
            raise MeasurementError(f"{path}:{number}: {fields[0]} given twice")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{fields[1]}' is not a number") from None
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: parameter {missing[0]} missing")
    return values


def printed_figure(text, name):
    """The number printed last as 'name = number' in a simulator log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise MeasurementError(f"{name} is not printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasurementError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} = {found[-1]}")
    return value
