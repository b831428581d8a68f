import numpy as np
import pytest
from line_stimulus import line_level, pulse
from wrdata import write_wrdata

from secdl_meas import MeasurementError, Record, clocked_record
from secdl_meas.model_fit import (PARAMETER_NAMES, cubic_fit, line_model_fit, model_parameters,
                                  printed_figure, read_parameters, slow_ramp_fit, stall_droop,
                                  track_fit, write_parameters)

PERIOD = 5e-9
SMPB_DELAY = 100e-12
GAINS = [0.8260, 0.8262, 0.8258, 0.8261]
CARRIES = [-0.0086, -0.0083, -0.0081, -0.0082]
OFFSETS = [-0.0001, -0.0002, 0.0003, 0.0002]
MEMORY = 0.0004
CURVATURE = 4e-20
A3 = 0.01


def line_case(tmp_path, gains=GAINS, carries=CARRIES, offsets=OFFSETS, memory=MEMORY,
              curvature=CURVATURE, a3=A3, true_delay=185e-12, common=0.95):
    """The line stimulus through the fitted equations, cell k taking the samples of the
    edges n with n mod 4 = k."""
    edges = 17.5e-9 + PERIOD * np.arange(50)
    grid = np.concatenate([np.arange(0.0, edges[-1] + 2e-9, 10e-12), edges, edges + SMPB_DELAY])
    time = np.unique(np.round(grid, 15))
    instants = edges + SMPB_DELAY + true_delay
    taken = line_level(instants * 1e9)
    h = 50e-12
    bend = (line_level((instants + h) * 1e9) - 2 * taken + line_level((instants - h) * 1e9)) / h ** 2

    held = np.zeros(edges.size)
    output = np.zeros(time.size)
    for n in range(7, edges.size):
        cell = (n - 3) % 4
        q = taken[n - 3]
        held[n] = (gains[cell] * (q + a3 * q ** 3) + carries[cell] * held[n - 1]
                   + memory * taken[n - 7] + offsets[cell] + curvature * bend[n - 3])
        output[(time > edges[n - 1]) & (time <= edges[n])] = held[n]

    path = tmp_path / "line.txt"
    write_wrdata(path, {
        "time": time,
        "v(vd)": line_level(time * 1e9),
        "v(clk)": pulse(time, edges, PERIOD / 2),
        "v(out_p)": common + output / 2,
        "v(out_n)": common - output / 2,
        "v(xdut.smpb)": pulse(time, edges + SMPB_DELAY, 300e-12),
    })
    return path


def fitted(path):
    return line_model_fit(clocked_record(path, 0.0))


# line fit

def test_line_fit_known_cells(tmp_path):
    result = fitted(line_case(tmp_path))
    assert result.delay == pytest.approx(285e-12, abs=1e-15)
    assert result.a3 == pytest.approx(A3, rel=0.01)
    assert result.gains == pytest.approx(GAINS, abs=5e-6)
    assert result.carries == pytest.approx(CARRIES, abs=2e-5)
    assert result.memories == pytest.approx([MEMORY] * 4, abs=2e-5)
    assert result.offsets == pytest.approx(OFFSETS, abs=2e-6)
    assert result.curvature == pytest.approx(CURVATURE, rel=0.02)
    assert result.common_mode == pytest.approx(0.95, abs=1e-9)
    assert result.rms < 2e-6


def test_line_fit_gain_differences(tmp_path):
    # the bin-7 images need the cells' gains apart to about 0.006 %
    result = fitted(line_case(tmp_path))
    fitted_apart = result.gains / result.gains.mean() - 1
    true_apart = np.array(GAINS) / np.mean(GAINS) - 1
    assert fitted_apart == pytest.approx(true_apart, abs=1e-5)


def test_line_fit_follows_swapped_cells(tmp_path):
    order = [0, 2, 1, 3]
    swapped = [[values[k] for k in order] for values in (GAINS, CARRIES, OFFSETS)]
    result = fitted(line_case(tmp_path, *swapped))
    assert result.gains == pytest.approx(swapped[0], abs=5e-6)
    assert result.carries == pytest.approx(swapped[1], abs=2e-5)
    assert result.offsets == pytest.approx(swapped[2], abs=2e-6)


def test_line_fit_sees_a_halved_gain(tmp_path):
    gains = [GAINS[0], GAINS[1] / 2, GAINS[2], GAINS[3]]
    result = fitted(line_case(tmp_path, gains=gains, a3=0.0))
    assert result.gains == pytest.approx(gains, abs=2e-6)


def test_line_fit_third_order_sign(tmp_path):
    result = fitted(line_case(tmp_path, a3=-0.02))
    assert result.a3 == pytest.approx(-0.02, rel=0.01)


