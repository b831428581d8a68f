import math

import numpy as np
import pytest
from line_stimulus import LINE_STEPS, line_level

from secdl_meas import (MeasurementError, carry_cubic, carry_fit, cell_fit, droop_mv, harmonic_dbc, sfdr,
                        worst_cell)

N = 64
n = np.arange(N)


def tone(amplitude, bin_index, phase=0.3):
    return amplitude * np.sin(2 * math.pi * bin_index * n / N + phase)


# sfdr

def test_sfdr_known_spur():
    record = tone(0.3, 7) + tone(0.3e-3, 21, phase=1.1) + 0.02
    result = sfdr(record, 7)
    assert result.dbc == pytest.approx(60.0, abs=0.1)
    assert result.spur_bin == 21


def test_sfdr_halved_fundamental():
    spur = tone(0.3e-3, 21, phase=1.1)
    full = sfdr(tone(0.3, 7) + spur, 7).dbc
    half = sfdr(tone(0.15, 7) + spur, 7).dbc
    assert full - half == pytest.approx(20 * math.log10(2), abs=0.01)
    assert full - half == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("spur_bin", [1, 2, 14, 31])
def test_sfdr_finds_spur(spur_bin):
    record = tone(0.3, 7) + tone(0.003, spur_bin) + tone(0.001, 9)
    result = sfdr(record, 7)
    assert result.spur_bin == spur_bin
    assert result.dbc == pytest.approx(40.0, abs=0.1)


def test_sfdr_nyquist_spur():
    # the sample sequence alternates +-b, which has power b^2 rather than b^2/2
    b = 0.003
    record = tone(0.3, 7) + b * (-1.0) ** n
    result = sfdr(record, 7)
    assert result.spur_bin == N // 2
    assert result.dbc == pytest.approx(10 * math.log10(0.3**2 / 2 / b**2), abs=0.01)


# third harmonic

def test_third_harmonic_folds_to_bin_29():
    # bin 93 of a 64-point record aliases to bin 29
    record = tone(0.3, 31) + tone(0.3e-3, 29, phase=0.4) + tone(0.3e-2, 27)
    assert harmonic_dbc(record, 31, 3) == pytest.approx(-60.0, abs=0.01)


def test_third_harmonic_halved_fundamental():
    spur = tone(0.3e-3, 29, phase=0.4)
    full = harmonic_dbc(tone(0.3, 31) + spur, 31, 3)
    half = harmonic_dbc(tone(0.15, 31) + spur, 31, 3)
    assert half - full == pytest.approx(6.02, abs=0.01)


def test_third_harmonic_of_a_low_bin():
    record = tone(0.3, 7) + tone(0.03, 21) + tone(0.3, 29) * 1e-6
    assert harmonic_dbc(record, 7, 3) == pytest.approx(-20.0, abs=0.01)
    assert harmonic_dbc(record, 7, 2) < -200


@pytest.mark.parametrize("order", [1, 0, 2.5])
def test_third_harmonic_rejects_order(order):
    with pytest.raises(MeasurementError, match="order"):
        harmonic_dbc(tone(0.3, 31), 31, order)


def test_third_harmonic_rejects_short_record():
    with pytest.raises(MeasurementError, match="expected 64"):
        harmonic_dbc(tone(0.3, 31)[:60], 31, 3)


@pytest.mark.parametrize("fundamental_bin", [0, 32, 40, -1, 6.5])
def test_sfdr_rejects_bin(fundamental_bin):
    with pytest.raises(MeasurementError, match="fundamental bin"):
        sfdr(tone(0.3, 7), fundamental_bin)


@pytest.mark.parametrize("length", [63, 65, 128])
def test_sfdr_rejects_length(length):
    with pytest.raises(MeasurementError, match="expected 64"):
        sfdr(np.sin(2 * math.pi * 7 * np.arange(length) / 64), 7)


# worst cell

@pytest.mark.parametrize(
    "values, deviation, cell",
    [
        ([1.05, 1.0, 1.0, 1.0], 0.0375, 0),
        ([1.0, 1.0, 1.0, 1.05], 0.0375, 3),
        ([0.95, 1.0, 1.0, 1.0], -0.0375, 0),
        ([1.0, 1.0, 1.0, 0.95], -0.0375, 3),
        ([1.0, 1.04, 0.97, 0.99], 0.04, 1),
        ([1.0, 0.96, 1.03, 1.01], -0.04, 1),
    ],
)
def test_worst_cell(values, deviation, cell):
    result = worst_cell(values)
    assert result[0] == pytest.approx(deviation)
    assert result[1] == cell


