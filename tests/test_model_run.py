import sys
from pathlib import Path

import numpy as np
import pytest

from secdl_meas import sfdr
from secdl_meas.model_fit import PARAMETER_NAMES, write_parameters

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import run  # noqa: E402


def test_includes_are_inlined(tmp_path):
    (tmp_path / "inner.inc").write_text('.model cosim d_cosim simulation="$ROOT/lib.so"\n')
    (tmp_path / "outer.inc").write_text("* outer\n.include $ROOT/inner.inc\n")
    (tmp_path / "bench.sp").write_text("title\n.include $ROOT/outer.inc\nr1 a b 1\n.end\n")
    body = run.bench_body(tmp_path / "bench.sp", tmp_path)
    assert body.splitlines() == ["* outer", f'.model cosim d_cosim simulation="{tmp_path}/lib.so"',
                                 "r1 a b 1"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "bench.sp").write_text("title\n.include $ROOT/absent.inc\n.end\n")
    with pytest.raises(OSError):
        run.bench_body(tmp_path / "bench.sp", tmp_path)


def model_values():
    values = {name: 0.0 for name in PARAMETER_NAMES}
    values.update(common_mode_v=0.95, delay_s=300e-12, tau0_s=1e-15)
    for cell in range(4):
        values[f"gain_{cell}"] = 0.82
    return values


def test_model_records_give_the_cubic_spur(tmp_path):
    values = model_values()
    values["a3_per_v2"] = 0.04
    write_parameters(tmp_path / "p.txt", values)
    samples = run.run_model(tmp_path, ROOT, tmp_path / "p.txt", [(0.6, 7), (0.3, 7)])

    # a3 A^2 / 4 is the third harmonic against the fundamental
    for counted, amplitude in zip(samples, (0.3, 0.15)):
        result = sfdr(counted, 7, 64)
        assert result.spur_bin == 21
        assert result.dbc == pytest.approx(-20 * np.log10(0.04 * amplitude ** 2 / 4), abs=0.05)


def test_model_run_with_a_bad_parameter_file_fails(tmp_path):
    values = model_values()
    del values["gain_3"]
    (tmp_path / "p.txt").write_text("".join(f"{k} {v}\n" for k, v in values.items()))
    with pytest.raises(run.RunError):
        run.run_model(tmp_path, ROOT, tmp_path / "p.txt", [(0.6, 7)])


def test_spectrum_scaled_as_sfdr():
    n = np.arange(64)
    samples = np.sin(2 * np.pi * 7 * n / 64) + 1e-3 * np.sin(2 * np.pi * 21 * n / 64) + 2e-3
    spectrum = run.spectrum_dbc(samples, 7)
    assert spectrum[21] == pytest.approx(-60.0, abs=1e-6)
    assert spectrum[7] == 0.0
    assert spectrum[0] == pytest.approx(10 * np.log10(2 * 2e-3 ** 2), abs=1e-6)
