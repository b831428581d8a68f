import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from secdl_meas.model_fit import PARAMETER_NAMES, write_parameters

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/secdl_model_tb.sv", "model/secdl_model.sv", "rtl/ring.sv"]
FIRST_EDGE = 12.5e-9
PERIOD = 5e-9
DELAY = 300e-12


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *SOURCES], cwd=ROOT, check=True)
    return binary


def parameters(**changes):
    values = {name: 0.0 for name in PARAMETER_NAMES}
    values.update(common_mode_v=0.95, delay_s=DELAY, tau0_s=1e-15)
    for cell in range(4):
        values[f"gain_{cell}"] = 1.0
    values.update(changes)
    return values


def run(simulator, tmp_path, values, records, stall=None, text=None):
    path = tmp_path / "params.txt"
    if text is None:
        write_parameters(path, values)
    else:
        path.write_text(text)
    (tmp_path / "records.txt").write_text("".join(f"{a} {b}\n" for a, b in records))
    command = ["vvp", "-n", str(simulator), f"+secdl_params={path}", "+records=records.txt",
               "+samples=samples.txt"]
    if stall is not None:
        command.append(f"+stall={stall}")
    return subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)


def outputs(tmp_path, record=0):
    table = np.loadtxt(tmp_path / "samples.txt", skiprows=1, ndmin=2)
    return table[table[:, 0] == record, 5]


def sine(vin_pp, fin_bin, time):
    return 0.5 * vin_pp * np.sin(2 * math.pi * fin_bin / 64 * 200e6 * time)


def test_model_follows_its_equations(simulator, tmp_path):
    values = parameters(a3_per_v2=-0.5)
    for cell, (gain, offset, carry, memory) in enumerate([(0.82, 0.002, -0.010, 0.004),
                                                           (0.83, -0.001, -0.020, 0.0),
                                                           (0.81, 0.0, 0.015, -0.003),
                                                           (0.84, 0.003, 0.0, 0.002)]):
        values.update({f"gain_{cell}": gain, f"offset_{cell}_v": offset,
                       f"carry_{cell}": carry, f"memory_{cell}": memory})
    result = run(simulator, tmp_path, values, [(0.6, 1)])
    assert result.returncode == 0, result.stdout

    y = outputs(tmp_path)
    q = sine(0.6, 1, FIRST_EDGE + PERIOD * np.arange(y.size) + DELAY)
    for n in range(8, y.size):
        cell = (n - 3) % 4
        expected = (values[f"gain_{cell}"] * (q[n - 3] - 0.5 * q[n - 3] ** 3)
                    + values[f"offset_{cell}_v"] + values[f"carry_{cell}"] * y[n - 1]
                    + values[f"memory_{cell}"] * q[n - 7])
        assert y[n] == pytest.approx(expected, abs=1e-5), f"sample {n}, cell {cell}"


def test_model_track_lags_by_tau(simulator, tmp_path):
    tau = 200e-12
    result = run(simulator, tmp_path, parameters(tau0_s=tau), [(0.6, 7)])
    assert result.returncode == 0, result.stdout

    y = outputs(tmp_path)
    omega = 2 * math.pi * 7 / 64 * 200e6
    instants = FIRST_EDGE + PERIOD * np.arange(y.size - 3) + DELAY
    expected = 0.3 / math.hypot(1, omega * tau) * np.sin(omega * instants - math.atan(omega * tau))
    assert y[8:] == pytest.approx(expected[5:], abs=2e-5)


def tracked(u, tau, instants, step=1e-12):
    """dv/dt = (u - v) / tau(u) by Runge-Kutta from rest, read at the instants."""
    end = instants.max() + step
    times = np.arange(0.0, end, step)
    values = np.empty(times.size)
    v = 0.0
    slope = lambda t, v: (u(t) - v) / tau(u(t))
    for index, t in enumerate(times):
        values[index] = v
        k1 = slope(t, v)
        k2 = slope(t + step / 2, v + step / 2 * k1)
        k3 = slope(t + step / 2, v + step / 2 * k2)
        k4 = slope(t + step, v + step * k3)
        v += step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return np.interp(instants, times, values)