@pytest.mark.parametrize("values, deviation", [([1.0, 2.0, 0.0, 1.0], 1.0), ([1.0, 0.0, 2.0, 1.0], -1.0)])
def test_worst_cell_tie_takes_lower_index(values, deviation):
    assert worst_cell(values) == (pytest.approx(deviation), 1)


# per-cell fit

def cell_outputs(gains, offsets, phase=0, count=64, seed=5):
    u = np.random.default_rng(seed).uniform(-0.3, 0.3, count)
    cell = (np.arange(count) + phase) % 4
    return u, np.asarray(gains)[cell] * u + np.asarray(offsets)[cell]


@pytest.mark.parametrize("phase", [0, 1, 3])
def test_cell_fit_known(phase):
    gains = [1.0, 1.02, 0.97, 1.01]
    offsets = [0.0, 0.003, -0.002, 0.001]
    u, y = cell_outputs(gains, offsets, phase)
    result = cell_fit(u, y, phase=phase)
    assert result.gains == pytest.approx(gains, abs=1e-12)
    assert result.offsets == pytest.approx(offsets, abs=1e-12)
    assert result.gain_spread_pct == pytest.approx(-3.0)
    assert result.gain_cell == 2

    # cells 1 and 2 tie at 2.5 mV from the mean offset
    assert result.offset_mv == pytest.approx(2.5)
    assert result.offset_cell == 1


@pytest.mark.parametrize(
    "gains, offsets, spread, gain_cell, offset_mv, offset_cell",
    [
        ([1.08, 1.0, 1.0, 1.0], [0.0, 0.0, 0.0, -0.004], 6.0 / 1.02, 0, -3.0 / 1.02, 3),
        ([1.0, 1.0, 1.0, 0.92], [0.004, 0.0, 0.0, 0.0], -6.0 / 0.98, 3, 3.0 / 0.98, 0),
    ],
)
def test_cell_fit_worst_first_and_last(gains, offsets, spread, gain_cell, offset_mv, offset_cell):
    u, y = cell_outputs(gains, offsets)
    result = cell_fit(u, y)
    assert result.gain_spread_pct == pytest.approx(spread)
    assert result.gain_cell == gain_cell
    assert result.offset_mv == pytest.approx(offset_mv)
    assert result.offset_cell == offset_cell


def test_cell_fit_sees_swapped_cell():
    u, y = cell_outputs([1.0] * 4, [0.0] * 4)
    assert abs(cell_fit(u, y).gain_spread_pct) < 1e-9

    # cell 2 reads out the sample of cell 1 and the other way round
    swapped = y.copy()
    swapped[1::4], swapped[2::4] = y[2::4], y[1::4]
    result = cell_fit(u, swapped)
    assert result.gain_cell in (1, 2)
    assert result.gain_spread_pct < -20.0
    assert result.gains[[0, 3]] == pytest.approx([1.0, 1.0])


@pytest.mark.parametrize("phase", [0, 1])
def test_cell_fit_two_levels(phase):
    gains = np.array([0.89, 0.893, 0.888, 0.891])
    offsets = np.array([0.001, -0.0005, 0.0, 0.002])
    u = np.r_[np.full(4, -0.25), np.full(4, 0.25)]
    cell = (np.arange(8) + phase) % 4
    result = cell_fit(u, gains[cell] * u + offsets[cell], phase=phase)
    assert result.gains == pytest.approx(gains, abs=1e-12)
    assert result.gain_spread_pct == pytest.approx((0.893 - 0.8905) / 0.8905 * 100)
    assert result.gain_cell == 1
    assert result.offset_mv == pytest.approx((0.002 - 0.000625) / 0.8905 * 1000)
    assert result.offset_cell == 3


def test_cell_fit_needs_samples():
    u, y = cell_outputs([1.0] * 4, [0.0] * 4, count=7)
    with pytest.raises(MeasurementError, match="cell 3 has 1 samples"):
        cell_fit(u, y)
    u, y = cell_outputs([1.0] * 4, [0.0] * 4, count=16)
    u[2::4] = 0.1
    with pytest.raises(MeasurementError, match="cell 2 .* 1 distinct"):
        cell_fit(u, y)


# carry-over

