import math

import numpy as np
import pytest
from line_stimulus import LINE_STEPS, line_level, pulse
from wrdata import write_wrdata

from secdl_meas import MeasurementError, Record, carry_over, clocked_record, sampling_delay

PERIOD = 5e-9
FIRST_EDGE = 2.5e-9
SMPB_DELAY = 100e-12
COUNT = 48
GAIN = 0.9
OFFSET = 0.004


def input_wave(time):
    return 0.3 * np.sin(2 * math.pi * 25e6 * time + 0.3)


def clocked_case(tmp_path, true_delay, glitch_before_edge=None, glitch=0.005, tail=2e-9):
    """A line record whose output is the input three periods earlier, taken true_delay after
    smpb, with an optional glitch on the output for glitch_before_edge before every edge."""
    edges = FIRST_EDGE + PERIOD * np.arange(COUNT)
    grid = np.concatenate([np.arange(0.0, edges[-1] + tail, 10e-12), edges, edges + SMPB_DELAY])
    time = np.unique(np.round(grid, 15))
    taken = input_wave(edges + SMPB_DELAY + true_delay)

    # each read phase holds the sample taken three edges before its closing edge
    output = np.full(time.size, OFFSET)
    for index in range(3, COUNT):
        inside = (time > edges[index - 1]) & (time <= edges[index])
        output[inside] = GAIN * taken[index - 3] + OFFSET
        if glitch_before_edge is not None:
            output[inside & (time > edges[index] - glitch_before_edge)] += glitch

    path = tmp_path / "line.txt"
    write_wrdata(path, {
        "time": time,
        "v(vd)": input_wave(time),
        "v(clk)": pulse(time, edges, PERIOD / 2),
        "v(out_p)": 0.9 + output / 2,
        "v(out_n)": 0.9 - output / 2,
        "v(xdut.smpb)": pulse(time, edges + SMPB_DELAY, 300e-12),
    })
    return path, taken


# read instant

def test_read_skips_the_last_step_before_the_edge(tmp_path):
    path, taken = clocked_case(tmp_path, 0.0, glitch_before_edge=120e-12)
    record = clocked_record(path, 0.0)
    expected = GAIN * taken[:COUNT - 4] + OFFSET
    assert record.y[3:COUNT - 1] == pytest.approx(expected, abs=1e-6)


def test_a_late_read_sees_the_glitch(tmp_path):
    path, taken = clocked_case(tmp_path, 0.0, glitch_before_edge=120e-12)
    record = clocked_record(path, 0.0, read_margin=50e-12)
    expected = GAIN * taken[:COUNT - 4] + OFFSET
    assert record.y[3:COUNT - 1] == pytest.approx(expected + 0.005, abs=1e-6)


# sampling delay

@pytest.mark.parametrize("true_delay", [-100e-12, 200e-12, 720e-12])
def test_sampling_delay_is_found(tmp_path, true_delay):
    path, _ = clocked_case(tmp_path, true_delay)
    result = sampling_delay(clocked_record(path, 0.0))
    assert result.delay == pytest.approx(SMPB_DELAY + true_delay, abs=6e-12)
    assert result.fit.lag == 3
    assert result.fit.gain == pytest.approx(GAIN, rel=1e-3)


def test_sampling_delay_beats_the_clock_edge(tmp_path):
    path, _ = clocked_case(tmp_path, 300e-12)
    record = clocked_record(path, 0.0)
    result = sampling_delay(record)
    at_edge = sampling_delay(record, max_delay=0.0)
    assert at_edge.delay == 0.0
    assert result.fit.residual < 1e-3 * at_edge.fit.residual


def test_sampling_delay_stays_in_range(tmp_path):
    path, _ = clocked_case(tmp_path, 1.5e-9)
    result = sampling_delay(clocked_record(path, 0.0))
    assert result.delay <= 1e-9
    assert result.y.size == result.u.size


