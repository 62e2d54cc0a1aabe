# =============================================================================
# cdl.py  schematic as M, R and C lines for the kit's LVS
# =============================================================================

import argparse
import json
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout.draw import MIM_MAX_AREA, read_devices, snap  # noqa: E402

PREFIX = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rppd": "R", "cap_cmim": "C"}
TERMINALS = {"M": 4, "R": 3, "C": 2}

# The kit's tap PCells carry a substrate marker, so its LVS puts every body
# on a substrate net joined to the tap's net by one ptap1 device.
SUBSTRATE = "sub!"

# tap ties as the kit's LVS derives them: Activ and pSD inside the substrate
# marker, less NWell, GatPoly and nSD
TIE_LAYERS  = [(1, 0), (14, 0), (40, 0)]
TIE_REMOVED = [(31, 0), (5, 0), (7, 0)]


def tie_size(gds, cell):
    """Area (um2) and perimeter (um) of the substrate tap ties drawn in cell."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds} has no cell {cell}")

    def region(layer):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*layer)))

    tie = region(TIE_LAYERS[0])
    for layer in TIE_LAYERS[1:]:
        tie &= region(layer)
    for layer in TIE_REMOVED:
        tie -= region(layer)
    tie.merge()
    if tie.is_empty():
        raise ValueError(f"{cell} in {gds} has no substrate tap")
    return tie.area() * layout.dbu ** 2, tie.perimeter() * layout.dbu


def size(value):
    return "%gu" % round(value * 1e6, 6)


def cdl(path, drawn=None, tie=None):
    """The cell's subcircuit with each kit call written as a primitive device line.

    With drawn (the layout's record of its dummies and half-width loads), the
    lines follow the layout as the kit's LVS extracts it: bodies on the
    substrate net, split loads as two stripes, MIM caps over the kit's area
    limit as equal squares, and the shorted dummies. tie gives the area and
    perimeter of the tap that joins the substrate to the bodies' own net.
    """
    with open(path) as handle:
        header = [line for line in handle if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise ValueError(f"{path} holds {len(header)} subcircuits, not one")
    name = header[0].split()[1]
    lines = [header[0].rstrip()]
    halves = set(drawn["halves"]) if drawn else set()
    taps = []
    for device, entry in read_devices(path).items():
        model = entry["model"]
        if model not in PREFIX:
            raise ValueError(f"{device} is a {model}, which has no primitive form")
        prefix = PREFIX[model]
        nets = entry["nets"]
        if len(nets) < TERMINALS[prefix]:
            raise ValueError(f"{device} has {len(nets)} nets")
        nets = nets[:TERMINALS[prefix]]
        params = entry["params"]
        w, l = params["w"] * 1e6, params["l"] * 1e6
        extra = ["ng=%d" % round(params["ng"])] if prefix == "M" and "ng" in params else []
        if drawn:
            l = drawn.get("lengths", {}).get(device, l)
        pieces = [("", w, l)]
        if drawn:
            if prefix in "MR":
                taps.append(nets[-1])
                nets = nets[:-1] + [SUBSTRATE]
            if device in halves:
                pieces = [("_1", w / 2, l), ("_2", w / 2, l)]
            if prefix == "C" and w * l > MIM_MAX_AREA:
                count = math.ceil(w * l / MIM_MAX_AREA - 1e-9)
                side = snap(math.sqrt(w * l / count))
                pieces = [("_%d" % index, side, side) for index in range(1, count + 1)]
        for suffix, width, length in pieces:
            words = [prefix + device[1:] + suffix] + nets + [model, "w=" + size(width * 1e-6),
                                                             "l=" + size(length * 1e-6)]
            lines.append(" ".join(words + extra))

    if drawn:
        for index, dummy in enumerate(drawn["dummies"], start=1):
            kind, width, length = dummy[:3]
            if kind == "M":
                lines.append(f"MDUMMY{index} VSS VSS VSS {SUBSTRATE} sg13_lv_nmos "
                             f"w={width:g}u l={length:g}u ng={dummy[3]}")
            elif kind == "R":
                lines.append(f"RDUMMY{index} VSS VSS {SUBSTRATE} rppd w={width:g}u l={length:g}u")
            else:
                raise ValueError(f"unknown dummy kind {kind!r}")
        if len(set(taps)) != 1:
            raise ValueError(f"the bodies sit on {len(set(taps))} nets, not one")
        if tie is None:
            raise ValueError("the substrate tap needs its area and perimeter")
        lines.append(f"RTAP {taps[0]} {SUBSTRATE} ptap1 A={tie[0]:.10g}p P={tie[1]:.10g}u")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("schematic")
    parser.add_argument("cdl")
    parser.add_argument("--drawn", help="the layout's record of dummies and split loads (JSON)")
    parser.add_argument("--gds", help="the layout, for the size of its substrate tap")
    args = parser.parse_args()
    if bool(args.drawn) != bool(args.gds):
        parser.error("--drawn and --gds go together")
    try:
        drawn = tie = None
        if args.drawn:
            with open(args.drawn) as handle:
                drawn = json.load(handle)
            with open(args.schematic) as handle:
                cell = next(line.split()[1] for line in handle if line.lower().startswith(".subckt"))
            tie = tie_size(args.gds, cell)
        text = cdl(args.schematic, drawn, tie)
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"cdl: {error}")
    with open(args.cdl, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
