import importlib.util
from pathlib import Path

import numpy as np
import pytest
from line_stimulus import pulse
from wrdata import write_wrdata

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


# settling after release

def test_settle_known_time():
    time = np.arange(0, 200e-9, 1e-9)
    signal = 1.0 - 0.5 * np.exp(-(time - 20e-9) / 10e-9) * (time > 20e-9) - 0.5 * (time <= 20e-9)
    # within 5 mV of 1 V once 0.5 exp(-t/10 ns) < 5 mV, about 46 ns after 20 ns
    settled = datasheet._settle(time, signal, 1.0, 0.005)
    assert settled == pytest.approx(20e-9 + 10e-9 * np.log(100), abs=1.01e-9)


def test_settle_twice_the_time_constant():
    time = np.arange(0, 400e-9, 1e-9)
    slow = 1.0 - 0.5 * np.exp(-time / 20e-9)
    fast = 1.0 - 0.5 * np.exp(-time / 10e-9)
    ratio = datasheet._settle(time, slow, 1.0, 0.005) / datasheet._settle(time, fast, 1.0, 0.005)
    assert ratio == pytest.approx(2.0, abs=0.05)


def test_settle_never():
    time = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(datasheet.DatasheetError):
        datasheet._settle(time, np.full(time.size, 0.5), 1.0, 0.005)


# limits and margins

def test_margin_to_the_nearer_limit():
    row = {"min": -3.0, "max": 3.0}
    assert datasheet.margin(row, 2.5) == pytest.approx(0.5)
    assert datasheet.margin(row, -2.0) == pytest.approx(1.0)
    assert datasheet.margin({"min": 50.0}, 74.0) == pytest.approx(24.0)
    assert datasheet.margin({"max": 1.98}, 2.0) == pytest.approx(-0.02)


def test_limit_words():
    assert datasheet.limit_text({"min": 3, "max": 3}) == "exactly 3"
    assert datasheet.limit_text({"min": -0.5, "max": 0.5}) == "within 0.5"
    assert datasheet.limit_text({"min": 50}) == "at least 50"
    assert datasheet.limit_text({"max": 1.98}) == "at most 1.98"


# inputs

def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("name,figure\nnoise,297\n")
    (tmp_path / "report.json").write_text("{}")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_run_without_report_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nnoise,tt,297,uV rms,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


# spur bins against amplitude

def test_spur_ranges_in_order():
    text = datasheet.spur_ranges([0.1, 0.2, 0.3, 0.4], [16, 16, 1, 29])
    assert text == "The largest spur lies at bin 16 from 0.1 to 0.2 Vpp, at bin 1 at 0.3 Vpp and at bin 29 at 0.4 Vpp."


def test_spur_ranges_one_bin():
    assert datasheet.spur_ranges([0.1, 0.2], [29, 29]) == "The largest spur lies at bin 29 from 0.1 to 0.2 Vpp."


# global switch edge after the clock edge

def write_line_run(run, corner, smpb_delay, count=24):
    """A line record at one corner whose smpb rises smpb_delay after every clock edge."""
    folder = run / "spec" / "line" / corner
    folder.mkdir(parents=True)
    edges = 2.5e-9 + 5e-9 * np.arange(count)
    time = np.unique(np.round(np.arange(0.0, edges[-1] + 2e-9, 10e-12), 15))
    write_wrdata(folder / "line.txt", {
        "time": time,
        "v(vd)": np.zeros(time.size),
        "v(clk)": pulse(time, edges, 2.5e-9),
        "v(out_p)": np.full(time.size, 0.9),
        "v(out_n)": np.full(time.size, 0.9),
        "v(xdut.smpb)": pulse(time, edges + smpb_delay, 2e-9),
    })


def test_global_switch_delay_at_each_corner(tmp_path):
    for corner, delay in (("tt", 0.45e-9), ("ss_cold", 0.62e-9), ("ff_hot", 0.33e-9)):
        write_line_run(tmp_path, corner, delay)
    # a run of the line at another temperature is not a locked corner's
    write_line_run(tmp_path, "ff_hot_temp_-40", 0.9e-9)
    delays = datasheet.global_switch_delays(tmp_path)
    assert delays == pytest.approx({"smpb_tt_ns": 0.45, "smpb_ss_cold_ns": 0.62,
                                    "smpb_ff_hot_ns": 0.33}, abs=0.005)


def test_global_switch_delay_without_a_corner_fails(tmp_path):
    write_line_run(tmp_path, "tt", 0.45e-9)
    write_line_run(tmp_path, "ff_hot", 0.33e-9)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.global_switch_delays(tmp_path)