def test_sampling_delay_drops_edges_too_near_the_end(tmp_path):
    path, _ = clocked_case(tmp_path, 200e-12, tail=0.5e-9)
    record = clocked_record(path, 0.0)
    result = sampling_delay(record)
    assert result.y.size == record.y.size - 1
    assert result.delay == pytest.approx(SMPB_DELAY + 200e-12, abs=6e-12)


def test_sampling_delay_rejects_bad_step(tmp_path):
    path, _ = clocked_case(tmp_path, 0.0)
    with pytest.raises(MeasurementError):
        sampling_delay(clocked_record(path, 0.0), step=0.0)


def test_record_without_input_fails(tmp_path):
    path, _ = clocked_case(tmp_path, 0.0)
    record = clocked_record(path, 0.0)
    waveform = {name: values for name, values in record.waveform.items() if name != "v(vd)"}
    with pytest.raises(MeasurementError, match="v\\(vd\\)"):
        sampling_delay(Record(record.edges, record.instants, record.u, record.y, waveform))


# carry-over

def line_wave(time, steps=LINE_STEPS):
    return line_level(time * 1e9, steps)


def carried_case(tmp_path, true_delay, gains, carries, offsets, steps=LINE_STEPS):
    """A line record whose output takes the given share of the previous output, with the
    input taken true_delay after smpb."""
    edges = 17.5e-9 + PERIOD * np.arange(50)
    grid = np.concatenate([np.arange(0.0, edges[-1] + 2e-9, 10e-12), edges, edges + SMPB_DELAY])
    time = np.unique(np.round(grid, 15))
    taken = line_wave(edges + SMPB_DELAY + true_delay, steps)

    held = np.zeros(edges.size)
    output = np.zeros(time.size)
    for index in range(3, edges.size):
        cell = (index - 3) % 4
        held[index] = gains[cell] * taken[index - 3] + carries[cell] * held[index - 1] + offsets[cell]
        output[(time > edges[index - 1]) & (time <= edges[index])] = held[index]

    path = tmp_path / "line.txt"
    write_wrdata(path, {
        "time": time,
        "v(vd)": line_wave(time, steps),
        "v(clk)": pulse(time, edges, PERIOD / 2),
        "v(out_p)": 0.9 + output / 2,
        "v(out_n)": 0.9 - output / 2,
        "v(xdut.smpb)": pulse(time, edges + SMPB_DELAY, 300e-12),
    })
    return path


def test_carry_over_known_cells(tmp_path):
    gains = [0.830, 0.832, 0.829, 0.8315]
    carries = [-0.006, -0.005, -0.007, -0.0055]
    offsets = [0.0, 0.0002, -0.0001, 0.0]
    path = carried_case(tmp_path, 185e-12, gains, carries, offsets)
    result = carry_over(clocked_record(path, 0.0))
    assert result.delay == pytest.approx(285e-12, abs=1e-15)
    assert result.fit.gains == pytest.approx(gains, abs=1e-5)
    assert result.fit.carries == pytest.approx(carries, abs=1e-5)
    assert result.fit.carry_pct == pytest.approx(-0.5875, abs=1e-3)
    assert result.fit.carry_spread_pct == pytest.approx(0.2, abs=2e-3)


def test_carry_over_is_not_taken_for_a_late_sample(tmp_path):
    # a fit without the carry term puts the sampling instant later instead
    path = carried_case(tmp_path, 185e-12, [0.83] * 4, [-0.006] * 4, [0.0] * 4)
    record = clocked_record(path, 0.0)
    assert sampling_delay(record).delay > 300e-12
    result = carry_over(record)
    assert result.delay == pytest.approx(285e-12, abs=1e-15)
    assert result.fit.carries == pytest.approx([-0.006] * 4, abs=1e-5)


def test_carry_over_with_the_former_steps_fails(tmp_path):
    path = carried_case(tmp_path, 185e-12, [0.83] * 4, [-0.006] * 4, [0.0] * 4, steps=(215, 235))
    with pytest.raises(MeasurementError, match="previous sample follows"):
        carry_over(clocked_record(path, 0.0))
