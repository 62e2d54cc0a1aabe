# =============================================================================
# loop.py  unity-gain frequency and phase margin of a loop gain
# =============================================================================

import dataclasses

import numpy as np


@dataclasses.dataclass(frozen=True)
class Crossing:
    unity_hz: float
    margin_deg: float
    low_gain_db: float


def magnitude_db(gain):
    return 20 * np.log10(np.abs(gain))


def phase_deg(gain):
    """Phase in degrees, unwrapped from the lowest frequency up."""
    return np.degrees(np.unwrap(np.angle(gain)))


def margin(frequency, gain):
    """Unity-gain frequency and phase margin at the first fall of the loop gain through 0 dB.

    The crossing is interpolated linearly in dB against log frequency, and the
    phase with the same share between the two samples around it.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape:
        raise ValueError("frequency and loop gain differ in length")
    if len(frequency) < 2:
        raise ValueError("the loop gain has fewer than two points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)):
        raise ValueError("the loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not positive and rising")
    if np.any(gain == 0):
        raise ValueError("the loop gain is zero at some frequency")

    level = magnitude_db(gain)
    phase = phase_deg(gain)

    # A loop gain that starts near 180 deg is positive feedback at DC, and the
    # margin formula would then report about 270 deg.
    if abs(phase[0]) > 100:
        raise ValueError(f"the loop gain starts at {phase[0]:.0f} deg, not negative feedback at DC")

    # first sample at or below 0 dB after one above it
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if not len(falls):
        raise ValueError(f"the loop gain never falls through 0 dB between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    before = falls[0]
    after = before + 1

    share = level[before] / (level[before] - level[after])
    unity = frequency[before] * (frequency[after] / frequency[before]) ** share
    crossing_phase = phase[before] + share * (phase[after] - phase[before])
    return Crossing(float(unity), float(180 + crossing_phase), float(level[0]))
