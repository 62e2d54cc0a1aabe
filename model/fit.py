# =============================================================================
# fit.py  model parameters from the block figures
# =============================================================================

import math
import re

import numpy as np

# ---------------------------------------------------------------- fixed choices
# Six equal poles, one for each stage of the chain. With the gain and the
# -3 dB point fitted, fewer poles leave the model up to 8 dB above the
# extracted post-amplifier at 1.8 GHz, where the code above the in-band one sits.
NPOLE = 6

PARAMETERS = ("gain_db", "f3db", "npole", "swing", "rssi_fc", "trip", "law", "tau_env", "hyst", "t_cmp")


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
