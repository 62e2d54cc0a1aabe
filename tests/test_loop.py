# =============================================================================
# test_loop.py  phase margin on loop gains of known answer
# =============================================================================

import math

import numpy as np
import pytest

from measure import loop


def frequencies(low=100.0, high=1e9, per_decade=40):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * per_decade)) + 1)


def two_pole(frequency, dc, first, second):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def two_pole_answer(dc, first, second):
    """Unity-gain frequency and margin from |L| = 1, a quadratic in f squared."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return unity, margin


# ---------------------------------------------------------------- known answers

def test_two_pole_margin():
    frequency = frequencies()
    unity, margin = two_pole_answer(1000, 1e4, 1e7)
    found = loop.margin(frequency, two_pole(frequency, 1000, 1e4, 1e7))
    assert 45 < margin < 60
    assert found.unity_hz == pytest.approx(unity, rel=2e-3)
    assert found.margin_deg == pytest.approx(margin, abs=0.1)
    assert found.low_gain_db == pytest.approx(60, abs=0.01)


def test_integrator_crossing_is_exact_in_log_frequency():
    # 1/f is a straight line in dB against log f, so four points a decade must
    # give the crossing exactly. Linear interpolation in f would miss by percent.
    frequency = frequencies(1e3, 1e9, per_decade=4)
    gain = 3.3e6 / (1j * frequency)
    found = loop.margin(frequency, gain)
    assert found.unity_hz == pytest.approx(3.3e6, rel=1e-9)
    assert found.margin_deg == pytest.approx(90, abs=1e-9)


def test_phase_unwrapped_past_minus_180():
    # Three poles take the phase below -180 before the crossing, so the margin
    # is negative. A wrapped phase would give a margin near +287.
    frequency = frequencies(1.0, 1e6, per_decade=200)
    gain = 1000 / (1 + 1j * frequency / 100) ** 3
    ratio = math.sqrt(1000 ** (2 / 3) - 1)
    found = loop.margin(frequency, gain)
    assert found.unity_hz == pytest.approx(100 * ratio, rel=1e-3)
    assert found.margin_deg == pytest.approx(180 - 3 * math.degrees(math.atan(ratio)), abs=0.1)
    assert found.margin_deg < -70


def test_inverted_loop_fails():
    frequency = frequencies()
    with pytest.raises(ValueError):
        loop.margin(frequency, -two_pole(frequency, 1000, 1e4, 1e7))


def test_first_fall_is_taken_not_the_rise():
    # The band-pass loop rises through 0 dB near 100 Hz and falls near 9.95 MHz.
    frequency = frequencies(10.0, 1e9)
    s = 1j * frequency
    gain = 10 * (s / 1e3) / ((1 + s / 1e3) * (1 + s / 1e6))
    unity = 1e6 * math.sqrt(99)
    margin = 270 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1e6))
    found = loop.margin(frequency, gain)
    assert found.unity_hz == pytest.approx(unity, rel=2e-3)
    assert found.margin_deg == pytest.approx(margin, abs=0.1)


def test_second_fall_is_ignored():
    frequency = frequencies(1e3, 1e9, per_decade=4)
    level = np.interp(np.log10(frequency), [3, 5, 6, 7, 9], [20, -10, 10, -20, -40])
    found = loop.margin(frequency, 10 ** (level / 20) + 0j)
    assert found.unity_hz == pytest.approx(10 ** (3 + 2 * 20 / 30), rel=1e-9)
    assert found.margin_deg == pytest.approx(180)


# ---------------------------------------------------------------- no crossing or bad input

def test_gain_above_0_db_everywhere_fails():
    frequency = frequencies(1e3, 1e5)
    with pytest.raises(ValueError, match="never falls"):
        loop.margin(frequency, two_pole(frequency, 1000, 1e4, 1e7))


def test_gain_below_0_db_everywhere_fails():
    frequency = frequencies()
    with pytest.raises(ValueError, match="never falls"):
        loop.margin(frequency, two_pole(frequency, 0.5, 1e4, 1e7))


@pytest.mark.parametrize("change", ["reversed", "short", "nan", "zero", "empty"])
def test_bad_input_fails(change):
    frequency = frequencies()
    gain = two_pole(frequency, 1000, 1e4, 1e7)
    if change == "reversed":
        frequency = frequency[::-1]
    elif change == "short":
        gain = gain[:-1]
    elif change == "nan":
        gain[5] = np.nan
    elif change == "zero":
        gain[5] = 0
    else:
        frequency, gain = frequency[:0], gain[:0]
    with pytest.raises(ValueError):
        loop.margin(frequency, gain)

