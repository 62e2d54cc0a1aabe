# =============================================================================
# fit.py  model parameters from the block figures
# =============================================================================

import math
import re

import numpy as np

# ---------------------------------------------------------------- roll-off fit
# The post-amplifier's gain is fitted as npole poles at pole_hz whose knee
# sharpens with knee (the card's sharp): 1 is npole equal real poles, and a
# larger value bends the response more sharply, as the neutralised chain does. All three are
# taken from these points of its AC sweep. The points at which the model is
# judged (300 MHz, 500 MHz, 600 MHz and 1.8 GHz) are left out of the fit.
FIT_HZ      = (50e6, 100e6, 200e6, 400e6, 800e6, 1.0e9, 1.25e9, 1.5e9, 2.2e9, 2.7e9)
NPOLE_GRID  = np.arange(1.0, 20.0 + 1e-9, 0.125)
POLE_GRID   = np.logspace(math.log10(0.3e9), math.log10(30e9), 401)
KNEE_GRID   = (1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0)
WORST_FIT_DB = 1.0

PARAMETERS = ("gain_db", "f3db", "npole", "sharp", "swing", "rssi_fc", "trip", "law", "tau_env", "hyst", "t_cmp")


def rolloff_db(frequency, npole, pole_hz, knee=1.0):
    """Level of npole poles at pole_hz with a knee of knee, in dB, against DC."""
    ratio = np.asarray(frequency, dtype=float) / pole_hz
    return -10 * npole / knee * np.log10(1 + ratio ** (2 * knee))


def f3db_of(npole, pole_hz, knee=1.0):
    return pole_hz * (2 ** (knee / npole) - 1) ** (1 / (2 * knee))


def search(frequency, level_db, npoles, poles, knees):
    """(gain_db, npole, pole_hz, worst error, knee) over every point of the three grids."""
    best = None
    for knee in knees:
        for npole in npoles:
            residual = level_db[None, :] - rolloff_db(frequency[None, :], npole, poles[:, None], knee)
            gain = (residual.max(axis=1) + residual.min(axis=1)) / 2
            worst = (residual.max(axis=1) - residual.min(axis=1)) / 2
            index = int(np.argmin(worst))
            if best is None or worst[index] < best[3]:
                best = (float(gain[index]), float(npole), float(poles[index]), float(worst[index]), float(knee))
    return best


def rolloff_fit(frequency, level_db):
    """gain_db, npole, pole_hz, the worst error over the points, and knee.

    The grids are searched whole, and the gain of each point is the one that
    centres its errors, so the fit takes no starting guess.
    """
    frequency = np.asarray(frequency, dtype=float)
    level_db = np.asarray(level_db, dtype=float)
    if frequency.shape != level_db.shape or len(frequency) < 4:
        raise ValueError("the roll-off fit needs at least four points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(level_db)):
        raise ValueError("the roll-off points must rise in frequency and have finite levels")

    best = search(frequency, level_db, NPOLE_GRID, POLE_GRID, KNEE_GRID)
    for edge, grid in ((best[1], NPOLE_GRID), (best[2], POLE_GRID)):
        if edge in (grid[0], grid[-1]):
            raise ValueError(f"the roll-off fit ends on the edge of its grid ({edge:.4g})")

    # a finer grid around the best point of the coarse one, at its knee
    step = NPOLE_GRID[1] - NPOLE_GRID[0]
    ratio = POLE_GRID[1] / POLE_GRID[0]
    best = search(frequency, level_db, best[1] + np.linspace(-step, step, 33),
                  best[2] * ratio ** np.linspace(-1, 1, 65), (best[4],))
    if best[3] > WORST_FIT_DB:
        raise ValueError(f"the roll-off fit leaves {best[3]:.3g} dB at its own points, over {WORST_FIT_DB:g} dB")
    return best


# ---------------------------------------------------------------- RSSI

def lowpass(frequency, corner):
    """Magnitude of two equal poles at corner."""
    return 1 / (1 + (frequency / corner) ** 2)


def rssi_corner(trip_low, trip_high, low_hz, high_hz):
    """Corner of two equal poles that makes the trip rise from trip_low to trip_high."""
    if not (trip_low > 0 and trip_high > 0 and 0 < low_hz < high_hz):
        raise ValueError("the trips and their frequencies must be positive and rising")
    ratio = trip_high / trip_low
    limit = (high_hz / low_hz) ** 2
    if not 1 < ratio < limit:
        raise ValueError(f"a trip ratio of {ratio:.4g} from {low_hz / 1e6:.4g} to {high_hz / 1e6:.4g} MHz "
                         f"fits no two-pole low-pass (it must lie between 1 and {limit:.4g})")
    inverse_square = (ratio - 1) / (high_hz ** 2 - ratio * low_hz ** 2)
    return 1 / math.sqrt(inverse_square)


def law_fit(amplitudes, rises):
    """Exponent of rise = k x amplitude^law, least squares in log-log."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if amplitudes.shape != rises.shape or len(amplitudes) < 2:
        raise ValueError("the law needs at least two levels")
    if np.any(amplitudes <= 0) or np.any(rises <= 0):
        raise ValueError("the detector does not rise at every level")
    if len(np.unique(amplitudes)) < 2:
        raise ValueError("the law needs two different amplitudes")
    slope, _ = np.polyfit(np.log(amplitudes), np.log(rises), 1)
    if not slope > 0:
        raise ValueError(f"the detector falls with the amplitude (law {slope:.4g})")
    return float(slope)


# ---------------------------------------------------------------- comparator

def hysteresis_share(rise_v, fall_v, replica_v, law):
    """Share of the trip amplitude by which the comparator falls back.

    rise_v and fall_v are the comparator's switching points against the
    replica, replica_v the replica level above the idle detector. The detector
    must then climb replica_v + rise_v to trip and fall by rise_v - fall_v.
    """
    width = rise_v - fall_v
    level = replica_v + rise_v
    if not width > 0:
        raise ValueError(f"the comparator has no hysteresis ({width * 1e3:.4g} mV)")
    if not level > width:
        raise ValueError("the hysteresis is wider than the detector's rise to the trip")
    if not law > 0:
        raise ValueError("the law must be positive")
    return 1 - (1 - width / level) ** (1 / law)


# ---------------------------------------------------------------- model card

def card(parameters, comment=None):
    """The .model frontend_fit card, one parameter a line."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ValueError(f"no {', '.join(missing)} for the model card")
    lines = [f"* {comment}"] if comment else []
    lines.append(".model frontend_fit frontend (")
    for name in PARAMETERS:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        lines.append(f"+ {name:<8} = {value:.6g}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def parse_card(text):
    """Parameters of a .model frontend_fit card."""
    found = re.search(r"^\.model\s+frontend_fit\s+frontend\s*\((.*?)\)", text, flags=re.M | re.S | re.I)
    if not found:
        raise ValueError("no .model frontend_fit frontend card")
    body = re.sub(r"^\+", " ", found.group(1), flags=re.M)
    parameters = {}
    for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", body):
        try:
            parameters[name.lower()] = float(value)
        except ValueError:
            raise ValueError(f"{name} = {value} is not a number") from None
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ValueError(f"the card has no {', '.join(missing)}")
    return parameters