def test_line_fit_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        fitted(tmp_path / "absent.txt")


def test_line_fit_garbled_record_fails(tmp_path):
    path = line_case(tmp_path)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        fitted(path)


def test_cubic_fit_known_answer():
    u = np.linspace(-0.3, 0.3, 24)
    cells = np.arange(u.size) % 4
    gains = np.array([0.82, 0.83, 0.81, 0.825])
    y = gains[cells] * (u + 0.05 * u ** 3) + 0.001 * cells
    result = cubic_fit(u, y, cells)
    assert result.a3 == pytest.approx(0.05, rel=1e-6)
    assert result.gains == pytest.approx(gains, rel=1e-6)
    assert result.offsets == pytest.approx(0.001 * np.arange(4), abs=1e-9)


# slow ramp

SLOW_RAMP = (110e-9, 370e-9)


def ramp_case(a3=A3, gains=GAINS, carries=CARRIES, offsets=OFFSETS, memory=MEMORY,
              ramp=SLOW_RAMP, edges=80):
    """A -0.3 to +0.3 V ramp through the line's equations, with carry-over and memory."""
    edges = 12.5e-9 + PERIOD * np.arange(edges)
    instants = edges + 0.4e-9
    time = np.linspace(0.0, 420e-9, 4201)
    level = lambda t: np.interp(t, ramp, [-0.3, 0.3])
    u = level(instants)
    y = np.zeros(edges.size)
    for n in range(7, edges.size):
        cell = (n - 3) % 4
        q = u[n - 3]
        y[n] = (gains[cell] * (q + a3 * q ** 3) + carries[cell] * y[n - 1]
                + memory * u[n - 7] + offsets[cell])
    return Record(edges, instants, u, y, {"time": time, "v(vd)": level(time)})


@pytest.mark.parametrize("a3", [A3, -0.02, 0.0])
def test_slow_ramp_known_third_order(a3):
    result = slow_ramp_fit(ramp_case(a3=a3), SLOW_RAMP, PERIOD)
    assert result.a3 == pytest.approx(a3, abs=2e-5)


def test_slow_ramp_cells_in_both_orders():
    # on a ramp a cell's slope is its gain plus its carry-over of the cell before and memory
    for order in ([0, 1, 2, 3], [3, 2, 1, 0]):
        gains = [GAINS[0], GAINS[1] * 0.5, GAINS[2], GAINS[3]]
        gains = np.array([gains[k] for k in order])
        slopes = gains.copy()
        for _ in range(10):
            slopes = gains + np.array(CARRIES) * np.roll(slopes, 1) + MEMORY
        result = slow_ramp_fit(ramp_case(gains=gains), SLOW_RAMP, PERIOD)
        assert result.gains == pytest.approx(slopes, rel=1e-4)
        assert result.a3 == pytest.approx(A3, abs=2e-5)
        assert np.argmin(result.gains) == order.index(1)


def test_slow_ramp_too_short_fails():
    with pytest.raises(MeasurementError, match="needed"):
        slow_ramp_fit(ramp_case(ramp=(110e-9, 250e-9)), (110e-9, 250e-9), PERIOD)


def test_slow_ramp_cut_off_by_the_record_fails():
    with pytest.raises(MeasurementError, match="needed"):
        slow_ramp_fit(ramp_case(edges=60), SLOW_RAMP, PERIOD)


def test_slow_ramp_missing_cell_fails():
    record = ramp_case()
    instants = record.instants.copy()
    instants[np.arange(instants.size) % 4 == 2] = 5e-9
    with pytest.raises(MeasurementError, match="cell 2 takes 0"):
        slow_ramp_fit(record._replace(instants=instants), SLOW_RAMP, PERIOD)


def test_slow_ramp_on_a_flat_input_fails():
    record = ramp_case()
    flat = dict(record.waveform, **{"v(vd)": np.zeros(record.waveform["time"].size)})
    with pytest.raises(MeasurementError, match="does not move"):
        slow_ramp_fit(record._replace(waveform=flat), SLOW_RAMP, PERIOD)


def test_slow_ramp_record_from_a_garbled_file_fails(tmp_path):
    (tmp_path / "ramp.txt").write_text(" time v(vd) v(clk)\n 0.0 x 1.0\n")
    with pytest.raises(MeasurementError):
        slow_ramp_fit(clocked_record(tmp_path / "ramp.txt", 0.0), SLOW_RAMP, PERIOD)


# track time constant

def test_track_fit_known_answer():
    tau = lambda u: 200e-12 + 50e-12 * u + 300e-12 * u ** 2
    result = track_fit(tau(-0.3), tau(0.0), tau(0.3))
    assert result.tau0 == pytest.approx(200e-12)
    assert result.tau1 == pytest.approx(50e-12)
    assert result.tau2 == pytest.approx(300e-12)


