import math

import numpy as np
import pytest
from wrdata import write_wrdata

from secdl_meas import (
    MeasurementError,
    differential,
    edges,
    lag_periods,
    order_errors,
    read_instants,
    read_waveform,
    sample_at,
)

COUNT = 72
DISCARD = 8


def sine_input():
    return 0.3 * np.sin(2 * math.pi * 7 * np.arange(COUNT) / 64 + 0.4)


def random_input():
    return np.random.default_rng(7).uniform(-0.3, 0.3, COUNT)


def delayed(u, delay, gain=0.9, offset=0.012):
    y = np.full(u.size, offset)
    y[delay:] = gain * u[: u.size - delay] + offset
    return y


def swap_cells(y, first=1):
    """Exchange the outputs of cells first and first+1 in every group of four."""
    swapped = y.copy()
    for start in range(first, y.size - 1, 4):
        swapped[start], swapped[start + 1] = y[start + 1], y[start]
    return swapped


STIMULI = pytest.mark.parametrize("stimulus", [sine_input, random_input])


# sampling

def test_sample_at_ramp():
    time = np.array([0.0, 1e-12, 3e-12, 7e-12])
    signal = 2e11 * time + 0.1
    instants = [0.0, 0.5e-12, 2e-12, 6.5e-12, 7e-12]
    assert sample_at(time, signal, instants) == pytest.approx(2e11 * np.array(instants) + 0.1)


@pytest.mark.parametrize("instant", [-1e-15, 7.001e-12])
def test_sample_outside_raises(instant):
    time = np.array([0.0, 1e-12, 3e-12, 7e-12])
    with pytest.raises(MeasurementError, match="outside the waveform"):
        sample_at(time, time, [1e-12, instant])


def test_edges_and_read_instants():
    edge_times = edges(1e-9, 2e-9, 4)
    assert edge_times == pytest.approx([1e-9, 3e-9, 5e-9, 7e-9])
    assert read_instants(edge_times, 50e-12) == pytest.approx([0.95e-9, 2.95e-9, 4.95e-9, 6.95e-9])
    with pytest.raises(MeasurementError):
        edges(0.0, 0.0, 4)
    with pytest.raises(MeasurementError):
        read_instants(edge_times, 0.0)


# lag and order

@STIMULI
def test_three_period_delay(stimulus):
    u = stimulus()
    fit = lag_periods(u, delayed(u, 3), discard=DISCARD)
    assert fit.lag == 3
    assert fit.gain == pytest.approx(0.9)
    assert fit.offset == pytest.approx(0.012)
    assert order_errors(u, delayed(u, 3)) == 0


@STIMULI
@pytest.mark.parametrize("delay", [2, 4])
def test_slip_is_caught(stimulus, delay):
    u = stimulus()
    y = delayed(u, delay)
    assert lag_periods(u, y).lag == delay
    assert order_errors(u, y) > 0


@STIMULI
@pytest.mark.parametrize("first", [0, 1])
def test_swapped_cells_are_caught(stimulus, first):
    u = stimulus()
    y = swap_cells(delayed(u, 3), first)

    # two of every four counted samples are out of place
    assert order_errors(u, y) >= (COUNT - DISCARD) // 2


@STIMULI
def test_halved_amplitude(stimulus):
    u = stimulus()
    full = lag_periods(u, delayed(u, 3))
    half = lag_periods(u, delayed(u, 3, gain=0.45))
    assert half.lag == 3
    assert half.gain / full.gain == pytest.approx(0.5)
    assert order_errors(u, delayed(u, 3, gain=0.45)) == 0


def test_small_noise_is_not_an_order_error():
    u = random_input()
    noise = np.random.default_rng(11).normal(0.0, 0.001, COUNT)
    assert order_errors(u, delayed(u, 3) + noise) == 0


def test_lag_rejects_bad_input():
    u = random_input()
    with pytest.raises(MeasurementError):
        lag_periods(u, delayed(u, 3)[:-1])
    with pytest.raises(MeasurementError, match="constant"):
        lag_periods(np.zeros(COUNT), delayed(u, 3))


# synthetic clocked waveform

PERIOD = 1e-9
MARGIN = 20e-12
T_FIRST = 2e-9
RING = 0.02


def clocked_output(time, after_edge):
    """Output that steps to after_edge[k] just after edge k and rings for a short while."""
    output = np.full(time.size, after_edge[0])
    for index in range(1, after_edge.size):
        edge = T_FIRST + index * PERIOD
        after = time > edge
        since = time[after] - edge
        ringing = RING * np.exp(-since / 40e-12) * np.sin(2 * math.pi * 8e9 * since)
        output[after] += after_edge[index] - after_edge[index - 1] + ringing
    return output


def test_clocked_waveform(tmp_path):
    rng = np.random.default_rng(3)
    count = 40
    u = rng.uniform(-0.3, 0.3, count)

    # the level set at edge k is read out in the phase that ends at edge k+1
    after_edge = np.full(count, 0.005)
    after_edge[2:] = 0.8 * u[: count - 2] + 0.005

    # non-uniform grid with a point on every edge and dense points after it
    edge_times = T_FIRST + PERIOD * np.arange(count)
    stop = edge_times[-1] + PERIOD
    coarse = rng.uniform(0.0, stop, 4000)
    fine = (edge_times[:, None] + np.geomspace(1e-13, 200e-12, 30)[None, :]).ravel()
    time = np.unique(np.concatenate([[0.0, stop], edge_times, coarse, fine]))

    output = clocked_output(time, after_edge)
    write_wrdata(tmp_path / "line.txt", {
        "time": time,
        "v(out_p)": 0.9 + output / 2,
        "v(out_n)": 0.9 - output / 2,
    })

    waveform = read_waveform(tmp_path / "line.txt")
    instants = read_instants(edges(T_FIRST, PERIOD, count)[1:], MARGIN)
    y = sample_at(waveform["time"], differential(waveform, "v(out_p)", "v(out_n)"), instants)
    assert y == pytest.approx(after_edge[:-1], abs=1e-4)

    # y[n] pairs with u[n], both counted from edge 1
    fit = lag_periods(u[1:], y)
    assert fit.lag == 3
    assert fit.gain == pytest.approx(0.8, abs=1e-4)
    assert fit.offset == pytest.approx(0.005, abs=1e-4)
    assert order_errors(u[1:], y) == 0


def ramp_input(step=0.04):
    return -0.3 + step * np.arange(COUNT) % 0.6


def test_order_ignores_errors_smaller_than_half_a_step():
    u = ramp_input()
    errors = np.where(np.arange(COUNT) % 2 == 0, 0.015, -0.015)
    assert order_errors(u, delayed(u, 3) + errors) == 0


def test_order_flags_a_sample_taken_from_the_next_input():
    u = ramp_input()
    y = delayed(u, 3)
    y[20] = 0.9 * u[18] + 0.012
    assert order_errors(u, y) == 1


def test_order_flags_a_sample_far_off_the_line():
    u = sine_input()
    y = delayed(u, 3)
    y[30] += 0.05
    assert order_errors(u, y) == 1


def test_order_counts_ties_on_a_step_as_matching():
    u = np.where(np.arange(COUNT) < 40, -0.3, 0.3)
    u[:20] = np.linspace(-0.3, 0.3, 20)
    assert order_errors(u, delayed(u, 3)) == 0
