# =============================================================================
# test_settle.py  settling time on steps of known answer
# =============================================================================

import math

import numpy as np
import pytest

from measure import settle

TAU = 10e-9
TIME = np.linspace(0, 1e-6, 2001)


def first_order(initial, final, instant, tau=TAU, delay=0.0):
    moved = np.clip(TIME - instant - delay, 0, None)
    return final + (initial - final) * np.exp(-moved / tau)


# ---------------------------------------------------------------- settling

@pytest.mark.parametrize("initial, final", [(0.4, 0.35), (0.35, 0.4)])
def test_first_order_step_to_one_percent(initial, final):
    signal = first_order(initial, final, 100e-9)
    taken = settle.settling_time(TIME, signal, 100e-9, 990e-9, initial, 0.01)
    assert taken == pytest.approx(TAU * math.log(100), abs=0.05e-9)


def test_tolerance_scales_the_band():
    signal = first_order(0.4, 0.35, 100e-9)
    taken = settle.settling_time(TIME, signal, 100e-9, 990e-9, 0.4, 0.001)
    assert taken == pytest.approx(TAU * math.log(1000), abs=0.05e-9)


def test_delay_counts_from_the_instant():
    signal = first_order(0.4, 0.35, 100e-9, delay=20e-9)
    taken = settle.settling_time(TIME, signal, 100e-9, 990e-9, 0.4, 0.01)
    assert taken == pytest.approx(20e-9 + TAU * math.log(100), abs=0.05e-9)


def test_last_exit_from_the_band_counts():
    # Settled by 200 ns, then a bump leaves the band from 500 ns to 600 ns. The
    # band is 1 mV and the bump falls back through it at exactly 590 ns.
    bump = np.interp(TIME, [0, 100e-9, 200e-9, 500e-9, 510e-9, 580e-9, 600e-9, 1e-6],
                     [0.4, 0.4, 0.3, 0.3, 0.302, 0.302, 0.3, 0.3])
    taken = settle.settling_time(TIME, bump, 100e-9, 990e-9, 0.4, 0.01)
    assert taken == pytest.approx(490e-9, abs=1e-12)


def test_given_final_value_sets_the_band():
    signal = first_order(0.4, 0.35, 100e-9)
    taken = settle.settling_time(TIME, signal, 100e-9, 990e-9, 0.4, 0.01, final=0.35)
    assert taken == pytest.approx(TAU * math.log(100), abs=0.05e-9)


# ---------------------------------------------------------------- no settling

def test_still_moving_at_the_end_fails():
    signal = first_order(0.4, 0.35, 100e-9, tau=400e-9)
    with pytest.raises(ValueError, match="still outside"):
        settle.settling_time(TIME, signal, 100e-9, 990e-9, 0.4, 0.01, final=0.35)


def test_no_step_after_the_instant_fails():
    signal = first_order(0.4, 0.35, 100e-9)
    with pytest.raises(ValueError, match="never leaves"):
        settle.settling_time(TIME, signal, 500e-9, 990e-9, 0.4, 0.01)


def test_late_settling_fails_the_hold():
    signal = first_order(0.4, 0.35, 900e-9)
    with pytest.raises(ValueError, match="before the end"):
        settle.settling_time(TIME, signal, 900e-9, 990e-9, 0.4, 0.01, hold=45e-9)
    assert settle.settling_time(TIME, signal, 900e-9, 990e-9, 0.4, 0.01, hold=40e-9) > 0


@pytest.mark.parametrize("instant, end", [(-1e-9, 990e-9), (500e-9, 1.1e-6), (600e-9, 500e-9)])
def test_window_outside_the_run_fails(instant, end):
    signal = first_order(0.4, 0.35, 100e-9)
    with pytest.raises(ValueError):
        settle.settling_time(TIME, signal, instant, end, 0.4, 0.01)


def test_zero_step_and_bad_signal_fail():
    flat = np.full_like(TIME, 0.4)
    with pytest.raises(ValueError, match="zero"):
        settle.settling_time(TIME, flat, 100e-9, 990e-9, 0.4, 0.01)
    broken = first_order(0.4, 0.35, 100e-9)
    broken[300] = np.nan
    with pytest.raises(ValueError):
        settle.settling_time(TIME, broken, 100e-9, 990e-9, 0.4, 0.01)
    with pytest.raises(ValueError):
        settle.settling_time(TIME[::-1], broken, 100e-9, 990e-9, 0.4, 0.01)


# ---------------------------------------------------------------- edges and values

def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert settle.crossings(time, signal, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert settle.crossings(time, signal, 0.25, -1) == pytest.approx([1.75, 3.75])
    assert settle.crossings(time, signal, 0.25) == pytest.approx([0.25, 1.75, 2.25, 3.75])


def test_value_at():
    assert settle.value_at([0.0, 2.0], [1.0, 3.0], 0.5) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        settle.value_at([0.0, 2.0], [1.0, 3.0], 2.5)
