# =============================================================================
# gate_once.py  post-amplifier bandwidth with gate capacitance counted once
# =============================================================================

import pathlib
import re

from measure import deck, postamp, waves

# ---------------------------------------------------------------- bench files
DECK     = pathlib.Path("benches/postamp_ac.spice")
NETLIST  = "cells_gate_once.spice"
RUN_NAME = "postamp_ac_gate_run"

# ---------------------------------------------------------------- rewrite
CELL       = "postamp"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def mos_nets(words):
    """Drain, gate and source of a MOS line, or None for any other line."""
    if len(words) >= 6 and words[0][0] in "Xx" and words[5].lower() in MOS_MODELS:
        return words[1], words[2], words[3]
    return None


def with_pre_layout(words):
    kept = [word for word in words if not word.lower().startswith("pre_layout=")]
    return kept + ["pre_layout=1"]


def counted_once(text):
    """The netlist with the post-amplifier's MOS at pre_layout=1 and each gate's
    own drain and source couplings removed, and a summary of what changed.

    The kit's gate-to-contact estimate then stands for the overlap that
    Magic extracted between poly and Metal1, so that part is not counted twice.
    """
    found = re.search(rf"^\.subckt\s+{CELL}\s.*?^\.ends\b[^\n]*", text, flags=re.M | re.S | re.I)
    if not found:
        raise ValueError(f"no subcircuit {CELL} in the netlist")
    lines = found.group(0).splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError(f"continuation lines in {CELL} are not read")

    own = set()
    devices = 0
    for line in lines:
        nets = mos_nets(line.split())
        if nets:
            drain, gate, source = nets
            devices += 1
            for other in (drain, source):
                if other != gate:
                    own.add(frozenset((gate, other)))
    if not devices:
        raise ValueError(f"no MOS device in {CELL}")

    kept, removed, removed_f = [], 0, 0.0
    for line in lines:
        words = line.split()
        if mos_nets(words):
            kept.append(" ".join(with_pre_layout(words)))
        elif words and words[0][0] in "Cc":
            if len(words) != 4:
                raise ValueError(f"unreadable capacitor line: {line.strip()}")
            try:
                value = float(words[3])
            except ValueError:
                raise ValueError(f"unreadable capacitance {words[3]!r} of {words[0]}") from None
            if frozenset(words[1:3]) in own:
                removed += 1
                removed_f += value
            else:
                kept.append(line)
        else:
            kept.append(line)

    rewritten = text[:found.start()] + "\n".join(kept) + text[found.end():]
    summary = {"devices": devices, "removed": removed, "removed_fF": removed_f * 1e15}
    return rewritten, summary


# ---------------------------------------------------------------- command

def simulate(folder):
    header, netlist = deck.kit_files()
    text, summary = counted_once(netlist.read_text())
    (folder / NETLIST).write_text(text)
    deck.run(folder, RUN_NAME, deck.assemble(DECK, header, (folder / NETLIST).resolve()),
             tables=(postamp.AC_TABLE, postamp.OP_TABLE))
    return [f"{summary['devices']} MOS lines at pre_layout=1, {summary['removed']} gate couplings "
            f"of {summary['removed_fF']:.6g} fF removed"]


def measure(folder):
    folder = pathlib.Path(folder)
    return postamp.ac_figures(waves.read(folder / postamp.AC_TABLE), waves.read(folder / postamp.OP_TABLE))


def main(argv=None):
    deck.command("postamp_ac_gate", "gate_once", simulate, measure, argv)


if __name__ == "__main__":
    main()
