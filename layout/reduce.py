# =============================================================================
# reduce.py  extraction with merged units and lumped small couplings
# =============================================================================

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR   = "rppd"
GROUND     = "VSS"
COUPLING_F = 0.1e-15   # smaller couplings are lumped to ground on both sides


def multiplier(words):
    """The m of a device line, 1 where it has none."""
    for word in words[6:]:
        key, sep, text = word.partition("=")
        if not sep:
            raise ValueError(f"unreadable parameter {word!r} of {words[0]}")
        if key.lower() == "m":
            if not re.fullmatch(r"[0-9]+", text):
                raise ValueError(f"{words[0]} has a multiplier {text!r}")
            return int(text)
    return 1


def capacitance(words):
    if len(words) != 4:
        raise ValueError(f"unreadable capacitor line: {' '.join(words)}")
    try:
        return float(words[3])
    except ValueError:
        raise ValueError(f"unreadable capacitance {words[3]!r} of {words[0]}") from None


def lump(lines):
    """Capacitors with small couplings moved to ground, one to ground a net.

    The total capacitance of every net is kept. Each coupling under
    COUPLING_F becomes a capacitor to ground on both of its nets, which
    drops about 600 small matrix entries from every bench that holds the
    cell.
    """
    grounded, kept, order = {}, [], []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Cc":
            kept.append(line)
            continue
        value = capacitance(words)
        nets = [net for net in words[1:3] if net != GROUND]
        if len(nets) == 2 and value >= COUPLING_F:
            kept.append(line)
            continue
        for net in nets:
            if net not in grounded:
                grounded[net] = 0.0
                order.append(net)
            grounded[net] += value
    ends = [k for k, line in enumerate(kept) if line.lower().startswith(".ends")]
    if not ends:
        raise ValueError("no .ends in the netlist")
    ground = [f"Cg{k} {net} {GROUND} {grounded[net]:.6g}" for k, net in enumerate(order)]
    return kept[:ends[-1]] + ground + kept[ends[-1]:]


def device(words):
    """Model, nets and parameters of a device line, or None for any other line."""
    if not words or words[0][0] not in "Xx":
        return None
    nets = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    if len(nets) < 3 or nets[-1] not in MOS_MODELS + (RESISTOR,):
        return None
    return nets[-1], nets[:-1], params


def drop_shorted(lines):
    """Lines without the devices whose every terminal lies on one net.

    Such a device (a dummy at the end of a row or bank) carries no current
    and adds no capacitance, so the circuit is unchanged without it.
    """
    kept = []
    for line in lines:
        found = device(line.split())
        if found and len(set(found[1])) == 1:
            continue
        kept.append(line)
    return kept


def reduce(text):
    """The netlist with every group of identical MOS units written once with m
    and the shorted dummies dropped.

    Units are identical when nets, model and every parameter agree, so the
    merged line simulates exactly as the units do. The kit draws the
    threshold mismatch of an m-multiplied device from its whole area, which
    keeps the statistics of the group. A unit drawn the other way round, with
    drain and source exchanged, stays a group of its own.
    """
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("no .subckt in the netlist")
    lines = drop_shorted(lump(lines))
    groups, kept = {}, []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS_MODELS:
            count = multiplier(words)
            key = tuple(word for word in words[1:] if not word.lower().startswith("m="))
            if not any(word.lower().startswith(("w=", "l=")) for word in key):
                raise ValueError(f"{words[0]} has no size")
            if key not in groups:
                groups[key] = [words[0], 0]
                kept.append(key)
            groups[key][1] += count
        else:
            kept.append(line)
    if not groups:
        raise ValueError("no MOS device in the netlist")
    out = []
    for item in kept:
        if isinstance(item, tuple):
            name, count = groups[item]
            out.append(" ".join((name,) + item) + (f" m={count}" if count > 1 else ""))
        else:
            out.append(item)
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", help="netlist written by the extraction")
    parser.add_argument("reduced", help="netlist to write")
    args = parser.parse_args()
    try:
        with open(args.extracted) as handle:
            text = reduce(handle.read())
    except (OSError, ValueError) as error:
        sys.exit(f"reduce: {error}")
    with open(args.reduced, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
