# =============================================================================
# bias_loop.py  equaliser loop margin of the bias core, with a kick
# =============================================================================

import math
import pathlib
import re

import numpy as np

from measure import deck, loop, settle, waves

# ---------------------------------------------------------------- bench files
DECK         = pathlib.Path("benches/bias_loop.spice")
RUN_NAME     = "bias_loop_run"
VOLTAGE      = "bias_loop_voltage.txt"
CURRENT      = "bias_loop_current.txt"
KICK         = "bias_loop_kick.txt"
DRIVER_SIDE  = "v(xbias.core_e)"
LOAD_SIDE    = "v(xbias.core_g)"
PROBE        = "i(v.xbias.vprobe)"

# ---------------------------------------------------------------- probe
CELL         = "bias"
PROBED_CELL  = "bias_probed"
PROBED_NET   = "core_g"
DRIVER_NET   = "core_e"
DRIVERS      = ("XPB", "XNB")   # the equaliser's output devices
KICK_A       = 1e-6
KICK_START_S = 3e-6
KICK_WIDTH_S = 50e-9

# ---------------------------------------------------------------- sweeps
LOOP_SWEEP_HZ = (1.0, 1e10)
KICK_RUN_S    = 6e-6
FINAL_S       = 0.5e-6          # the end of the run taken as the settled level
RETURN_SHARE  = 0.1             # the node must come back within this share of the peak


def probed_cell(netlist):
    """Copy of the bias subcircuit with a Tian probe between the equaliser output and the mirror gates."""
    found = re.search(rf"^\.subckt {CELL} .*?^\.ends\b[^\n]*", netlist, flags=re.M | re.S | re.I)
    if not found:
        raise ValueError(f"no subcircuit {CELL} in the netlist")
    lines = found.group(0).splitlines()
    lines[0] = re.sub(rf"^\.subckt {CELL} ", f".subckt {PROBED_CELL} ", lines[0], flags=re.I)
    lines[-1] = f".ends {PROBED_CELL}"

    moved = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].upper() in DRIVERS:
            if len(words) < 2 or words[1] != PROBED_NET:
                raise ValueError(f"{words[0]} does not drive {PROBED_NET}")
            words[1] = DRIVER_NET
            lines[index] = " ".join(words)
            moved.add(words[0].upper())
    missing = set(DRIVERS) - moved
    if missing:
        raise ValueError(f"no {', '.join(sorted(missing))} in {CELL}")

    probe = [f"Vprobe {PROBED_NET} {DRIVER_NET} dc 0 ac 0",
             f"Iprobe 0 {PROBED_NET} dc 0 ac 0 pulse(0 {KICK_A:g} {KICK_START_S:g} 1n 1n {KICK_WIDTH_S:g} 1)"]
    return "\n".join(lines[:-1] + probe + lines[-1:]) + "\n"


# ---------------------------------------------------------------- loop gain

def frequency_of(table, what):
    frequency = np.asarray(waves.column(table, "frequency"), dtype=float)
    low, high = LOOP_SWEEP_HZ
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"the {what} sweep does not rise")
    if not (math.isclose(frequency[0], low, rel_tol=1e-6) and math.isclose(frequency[-1], high, rel_tol=1e-6)):
        raise ValueError(f"the {what} sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"not {low:g} to {high:g} Hz")
    return frequency


def loop_gain(voltage, current):
    """Loop gain from the two injections, Tv from the voltage run and Ti from the current run.

    Vprobe sits from core_e (driver) to core_g (load), so i(vprobe) is the
    current from the load side into the driver, and Iprobe adds one ampere
    into the load side.
    """
    frequency = frequency_of(voltage, "voltage-injection")
    if not np.array_equal(frequency, frequency_of(current, "current-injection")):
        raise ValueError("the two injection runs have different frequencies")

    driver = waves.phasor(voltage, DRIVER_SIDE)
    load = waves.phasor(voltage, LOAD_SIDE)
    if np.any(load == 0):
        raise ValueError("the load side does not move in the voltage run")
    voltage_gain = -driver / load

    supplied = -waves.phasor(current, PROBE)
    taken = supplied + 1.0
    if np.any(taken == 0):
        raise ValueError("no current reaches the load side in the current run")
    current_gain = -supplied / taken

    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise ValueError("the two injections do not combine")
    return frequency, (voltage_gain * current_gain - 1) / denominator


def loop_figures(voltage, current):
    frequency, gain = loop_gain(voltage, current)
    crossing = loop.margin(frequency, gain)
    line = (f"loop gain {crossing.low_gain_db:.6g} dB at {frequency[0]:g} Hz, "
            f"unity gain at {crossing.unity_hz / 1e6:.6g} MHz")
    return {"pm_deg": crossing.margin_deg}, [line]


# ---------------------------------------------------------------- kick

def kick_figures(table):
    """kick_overshoot_pct, the swing past the settled level after the kick, as a share of its peak."""
    time = np.asarray(waves.column(table, "time"), dtype=float)
    node = np.asarray(waves.column(table, LOAD_SIDE), dtype=float)
    time, node = settle.check_time(time, node)
    if not math.isclose(time[-1], KICK_RUN_S, rel_tol=1e-6):
        raise ValueError(f"the transient ends at {time[-1]:.4g} s, not {KICK_RUN_S:g} s")

    tail = time >= time[-1] - FINAL_S
    level = float(np.mean(node[tail]))
    before = settle.value_at(time, node, KICK_START_S)
    after = time >= KICK_START_S
    deviation = node[after] - level
    peak_index = int(np.argmax(np.abs(deviation)))
    peak = float(deviation[peak_index])
    if peak == 0:
        raise ValueError("the kick does not move the node")
    if abs(before - level) > RETURN_SHARE * abs(peak):
        raise ValueError(f"the node settles {1e3 * (level - before):.4g} mV away from where it was "
                         "before the kick")

    past = -np.sign(peak) * deviation[peak_index:]
    overshoot = max(float(np.max(past)), 0.0) / abs(peak) * 100
    line = (f"kick peak {peak * 1e3:.6g} mV at {(time[after][peak_index] - KICK_START_S) * 1e9:.6g} ns "
            f"after the kick, level {level:.6g} V")
    return {"kick_overshoot_pct": overshoot}, [line]


# ---------------------------------------------------------------- command

def measure(folder):
    folder = pathlib.Path(folder)
    figures, lines = loop_figures(waves.read(folder / VOLTAGE), waves.read(folder / CURRENT))
    kick, notes = kick_figures(waves.read(folder / KICK))
    figures.update(kick)
    return figures, lines + notes


def simulate(folder):
    header, netlist = deck.kit_files()
    text = deck.assemble(DECK, header, netlist, cells=probed_cell(netlist.read_text()))
    deck.run(folder, RUN_NAME, text, tables=(VOLTAGE, CURRENT, KICK))


def main(argv=None):
    deck.command("bias_loop", "bias_loop", simulate, measure, argv)


if __name__ == "__main__":
    main()
