# =============================================================================
# cdl.py  schematic as M, R and C lines for the kit's LVS
# =============================================================================

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout.draw import read_devices  # noqa: E402

PREFIX = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rppd": "R", "cap_cmim": "C"}
TERMINALS = {"M": 4, "R": 3, "C": 2}


def size(value):
    return "%gu" % round(value * 1e6, 6)


def cdl(path):
    """The cell's subcircuit with each kit call written as a primitive device line."""
    with open(path) as handle:
        header = [line for line in handle if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise ValueError(f"{path} holds {len(header)} subcircuits, not one")
    name = header[0].split()[1]
    lines = [header[0].rstrip()]
    for device, entry in read_devices(path).items():
        model = entry["model"]
        if model not in PREFIX:
            raise ValueError(f"{device} is a {model}, which has no primitive form")
        prefix = PREFIX[model]
        nets = entry["nets"]
        if len(nets) < TERMINALS[prefix]:
            raise ValueError(f"{device} has {len(nets)} nets")
        params = entry["params"]
        words = [prefix + device[1:]] + nets[:TERMINALS[prefix]] + [model]
        words += ["w=" + size(params["w"]), "l=" + size(params["l"])]
        if prefix == "M" and "ng" in params:
            words.append("ng=%d" % round(params["ng"]))
        lines.append(" ".join(words))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("schematic")
    parser.add_argument("cdl")
    args = parser.parse_args()
    try:
        text = cdl(args.schematic)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"cdl: {error}")
    with open(args.cdl, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