def test_track_fit_swapped_levels_turn_the_slope():
    assert track_fit(215e-12, 200e-12, 185e-12).tau1 == pytest.approx(-50e-12)


@pytest.mark.parametrize("taus", [(0.0, 200e-12, 210e-12), (200e-12, -1e-12, 210e-12)])
def test_track_fit_rejects_non_positive(taus):
    with pytest.raises(MeasurementError):
        track_fit(*taus)


# droop after a clock stall

def stall_record(droops, level=0.3, stalls=(9, 23)):
    """Read-outs of a DC level with stalls of three periods before the given edges."""
    gaps = np.zeros(36)
    for first in stalls:
        gaps[first:] += 3 * PERIOD
    edges = 12.5e-9 + PERIOD * np.arange(36) + gaps
    y = np.full(edges.size, 0.82 * level)
    for first in stalls:
        for n in range(first, first + 3):
            y[n] += 3 * droops[(n - 3) % 4]
    return Record(edges, edges + 100e-12, np.full(edges.size, level), y, {})


def test_stall_droop_known_answer():
    droops = np.array([1e-5, -2e-5, 3e-5, -4e-5])
    assert stall_droop(stall_record(droops), PERIOD) == pytest.approx(droops, abs=1e-12)


def test_stall_droop_other_order():
    droops = np.array([-4e-5, 3e-5, -2e-5, 1e-5])
    assert stall_droop(stall_record(droops), PERIOD) == pytest.approx(droops, abs=1e-12)


def test_stall_droop_needs_every_cell():
    with pytest.raises(MeasurementError, match="cell"):
        stall_droop(stall_record(np.zeros(4), stalls=(9,)), PERIOD)


def test_stall_droop_needs_a_stall():
    with pytest.raises(MeasurementError, match="stall"):
        stall_droop(stall_record(np.zeros(4), stalls=()), PERIOD)


# parameter file

def parameter_set():
    return {name: 0.001 * index for index, name in enumerate(PARAMETER_NAMES)}


def test_parameters_round_trip(tmp_path):
    values = parameter_set()
    write_parameters(tmp_path / "p.txt", values)
    assert read_parameters(tmp_path / "p.txt") == pytest.approx(values, abs=1e-15)


def test_parameters_comments_and_blank_lines(tmp_path):
    values = parameter_set()
    text = "# fitted\n\n" + "\n".join(f"{k} {v}  # note" for k, v in values.items()) + "\n"
    (tmp_path / "p.txt").write_text(text)
    assert read_parameters(tmp_path / "p.txt") == pytest.approx(values)


def test_parameters_missing_name_fails(tmp_path):
    values = parameter_set()
    del values["carry_2"]
    with pytest.raises(MeasurementError, match="carry_2"):
        write_parameters(tmp_path / "p.txt", values)
    (tmp_path / "p.txt").write_text("".join(f"{k} {v}\n" for k, v in values.items()))
    with pytest.raises(MeasurementError, match="carry_2"):
        read_parameters(tmp_path / "p.txt")


@pytest.mark.parametrize("line", ["gain_0 0.8 0.9", "gain_0 x", "gain_9 0.8", "gain_0"])
def test_parameters_garbled_line_fails(tmp_path, line):
    values = parameter_set()
    text = "".join(f"{k} {v}\n" for k, v in values.items() if k != "gain_0") + line + "\n"
    (tmp_path / "p.txt").write_text(text)
    with pytest.raises(MeasurementError):
        read_parameters(tmp_path / "p.txt")


def test_parameters_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_parameters(tmp_path / "absent.txt")


def test_model_parameters_put_the_track_lag_into_the_delay():
    class Line:
        delay, a3, common_mode = 285e-12, -0.02, 0.95
        gains, carries, memories, offsets = GAINS, CARRIES, [MEMORY] * 4, OFFSETS
    values = model_parameters(Line, track_fit(240e-12, 250e-12, 270e-12), np.zeros(4), 0.008)
    assert values["delay_s"] == pytest.approx(535e-12)
    assert values["a3_per_v2"] == 0.008
    assert values["gain_2"] == GAINS[2]
    assert set(values) == set(PARAMETER_NAMES)


# printed figures

def test_printed_figure_takes_the_last():
    assert printed_figure("tau_mid_ps = 240\nx = 1\ntau_mid_ps = 250.5\n", "tau_mid_ps") == 250.5


@pytest.mark.parametrize("text", ["", "tau_mid_ps_extra = 3\n", "tau_mid_ps = nan\n",
                                  "tau_mid_ps = abc\n"])
def test_printed_figure_missing_or_garbled_fails(text):
    with pytest.raises(MeasurementError):
        printed_figure(text, "tau_mid_ps")