def carried(u, gains, carries, offsets, memories=(0.0,) * 4, lag=3, cells=4):
    """Output read out of cell (n - lag) mod cells, with a share of the previous output and
    of the same cell's previous input."""
    y = np.zeros(u.size)
    for index in range(u.size):
        cell = (index - lag) % cells
        taken = u[index - lag] if index >= lag else 0.0
        before = u[index - lag - cells] if index >= lag + cells else 0.0
        previous = y[index - 1] if index else 0.0
        y[index] = (gains[cell] * taken + carries[cell] * previous + memories[cell] * before
                    + offsets[cell])
    return y


def line_input(steps=LINE_STEPS, delay=0.285, count=49):
    """The line deck's input at each sampling instant, edge k at 17.5 + 5k ns."""
    return line_level(17.5 + 5.0 * np.arange(count) + delay, steps)


def test_carry_fit_equal_cells():
    u = np.random.default_rng(3).uniform(-0.3, 0.3, 60)
    y = carried(u, [0.83] * 4, [-0.006] * 4, [0.001] * 4)
    result = carry_fit(u, y)
    assert result.gains == pytest.approx([0.83] * 4, abs=1e-12)
    assert result.carries == pytest.approx([-0.006] * 4, abs=1e-12)
    assert result.offsets == pytest.approx([0.001] * 4, abs=1e-12)
    assert result.carry_pct == pytest.approx(-0.6)
    assert result.carry_spread_pct == pytest.approx(0.0, abs=1e-9)
    assert result.carry_errors == pytest.approx([0.0] * 4, abs=1e-9)


def test_carry_fit_standard_error_follows_the_noise():
    u = np.random.default_rng(9).uniform(-0.3, 0.3, 400)
    y = carried(u, [0.83] * 4, [-0.006] * 4, [0.0] * 4)
    results = [carry_fit(u, y + np.random.default_rng(seed).normal(0.0, 2e-4, u.size))
               for seed in range(200)]
    scatter = np.std([result.carries for result in results], axis=0)
    assert np.mean([result.carry_errors for result in results], axis=0) == pytest.approx(scatter, rel=0.2)


def test_carry_fit_unequal_cells():
    gains = [0.830, 0.832, 0.829, 0.8315]
    carries = [-0.006, -0.004, -0.0075, 0.002]
    memories = [0.003, 0.0, -0.001, 0.005]
    offsets = [0.0, 0.0012, -0.0008, 0.0003]
    u = np.random.default_rng(4).uniform(-0.3, 0.3, 60)
    result = carry_fit(u, carried(u, gains, carries, offsets, memories))
    assert result.gains == pytest.approx(gains, abs=1e-12)
    assert result.carries == pytest.approx(carries, abs=1e-12)
    assert result.memories == pytest.approx(memories, abs=1e-12)
    assert result.offsets == pytest.approx(offsets, abs=1e-12)
    assert result.carry_pct == pytest.approx(-0.3875)
    assert result.carry_spread_pct == pytest.approx(0.95)


def test_carry_fit_cell_follows_the_lag():
    carries = [-0.006, -0.004, -0.0075, 0.002]
    u = np.random.default_rng(5).uniform(-0.3, 0.3, 60)
    y = carried(u, [0.83] * 4, carries, [0.0] * 4, lag=2)
    assert carry_fit(u, y, lag=2).carries == pytest.approx(carries, abs=1e-12)

    # one period too late, the previous output is the cell's own input times the gain
    with pytest.raises(MeasurementError, match="previous sample follows"):
        carry_fit(u, y, lag=3)


def test_carry_fit_on_the_line_stimulus():
    gains = [0.830, 0.832, 0.829, 0.8315]
    carries = [-0.006, -0.005, -0.007, -0.0055]
    memories = [0.004, 0.003, 0.0, 0.002]
    offsets = [0.0, 0.0002, -0.0001, 0.0]
    u = line_input()
    result = carry_fit(u, carried(u, gains, carries, offsets, memories))
    assert result.carries == pytest.approx(carries, abs=1e-12)
    assert result.memories == pytest.approx(memories, abs=1e-12)
    assert result.carry_spread_pct == pytest.approx(0.2)


def test_carry_fit_rejects_the_former_line_steps():
    # steps at 215 and 235 ns both land on cell 0, and cell 1's previous output follows its inputs
    u = line_input(steps=(215, 235))
    y = carried(u, [0.83] * 4, [-0.006] * 4, [0.0] * 4)
    with pytest.raises(MeasurementError, match="cell 1: the previous sample follows"):
        carry_fit(u, y)


