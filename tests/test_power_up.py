# =============================================================================
# test_power_up.py  detector settling after the supply ramp
# =============================================================================

import numpy as np
import pytest

from measure import power_up, waves

VDD = 1.2


def ramp_table(output_tau=0.3e-6, envref_tau=1.0e-6, cmp_high=False, end=30e-6):
    time = np.linspace(0, end, 30001)
    supply = np.clip(time / 10e-6, 0, 1) * VDD
    after = np.clip(time - 9e-6, 0, None)
    output = 0.1 * np.exp(-after / output_tau)
    envref = 0.30 - 0.05 * np.exp(-after / envref_tau)
    return {
        "time":      time,
        "v(vdd)":    supply,
        "v(outp)":   0.9 + output / 2,
        "v(outn)":   0.9 - output / 2,
        "v(env)":    np.full_like(time, 0.28),
        "v(envref)": envref,
        "v(cmp)":    np.full_like(time, VDD if cmp_high else 0.0),
    }


def test_slowest_signal_sets_the_time():
    # envref: 50 mV decaying with 1 us into a 2 mV band takes ln(25) us
    result, times = power_up.figures(ramp_table())
    assert result["ready_us"] == pytest.approx(np.log(25), abs=0.01)
    assert times["envref"] == pytest.approx(np.log(25) * 1e-6, abs=1e-8)
    # output: 100 mV decaying with 0.3 us into 5 mV takes 0.3 ln(20) us
    assert times["output"] == pytest.approx(0.3e-6 * np.log(20), abs=1e-8)


def test_worst_taken_in_either_order():
    fast_envref = power_up.figures(ramp_table(output_tau=1.5e-6, envref_tau=0.1e-6))[0]
    assert fast_envref["ready_us"] == pytest.approx(1.5 * np.log(20), abs=0.01)
    slow_envref = power_up.figures(ramp_table(output_tau=0.1e-6, envref_tau=1.5e-6))[0]
    assert slow_envref["ready_us"] == pytest.approx(1.5 * np.log(25), abs=0.01)


def test_comparator_high_without_signal_fails():
    with pytest.raises(ValueError):
        power_up.figures(ramp_table(cmp_high=True))


def test_unsettled_run_fails():
    with pytest.raises(ValueError):
        power_up.figures(ramp_table(envref_tau=5e-6, end=12e-6))


def test_missing_vector_fails():
    table = ramp_table()
    del table["v(envref)"]
    with pytest.raises(KeyError):
        power_up.figures(table)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "power_up.txt"
    path.write_text(" time v(vdd)\n 0 0\n 1e-9 x\n")
    with pytest.raises(ValueError):
        waves.read(path)
