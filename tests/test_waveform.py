import math
from pathlib import Path

import numpy as np
import pytest

from secdl_meas import MeasurementError, WaveformError, differential, read_waveform

CASES = Path(__file__).parent / "cases"


def test_good_case():
    waveform = read_waveform(CASES / "wave_good.txt")
    assert list(waveform) == ["time", "v(out_p)", "v(out_n)", "v(clk)"]
    assert all(values.size == 40 for values in waveform.values())

    time = waveform["time"]
    assert time[0] == 0.0
    assert time[1] == pytest.approx(2e-12, rel=1e-9)
    assert time[-1] == pytest.approx(sum(2e-12 * (1 + index % 5) for index in range(39)), rel=1e-8)

    expected = 0.3 * np.sin(2 * math.pi * 1e9 * time)
    assert differential(waveform, "v(out_p)", "v(out_n)") == pytest.approx(expected, abs=2e-8)


def test_missing_column():
    waveform = read_waveform(CASES / "wave_good.txt")
    with pytest.raises(MeasurementError, match=r"v\(out_x\)"):
        differential(waveform, "v(out_p)", "v(out_x)")


@pytest.mark.parametrize(
    "name, pattern",
    [
        ("wave_missing.txt", r"wave_missing\.txt: cannot read"),
        ("wave_empty.txt", r"wave_empty\.txt: file is empty"),
        ("wave_header_only.txt", r"wave_header_only\.txt:1: header without data"),
        ("wave_truncated.txt", r"wave_truncated\.txt:5: 3 fields, header has 4"),
        ("wave_text_field.txt", r"wave_text_field\.txt:6: '9\.0000000e-01x' in column v\(out_n\)"),
        ("wave_nan.txt", r"wave_nan\.txt:4: nan in column v\(out_p\)"),
        ("wave_time_repeat.txt", r"wave_time_repeat\.txt:7: time .* does not increase"),
    ],
)
def test_bad_case_raises(name, pattern):
    with pytest.raises(WaveformError, match=pattern):
        read_waveform(CASES / name)


def test_first_column_must_be_time(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" v(a) v(b)\n 1.0 2.0\n")
    with pytest.raises(WaveformError, match=r"wave\.txt:1: first column"):
        read_waveform(path)