def test_carry_fit_rejects_the_sfdr_sine():
    u = 0.2 * np.sin(2 * math.pi * 31 * np.arange(72) / 64 + 0.3)
    y = carried(u, [0.83] * 4, [-0.006] * 4, [0.0] * 4)
    with pytest.raises(MeasurementError, match="previous sample follows"):
        carry_fit(u, y)


def test_carry_fit_rejects_a_ramp():
    u = np.linspace(-0.3, 0.3, 60)
    y = carried(u, [0.83] * 4, [-0.006] * 4, [0.0] * 4)
    with pytest.raises(MeasurementError, match="previous sample follows"):
        carry_fit(u, y)


def test_carry_fit_needs_distinct_inputs():
    u = np.random.default_rng(6).uniform(-0.3, 0.3, 40)
    u[2::4] = 0.1
    y = carried(u, [0.83] * 4, [-0.006] * 4, [0.0] * 4)
    with pytest.raises(MeasurementError, match="cell 2 has 8 samples with 1 distinct"):
        carry_fit(u, y)


def test_carry_fit_needs_samples():
    u = np.random.default_rng(7).uniform(-0.3, 0.3, 17)
    y = carried(u, [0.83] * 4, [-0.006] * 4, [0.0] * 4)
    with pytest.raises(MeasurementError, match="cell 0 has 2 samples"):
        carry_fit(u, y)
    with pytest.raises(MeasurementError):
        carry_fit(u, y[:-1])


def test_carry_fit_rejects_a_dead_output():
    u = np.random.default_rng(8).uniform(-0.3, 0.3, 40)
    with pytest.raises(MeasurementError, match="previous sample follows"):
        carry_fit(u, np.zeros(40))


# droop

def test_droop():
    unheld = np.array([0.10, -0.20, 0.25, 0.0])
    held = unheld + np.array([0.0002, -0.0015, 0.0009, 0.0])
    assert droop_mv(unheld, held) == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        droop_mv(unheld, held[:-1])
    with pytest.raises(MeasurementError):
        droop_mv([], [])


# carry-over of the previous output and its cube

def staircase(carry, cubic, memory=0.0, gain=0.82, offsets=(0.0, 1e-4, -2e-4, 3e-4), lag=3):
    """Levels from -0.3 to 0.3 V, each followed by two zero inputs, through the line."""
    levels = -0.3 + 0.05 * ((5 * np.arange(13)) % 13)
    u = np.concatenate([np.zeros(8)] + [[level, 0.0, 0.0] for level in levels] + [np.zeros(lag)])
    y = np.zeros(u.size)
    for index in range(lag, u.size):
        previous = y[index - 1]
        own = u[index - lag - 4] if index >= lag + 4 else 0.0
        y[index] = (gain * u[index - lag] + carry * previous + cubic * previous ** 3
                    + memory * own + offsets[(index - lag) % 4])
    return u, y


def test_carry_cubic_known_answer():
    u, y = staircase(-0.004, -0.018, memory=0.003)
    result = carry_cubic(u, y)
    assert result.carry == pytest.approx(-0.004, abs=1e-9)
    assert result.cubic == pytest.approx(-0.018, abs=1e-8)
    assert result.memory == pytest.approx(0.003, abs=1e-9)
    assert result.offsets == pytest.approx([0.0, 1e-4, -2e-4, 3e-4], abs=1e-10)
    assert result.rms < 1e-12


def test_carry_cubic_tells_sign_and_size():
    u, y = staircase(-0.004, 0.036)
    assert carry_cubic(u, y).cubic == pytest.approx(0.036, abs=1e-8)
    u, y = staircase(0.004, 0.0)
    result = carry_cubic(u, y)
    assert result.carry == pytest.approx(0.004, abs=1e-9)
    assert abs(result.cubic) < 1e-8


def test_carry_cubic_needs_zero_inputs_in_every_cell():
    u, y = staircase(-0.004, -0.018)
    u = u.copy()
    u[u == 0] = 1e-3
    with pytest.raises(MeasurementError, match="zero"):
        carry_cubic(u, y)


def test_carry_cubic_needs_both_signs():
    u, y = staircase(-0.004, -0.018)
    with pytest.raises(MeasurementError, match="both signs"):
        carry_cubic(np.abs(u), np.abs(y))


def test_carry_cubic_rejects_nan():
    u, y = staircase(-0.004, -0.018)
    y[20] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        carry_cubic(u, y)