def test_model_track_time_constant_follows_the_input(simulator, tmp_path):
    values = parameters(tau0_s=200e-12, tau1_s_per_v=300e-12, tau2_s_per_v2=500e-12)
    result = run(simulator, tmp_path, values, [(0.6, 7)])
    assert result.returncode == 0, result.stdout
    y = outputs(tmp_path)
    instants = FIRST_EDGE + PERIOD * np.arange(y.size - 3) + DELAY
    tau = lambda u: 200e-12 + 300e-12 * u + 500e-12 * u * u
    expected = tracked(lambda t: sine(0.6, 7, t), tau, instants)
    assert y[8:] == pytest.approx(expected[5:], abs=1e-5)

    # against a constant tau the samples move by millivolts
    constant = tracked(lambda t: sine(0.6, 7, t), lambda u: 200e-12, instants)
    assert np.max(np.abs(y[8:] - constant[5:])) > 1e-3


def test_model_droop_after_a_stall(simulator, tmp_path):
    droops = [1e-4, -2e-4, 3e-4, -4e-4]
    values = parameters(**{f"droop_{cell}_v": droop for cell, droop in enumerate(droops)})
    result = run(simulator, tmp_path, values, [(0.0, 1)], stall=20)
    assert result.returncode == 0, result.stdout
    y = outputs(tmp_path)
    assert y[17:21] == pytest.approx(np.zeros(4), abs=1e-12)
    for n in range(21, 24):
        assert y[n] == pytest.approx(3 * droops[(n - 3) % 4], abs=1e-12)
    assert y[24] == pytest.approx(0.0, abs=1e-12)


def test_model_outputs_sit_at_the_common_mode(simulator, tmp_path):
    result = run(simulator, tmp_path, parameters(offset_2_v=0.01), [(0.0, 1)])
    assert result.returncode == 0, result.stdout
    y = outputs(tmp_path)
    assert y[8:] == pytest.approx(np.where((np.arange(8, y.size) - 3) % 4 == 2, 0.01, 0.0))


def good_text():
    return "".join(f"{name} {value}\n" for name, value in parameters().items())


@pytest.mark.parametrize("text, message", [
    (good_text().replace("gain_2 1.0\n", ""), "gain_2 missing"),
    (good_text() + "gain_2 1.0\n", "given twice"),
    (good_text().replace("carry_1 0.0", "carry_1 zero"), "expected 'name value'"),
    (good_text().replace("carry_1 0.0", "carry_1 0.0 0.1"), "expected 'name value'"),
    (good_text() + "gain_4 1.0\n", "unknown parameter"),
    (good_text().replace("tau0_s 1e-15", "tau0_s -1e-10"), "not positive"),
])
def test_model_rejects_a_bad_parameter_file(simulator, tmp_path, text, message):
    result = run(simulator, tmp_path, None, [(0.6, 7)], text=text)
    assert result.returncode != 0
    assert message in result.stdout


def test_model_accepts_comments(simulator, tmp_path):
    text = "# fitted at tt\n\n" + good_text().replace("gain_0 1.0", "gain_0 1.0  # cell 0")
    assert run(simulator, tmp_path, None, [(0.6, 7)], text=text).returncode == 0


def test_model_without_parameter_file_fails(simulator, tmp_path):
    (tmp_path / "records.txt").write_text("0.6 7\n")
    missing = subprocess.run(["vvp", "-n", str(simulator), "+secdl_params=absent.txt",
                              "+records=records.txt", "+samples=s.txt"],
                             cwd=tmp_path, capture_output=True, text=True)
    assert missing.returncode != 0 and "cannot open" in missing.stdout
    unnamed = subprocess.run(["vvp", "-n", str(simulator), "+records=records.txt",
                              "+samples=s.txt"], cwd=tmp_path, capture_output=True, text=True)
    assert unnamed.returncode != 0 and "+secdl_params" in unnamed.stdout
