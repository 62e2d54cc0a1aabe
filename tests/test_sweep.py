# =============================================================================
# test_sweep.py  sweep figures on waveforms of known answer
# =============================================================================

import numpy as np
import pytest

from measure import sweep, waves

VDD = 1.2
RELEASE = 50e-9


def run_table(codes, done_at, end=1.4e-6, current=-4e-3, step=0.25e-6):
    """CODE steps down every step after the release through codes; DONE rises at done_at."""
    time = np.linspace(0, end, 14001)
    code = np.full_like(time, codes[0])
    for index, value in enumerate(codes[1:], start=1):
        code[time >= RELEASE + index * step] = value
    table = {
        "time":   time,
        "v(vdd)": np.full_like(time, VDD),
        "i(vdd)": np.full_like(time, current),
        "v(done)": np.where(time >= done_at, VDD, 0.0) if done_at else np.zeros_like(time),
    }
    for bit in (2, 1, 0):
        table[f"v(code{bit})"] = np.where((code.astype(int) >> bit) & 1, VDD, 0.0)
    return table


def test_code_four_held():
    table = run_table([7, 6, 5, 4], done_at=1.05e-6)
    result = sweep.figures(table, RELEASE)
    assert result["stop_code"] == 4
    assert result["final_code"] == 4
    assert result["stop_us"] == pytest.approx(1.0, abs=2e-3)
    assert result["power_mw"] == pytest.approx(4.8, rel=1e-3)


def test_bit_order_is_msb_first():
    table = run_table([7, 6], done_at=0.35e-6)
    assert sweep.figures(table, RELEASE)["stop_code"] == 6
    table = run_table([7, 6, 5, 4, 3, 2, 1], done_at=1.6e-6, end=1.7e-6)
    assert sweep.figures(table, RELEASE)["final_code"] == 1


def test_no_done_gives_no_stop():
    result = sweep.figures(run_table([7, 6, 5, 4, 3, 2], done_at=None), RELEASE)
    assert "stop_us" not in result and "stop_code" not in result
    assert result["final_code"] == 2


def test_done_before_release_is_ignored():
    table = run_table([7, 6, 5, 4], done_at=None)
    table["v(done)"] = np.where((table["time"] > 10e-9) & (table["time"] < 30e-9), VDD, 0.0)
    table["v(done)"][table["time"] >= 1.05e-6] = VDD
    assert sweep.figures(table, RELEASE)["stop_us"] == pytest.approx(1.0, abs=2e-3)


def test_power_sign_and_scale():
    table = run_table([7, 6, 5, 4], done_at=1.05e-6, current=-2e-3)
    assert sweep.figures(table, RELEASE)["power_mw"] == pytest.approx(2.4, rel=1e-3)


def test_missing_vector_fails():
    table = run_table([7, 6, 5, 4], done_at=1.05e-6)
    del table["v(code1)"]
    with pytest.raises(KeyError):
        sweep.figures(table, RELEASE)


def test_release_outside_run_fails():
    with pytest.raises(ValueError):
        sweep.figures(run_table([7], done_at=None), 2e-6)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" time v(done)\n 0.0 0.0\n 1e-9 garbage\n")
    with pytest.raises(ValueError):
        waves.read(path)
    with pytest.raises(FileNotFoundError):
        waves.read(tmp_path / "absent.txt")


def test_complex_columns_are_paired(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(b) v(b) v(a)\n 1e6 0.5 -0.25 1.0\n 1e7 0.1 -0.5 1.0\n")
    table = waves.read(path)
    assert table["v(b)"][0] == pytest.approx(0.5 - 0.25j)
    assert table["v(a)"][1] == pytest.approx(1.0)


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" time v(done)\n 0.0 0.0\n 1e-9 nan\n")
    with pytest.raises(ValueError):
        waves.read(path)
