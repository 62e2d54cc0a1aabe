# =============================================================================
# postamp.py  layout of the post-amplifier and offset loop
# =============================================================================

import json
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout.draw import (  # noqa: E402
    draw_with_pcells, Canvas, METAL, MIM_MAX_AREA, Mos, PAD, RES_GAP, STRIP, UNIT_GAP, Unit,
    VIA_PITCH, cmim_key, no_fill_tiled, port, draw_unit, gate_bus_y, mos_key, param,
    read_devices, rppd_key, snap, strap, tap_ring, um, wire_balance, wire_coupling)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "postamp.spice")
OUT_DIR = os.path.join(ROOT, "build", "layout")
OUT_GDS = os.path.join(OUT_DIR, "postamp.gds")
OUT_BLOCKED = os.path.join(OUT_DIR, "postamp_nofill.gds")
OUT_LVS = os.path.join(OUT_DIR, "postamp_lvs.json")
PCELL_SPEC = os.path.join(OUT_DIR, "postamp_pcells.json")
PCELL_GDS = os.path.join(OUT_DIR, "postamp_pcells.gds")

# =============================================================================
# blocks
# =============================================================================

class Block:
    """A drawn group with its extent and named connection points."""

    def __init__(self):
        self.x0 = self.x1 = self.y0 = self.y1 = None
        self.points = {}

    def grow(self, x0, y0, x1, y1):
        self.x0 = x0 if self.x0 is None else min(self.x0, x0)
        self.y0 = y0 if self.y0 is None else min(self.y0, y0)
        self.x1 = x1 if self.x1 is None else max(self.x1, x1)
        self.y1 = y1 if self.y1 is None else max(self.y1, y1)


def pair_pattern(count, separate_sources, group=1):
    """Unit order of a pair: A and B mirrored about the centre, in runs of group units."""
    if separate_sources:
        return ["A"] * count + ["B"] * count
    if group > 1 and count % (2 * group) == 0:
        pattern = []
        for index in range(count // group):
            runs = ["A"] * group + ["B"] * group
            pattern += runs if index % 2 == 0 else runs[::-1]
        return pattern
    if count % 2 == 0:
        pattern = []
        for index in range(count):
            pattern += ["A", "B"] if index % 2 == 0 else ["B", "A"]
        return pattern
    return ["A", "B"] * count


def draw_pair(canvas, kit, x, axis, top, bottom, bar_top, bar_bottom, dummies=True, group=1):
    """Differential pair: top device's gate and drain above, bottom's below."""
    block = Block()
    separate = top.source != bottom.source
    pattern = pair_pattern(top.units, separate, group)
    slots = (["D"] if dummies else []) + pattern + (["D"] if dummies else [])
    units = []
    cursor = x
    for slot in slots:
        device = top if slot != "B" else bottom
        probe = Unit(kit, device.key, 0, 0, False)
        y = axis - probe.height / 2
        unit = Unit(kit, device.key, cursor, y, slot == "B")
        unit.slot = slot
        units.append(unit)
        cursor += unit.width + UNIT_GAP
    for unit in units:
        if unit.slot == "D":
            draw_unit(canvas, kit, unit, dummy=True)
            DRAWN["dummies"].append(["M", snap(top.finger * top.ng_unit), top.l, top.ng_unit])
        elif unit.slot == "A":
            draw_unit(canvas, kit, unit, drain_to=bar_top)
        else:
            draw_unit(canvas, kit, unit, drain_to=bar_bottom)
        block.grow(unit.x, unit.y - 0.6, unit.x + unit.width, unit.top + 0.6)
    active = [unit for unit in units if unit.slot != "D"]
    tops = [unit for unit in units if unit.slot == "A"]
    bottoms = [unit for unit in units if unit.slot == "B"]
    left, right = active[0].x, active[-1].x + active[-1].width

    # gate buses
    ytop = gate_bus_y(tops[0])
    ybot = gate_bus_y(bottoms[0])
    block.points["gate_top"] = (left, right, ytop)
    block.points["gate_bottom"] = (left, right, ybot)
    canvas.hwire(2, left, right, ytop, 0.26)
    canvas.hwire(2, left, right, ybot, 0.26)

    # drain bars
    block.points["drain_top"] = (left, right, bar_top)
    block.points["drain_bottom"] = (left, right, bar_bottom)
    canvas.hwire(3, left, right, bar_top, 0.5)
    canvas.hwire(3, left, right, bar_bottom, 0.5)

    # source bars, one a net
    runs = []
    for unit in active:
        net = top.source if unit.slot == "A" else bottom.source
        if runs and runs[-1][0] == net:
            runs[-1][2] = unit.x + unit.width
        else:
            runs.append([net, unit.x, unit.x + unit.width])
    block.points["sources"] = []
    for net, a, b in runs:
        canvas.hwire(4, a - 0.1, b + 0.1, axis, 0.7)
        block.points["sources"].append((net, a - 0.1, b + 0.1, axis))

    block.units = units
    block.points["dummy_bars"] = [(unit, unit.gate_side(0.4)) for unit in units if unit.slot == "D"]
    return block


def draw_tail(canvas, kit, x, top_y, devices, drain_bar, widths):
    """Grounded-source devices folded into rows of about the given width."""
    block = Block()
    cursor = x
    block.points["drains"] = []
    block.points["gates"] = []
    block.points["bars"] = {}
    block.taps = []
    units_all = []
    for device, width in zip(devices, widths):
        probe = Unit(kit, device.double, 0, 0, False)
        pitch = probe.width + UNIT_GAP
        count = len(device.folded)
        per_row = min(count, max(1, int((width + UNIT_GAP) / pitch)))
        rows = int(math.ceil(count / per_row))
        row_pitch = probe.height + 2.4
        left = cursor
        right = cursor + per_row * pitch - UNIT_GAP
        placed = 0
        for row in range(rows):
            row_top = top_y - row * row_pitch
            bar = drain_bar - row * row_pitch
            units = []
            column_x = cursor
            for key in device.folded[placed:placed + per_row]:
                unit = Unit(kit, key, column_x, row_top - probe.height, False)
                draw_unit(canvas, kit, unit, drain_to=bar, source_mode="m1")
                units.append(unit)
                column_x += unit.width + UNIT_GAP
            placed += len(units)
            row_right = units[-1].x + units[-1].width
            canvas.hwire(3, left, row_right, bar, 0.5)
            block.points["bars"].setdefault(device.drain, []).append(bar)
            canvas.hwire(2, left - 0.8, row_right, gate_bus_y(units[0]), 0.26)
            if row:
                canvas.via(3, left + 0.5, bar)
            block.taps.append((left, right, row_top - probe.height - 1.0))
            units_all += units
        if rows > 1:
            canvas.vwire(2, left - 0.8, gate_bus_y(units[0]) - 0.13, top_y + 0.53, 0.3)
            canvas.via(3, left + 0.5, drain_bar)
            strap(canvas, left + 0.5, drain_bar, drain_bar - (rows - 1) * row_pitch, width=0.4)
        block.points["drains"].append((device.drain, left, right, drain_bar))
        block.points["gates"].append((device.gate, left - 0.8, right, top_y + 0.4))
        block.grow(left - 1.0, top_y - (rows - 1) * row_pitch - probe.height - 1.7, right, top_y + 0.6)
        cursor = right + 1.6
    block.units = units_all
    return block


def ground_sources(canvas, kit, block, ring_bottom):
    """Source strips down to a ptap bar under each row, each device's bars tied
    to the ring bottom by a Metal1 strap down its left side."""
    for unit in block.units:
        for index, x in enumerate(unit.strips):
            if index % 2 == 0:
                canvas.metal(1, x - STRIP / 2, unit.y - 1.2, x + STRIP / 2, unit.y)
    for left, right, y in block.taps:
        canvas.place(kit.ptap(right - left + 0.4, 0.62), left - 0.2, y - 0.62)
        canvas.metal(1, left - 1.0, y - 0.52, right + 0.1, y - 0.1)
    for left in sorted({left for left, right, y in block.taps}):
        top = max(y for l, r, y in block.taps if l == left)
        canvas.metal(1, left - 1.0, ring_bottom + 0.3, left - 0.8, top - 0.1)


def draw_resistors(canvas, kit, x, centre, stripes):
    """Vertical rppd stripes centred on a line; returns their terminals."""
    placed = []
    cursor = x
    for key, w, l in stripes:
        y = snap(centre - l / 2)
        canvas.place(kit.cell(key), cursor + 0.2, y)
        xc = cursor + 0.2 + w / 2
        placed.append({"x": xc, "low": y - 0.28, "high": y + l + 0.28, "half": w / 2 + 0.2})
        cursor += w + 0.4 + RES_GAP
    return placed, cursor


def segments(device, longest):
    w, l = um(device["params"]["w"]), um(device["params"]["l"])
    count = max(1, int(math.ceil(l / longest - 1e-9)))
    return [(rppd_key(w, snap(l / count)), w, snap(l / count))] * count, w, snap(l / count)


def chain(canvas, placed, first_low=True):
    """Join series stripes end to end on Metal1; returns the two free ends."""
    ends = []
    at_low = first_low
    for index, stripe in enumerate(placed):
        start = (stripe["x"], stripe["low"] if at_low else stripe["high"])
        finish = (stripe["x"], stripe["high"] if at_low else stripe["low"])
        if index == 0:
            ends.append(start)
        else:
            previous = placed[index - 1]
            canvas.hwire(1, previous["x"] - 0.15, stripe["x"] + 0.15, start[1], 0.3)
        at_low = not at_low
        last = finish
    ends.append(last)
    return ends


def cap_pieces(device):
    w, l = um(device["params"]["w"]), um(device["params"]["l"])
    count = max(1, int(math.ceil(w * l / MIM_MAX_AREA - 1e-9)))
    if count == 1:
        return [(cmim_key(w, l), w, l)]
    side = snap(math.sqrt(w * l / count))
    return [(cmim_key(side, side), side, side)] * count


def draw_cap(canvas, kit, key, side, x, y):
    """Cap with its lower-left MIM corner at (x, y); returns plate extents."""
    canvas.place(kit.cell(key), x, y)
    plate = kit.boxes(key, METAL[6])
    if plate:
        a, b, c, d = max(plate, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        top_plate = (x + a, y + b, x + c, y + d)
    else:
        top_plate = (x + 0.11, y + 0.11, x + side - 0.11, y + side - 0.11)
    return {"x0": x - 0.6, "y0": y - 0.6, "x1": x + side + 0.6, "y1": y + side + 0.6,
            "tm": top_plate}


def top_plate_to(canvas, cap, x, y):
    """TopMetal1 tab from the cap's top plate to a TopVia1 landing at (x, y)."""
    tx0, ty0, tx1, ty1 = cap["tm"]
    canvas.metal(6, x - 0.85, min(y, ty0) - 0.85, x + 0.85, max(y, ty0 + 1.7))
    canvas.stack(x, y, 5, 6)


# =============================================================================
# cell
# =============================================================================

def collect_keys(devices):
    keys = {}
    for name, device in devices.items():
        model = device["model"]
        if model == "sg13_lv_nmos":
            mos = Mos(name, device)
            for fingers in (1, 2):
                keys[mos_key(snap(mos.finger * fingers), mos.l, fingers)] = (
                    "nmos", {"w": param(snap(mos.finger * fingers)), "l": param(mos.l), "ng": fingers})
        elif model == "rppd":
            stripes = segments(device, LONGEST[name[:4]] if name[:4] in LONGEST else 60)[0]
            for key, w, l in stripes:
                keys[key] = ("rppd", {"w": param(w), "l": param(l), "b": 0})
            if len(stripes) == 1 and name[:3] in LOADS:
                half_w = snap(w / 2)
                keys[rppd_key(half_w, l)] = ("rppd", {"w": param(half_w), "l": param(l), "b": 0})
        elif model == "cap_cmim":
            for key, w, l in cap_pieces(device):
                keys[key] = ("cmim", {"w": param(w), "l": param(l)})
    return keys


TAIL_WIDTH = 24.0
VSS_WIDTH = 6.0
VDD_WIDTH = 6.0
DIODES = {2: "XMD", 5: "XMO"}   # mirror diodes by chain stage
LOWER_BAR_WIDTH = 0.9

# What the kit's LVS sees beyond the schematic: shorted dummies, loads drawn
# as two half-width stripes, and resistor lengths as the segments add up
DRAWN = {"dummies": [], "halves": [], "lengths": {}}
INPUT_RUN = 9   # input pair units a run, so each neutralising cap sits over its own drains
INPUT_CAP_LIFT = 1.0
LOADS = {"XR%d" % index for index in range(1, 7)}
LONGEST = {"XRIP": 50.0, "XRIN": 50.0, "XRSP": 31.0, "XRSN": 31.0, "XRFP": 31.0, "XRFN": 31.0,
           "XRLP": 42.0, "XRLN": 42.0}


def level_width(kit, mos, reference):
    """Tail width that keeps mos no deeper than reference at TAIL_WIDTH."""
    probe = Unit(kit, mos.double, 0, 0, False)
    pitch = probe.width + UNIT_GAP
    per_row = max(1, int((TAIL_WIDTH + UNIT_GAP) / pitch))
    rows = int(math.ceil(len(reference.folded) / per_row))
    needed = int(math.ceil(len(mos.folded) / rows))
    return max(TAIL_WIDTH, snap(needed * pitch - UNIT_GAP + 0.01))


def stage_sides(devices, pair_names, net_top, by="gate"):
    """Order a pair so that the device on net_top comes first."""
    first, second = (Mos(name, devices[name]) for name in pair_names)
    if getattr(first, by) == net_top:
        return first, second
    if getattr(second, by) == net_top:
        return second, first
    raise RuntimeError("pair %s has no %s on %s" % (pair_names, by, net_top))


def link_gate(canvas, x, bar_y, bus_y, bus_x, vias=1):
    """Incoming Metal3 bar down to a Metal2 gate bus at a junction."""
    canvas.vwire(3, x, min(bar_y, bus_y) - 0.25, max(bar_y, bus_y) + 0.25, 0.5)
    if vias == 1:
        canvas.stack(x, bus_y, 2, 3)
        canvas.hwire(2, min(x, bus_x), max(x, bus_x), bus_y, 0.26)
        return
    step = (vias - 1) * VIA_PITCH / 2
    centre = x + step if bus_x > x else x - step
    canvas.stack_row(centre, bus_y, 2, 3, vias)
    canvas.hwire(3, min(x, centre), max(x, centre), bus_y, 0.38)
    canvas.hwire(2, min(x, bus_x), max(x, bus_x), bus_y, 0.38)


def draw_loads(canvas, kit, devices, x, axis, top_name, bottom_name, bar_top, bar_bottom,
               vdd_rail, vss_rail):
    """Load pair between dummies, top load's drain end up, bottom load's down."""
    stripes = segments(devices[top_name], LONGEST.get(top_name[:4], 60.0))[0]
    count = len(stripes)
    if count == 1:
        for name in (top_name, bottom_name):
            DRAWN["halves"].append(name)
        return draw_split_loads(canvas, kit, stripes[0], x, axis, bar_top, bar_bottom, vdd_rail,
                                vss_rail)
    placed, right = draw_resistors(canvas, kit, x, axis, stripes[:1] * (2 * count + 2))
    dummy_left, dummy_right = placed[0], placed[-1]
    DRAWN["dummies"] += [["R", stripes[0][1], stripes[0][2]]] * 2
    top_load = placed[1:count + 1]
    bottom_load = list(reversed(placed[count + 1:-1]))
    top_drain, top_supply = chain(canvas, top_load, first_low=False)
    bottom_drain, bottom_supply = chain(canvas, bottom_load, first_low=True)

    # drains
    canvas.stack(top_drain[0], top_drain[1], 1, 3)
    canvas.vwire(3, top_drain[0], top_drain[1], bar_top, 0.38)
    canvas.stack(bottom_drain[0], bottom_drain[1], 1, 3)
    canvas.vwire(3, bottom_drain[0], bar_bottom, bottom_drain[1], 0.38)

    # supply
    canvas.stack(top_supply[0], top_supply[1], 1, 4)
    canvas.stack(bottom_supply[0], bottom_supply[1], 1, 4)
    half = placed[1]["half"]
    canvas.to_rail(vdd_rail, top_supply[0] - half, bottom_supply[0] + half,
                   min(top_supply[1], bottom_supply[1]) - 0.3,
                   max(top_supply[1], bottom_supply[1]) + 0.3)
    for dummy in (dummy_left, dummy_right):
        canvas.stack(dummy["x"], dummy["low"], 1, 4)
        canvas.stack(dummy["x"], dummy["high"], 1, 4)
        canvas.to_rail(vss_rail, dummy["x"] - 0.3, dummy["x"] + 0.3, dummy["low"] - 0.3,
                       dummy["high"] + 0.3)
    return right


def draw_split_loads(canvas, kit, stripe, x, axis, bar_top, bar_bottom, vdd_rail, vss_rail):
    """Single-stripe loads as two parallel half-width stripes each, D A B A B D.

    Each load then has one stripe beside a grounded dummy, which keeps the
    two drain nodes alike.
    """
    _, w, l = stripe
    half_w = snap(w / 2)
    placed, right = draw_resistors(canvas, kit, x, axis, [(rppd_key(half_w, l), half_w, l)] * 6)
    DRAWN["dummies"] += [["R", half_w, l]] * 2
    tops, bottoms = (placed[1], placed[3]), (placed[2], placed[4])

    # Every stripe end takes a row of vias across its width, because single
    # vias here add tens of ohms to each side's load. Columns wider than
    # 0.86 um loaded the upper drain of the input stage 1.5 fF more than
    # the lower one.
    vias = max(1, int((half_w - PAD) / VIA_PITCH) + 1)
    reach = 0.43 if vias > 1 else 0.3

    # drains
    for top in tops:
        canvas.stack_row(top["x"], top["high"], 1, 3, vias)
        canvas.vwire(3, top["x"], top["high"], bar_top, 0.38)
        canvas.stack_row(top["x"], top["low"], 1, 4, vias)
    for bottom in bottoms:
        canvas.stack_row(bottom["x"], bottom["low"], 1, 3, vias)
        canvas.vwire(3, bottom["x"], bar_bottom, bottom["low"], 0.38)
        canvas.stack_row(bottom["x"], bottom["high"], 1, 4, vias)

    # One Metal4 column a stripe, so that no supply metal lies over one
    # side's drain and not the other's.
    for top in tops:
        canvas.to_rail(vdd_rail, top["x"] - reach, top["x"] + reach, top["low"] - 0.3,
                       top["low"] + 0.3)
    for bottom in bottoms:
        canvas.to_rail(vdd_rail, bottom["x"] - reach, bottom["x"] + reach, bottom["high"] - 0.3,
                       bottom["high"] + 0.3)
    for dummy in (placed[0], placed[-1]):
        canvas.stack(dummy["x"], dummy["low"], 1, 4)
        canvas.stack(dummy["x"], dummy["high"], 1, 4)
        canvas.to_rail(vss_rail, dummy["x"] - 0.3, dummy["x"] + 0.3, dummy["low"] - 0.3,
                       dummy["high"] + 0.3)
    return right


def neutralise(canvas, kit, devices, pair, nets, levels):
    """Cross-coupled MIM pair over the transistors, each plate a short tab from its bus."""
    gate_top, gate_bottom, drain_top, drain_bottom = nets
    y_gate_top, y_gate_bottom, y_bar_top, y_bar_bottom = levels
    axis = (y_bar_top + y_bar_bottom) / 2
    active = [unit for unit in pair.units if unit.slot != "D"]
    sources = sorted(x for unit in active for index, x in enumerate(unit.strips)
                     if index % 2 == 0)
    sources = sources[1:-1]
    middle = (active[0].x + active[-1].x + active[-1].width) / 2
    caps = {}
    for name, device in devices.items():
        if device["model"] != "cap_cmim":
            continue
        upper, lower = device["nets"]
        if (upper, lower) == (gate_top, drain_bottom):
            caps[-1] = name
        if (upper, lower) == (gate_bottom, drain_top):
            caps[1] = name

    def nearest(x, below=None, above=None):
        pool = [s for s in sources if (below is None or s <= below) and (above is None or s >= above)]
        return min(pool, key=lambda s: abs(s - x))

    # A cap's bottom plate couples to every drain under it. Where the pair is
    # drawn in long runs, each cap is centred over a run of the units whose
    # drain is its own plate's, the nearest to the middle.
    runs = []
    for unit in active:
        if runs and runs[-1][0] == unit.slot:
            runs[-1][2] = unit.x + unit.width
        else:
            runs.append([unit.slot, unit.x, unit.x + unit.width])

    for sign in (-1, 1):
        key, w, l = cap_pieces(devices[caps[sign]])[0]
        # The small caps keep their TopMetal1 plates 1.64 um apart.
        gap = 1.72 if w < 10 else 4.62
        centre = middle + sign * (w + gap) / 2
        own = [(a + b) / 2 for slot, a, b in runs if slot == ("B" if sign < 0 else "A") and b - a >= w]
        if own:
            centre = min(own, key=lambda x: (abs(x - middle), x))
        # A wide cap is lifted towards its own drain bar, so that its bottom
        # plate clears the other side's bar.
        level = axis + (sign * INPUT_CAP_LIFT if w >= 10 else 0.0)
        cap = draw_cap(canvas, kit, key, w, centre - w / 2, level - l / 2)
        tx0, ty0, tx1, ty1 = cap["tm"]
        gate_y = y_gate_top if sign < 0 else y_gate_bottom
        drain_y = y_bar_bottom if sign < 0 else y_bar_top

        # top plate to the gate bus
        if abs(gate_y - level) >= l / 2 + 0.6 + 0.55:
            landing = nearest(centre, below=tx1 - 0.85, above=tx0 + 0.85)
            if gate_y > level:
                canvas.metal(6, landing - 0.85, ty1 - 1.0, landing + 0.85, gate_y + 0.85)
            else:
                canvas.metal(6, landing - 0.85, gate_y - 0.85, landing + 0.85, ty0 + 1.0)
        else:
            if sign < 0:
                landing = nearest(cap["x0"] - 0.9, below=cap["x0"] - 0.9)
                canvas.metal(6, landing - 0.85, min(gate_y - 0.85, ty0 if gate_y < level else gate_y),
                             tx0 + 1.0, max(gate_y + 0.85, ty1 if gate_y > level else gate_y))
            else:
                landing = nearest(cap["x1"] + 0.9, above=cap["x1"] + 0.9)
                canvas.metal(6, tx1 - 1.0, min(gate_y - 0.85, ty0 if gate_y < level else gate_y),
                             landing + 0.85, max(gate_y + 0.85, ty1 if gate_y > level else gate_y))
        canvas.stack(landing, gate_y, 2, 6)

        # bottom plate to the drain bar
        tap = nearest(centre + sign * 1.0)
        if abs(tap - landing) < 1.0:
            tap = nearest(centre + sign * 2.0)
        if not cap["y0"] <= drain_y <= cap["y1"]:
            edge = cap["y0"] + 0.2 if drain_y < level else cap["y1"] - 0.2
            canvas.vwire(5, tap, min(edge, drain_y) - 0.2, max(edge, drain_y) + 0.2, 0.4)
        canvas.stack(tap, drain_y, 3, 5)


def main():
    import gdstk

    devices = read_devices(SCHEMATIC)
    keys = collect_keys(devices)

    canvas = draw_with_pcells(gdstk, draw, devices, keys, PCELL_SPEC, PCELL_GDS)

    library = gdstk.Library("postamp", unit=1e-6, precision=1e-9)
    library.add(canvas.cell, *canvas.cell.dependencies(True))
    library.write_gds(OUT_GDS)
    print("wrote", OUT_GDS)

    # Magic reads the no-fill datatype as obstruction types. On every layer
    # they replace vias and poly resistors, and on the metals alone they drop
    # most of the wiring capacitance, so the cell that signoff extracts
    # carries none. The copy for the chip holds the same cell with no fill
    # over all of it, which is signal devices, wiring and capacitors throughout.
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    no_fill_tiled(canvas, x0, y0, x1, y1)
    library.write_gds(OUT_BLOCKED)
    print("wrote", OUT_BLOCKED)

    for name, device in devices.items():
        if device["model"] == "rppd":
            drawn = sum(l for _, _, l in segments(device, LONGEST.get(name[:4], 60.0))[0])
            if abs(drawn - um(device["params"]["l"])) > 1e-3:
                DRAWN["lengths"][name] = round(drawn, 3)
    with open(OUT_LVS, "w") as handle:
        json.dump(DRAWN, handle, indent=1)
    print("wrote", OUT_LVS)


def draw(gdstk, kit, devices):
    canvas = Canvas(gdstk, "postamp")
    DRAWN["dummies"].clear()
    DRAWN["halves"].clear()

    # ---------------------------------------------------------------- chain
    chain_names = [("XM1A", "XM1B", "XM1T", "XR1P", "XR1N")]
    for index in range(2, 7):
        chain_names.append(("XM%dA" % index, "XM%dB" % index, "XM%dT" % index,
                            "XR%dP" % index, "XR%dN" % index))
    unit_heights = []
    load_lengths = []
    for pair_a, pair_b, _, load_p, load_n in chain_names:
        mos = Mos(pair_a, devices[pair_a])
        unit_heights.append(mos.finger)
        load_lengths.append(um(devices[load_p]["params"]["l"]))
    axis = 0.0
    H = snap(max(max(unit_heights) / 2 + 1.2, max(load_lengths) / 2 + 1.3))
    bar_top, bar_bottom = axis + H, axis - H
    tail_top = bar_bottom - 4.0
    tail_bar = tail_top + 1.2
    mid_low, mid_high = bar_bottom - 2.0, bar_bottom - 1.1

    coupling_p = cap_pieces(devices["XCIP"])[0]
    x = 4.0

    # coupling capacitors
    # The capacitors stand one above the other, the upper one level with the
    # top of the chain. The upper plate spans both bar levels, so the lower
    # plate climbs to its bar on a Metal5 strap beside it, and a stub along
    # the upper plate gives inp_g about the same extra capacitance as that
    # strap gives inn_g.
    side = coupling_p[1]
    upper_y = snap(bar_top + 2.3 - side)
    lower_y = upper_y - 6.0 - side
    upper = draw_cap(canvas, kit, coupling_p[0], side, x, upper_y)
    lower = draw_cap(canvas, kit, cap_pieces(devices["XCIN"])[0][0], side, x, lower_y)
    port(canvas, devices["XCIP"]["nets"][0], 6, x + side / 2, upper_y + side / 2)
    port(canvas, devices["XCIN"]["nets"][0], 6, x + side / 2, lower_y + side / 2)
    # The stub and the strap run side by side for about 50 um, so they keep
    # 5 um apart to hold the inp_g to inn_g coupling down.
    stub_x, strap_x = upper["x1"] + 1.2, upper["x1"] + 6.8
    tab_y = lower["y1"] - 0.9
    bar_start = upper["x1"] + 8.2
    canvas.metal(5, upper["x1"] - 0.5, bar_top - 0.3, bar_start + 0.2, bar_top + 0.3)
    canvas.vwire(5, stub_x, tab_y + 0.9, upper["y1"] - 0.3, 1.0)
    canvas.hwire(5, lower["x1"] - 0.5, strap_x + 0.3, tab_y, 0.6)
    canvas.vwire(5, strap_x, tab_y - 0.3, bar_bottom + 0.3, 0.6)
    canvas.metal(5, strap_x - 0.3, bar_bottom - 0.3, bar_start + 0.2, bar_bottom + 0.3)
    # Single vias here put about 25 ohm in series with each input gate,
    # whose thermal noise counts in full, so every level takes a row of four.
    for bar_y in (bar_top, bar_bottom):
        canvas.stack_row(bar_start + 0.72, bar_y, 3, 5, 4)

    # input bias resistors
    # Each bias resistor lies under its own capacitor, with its gate end
    # stacked straight up to the plate and its vcm end next to the gap
    # between the plates. vcm runs in that gap and down the left edge on
    # Metal2, so that it passes both plates alike.
    stripes_p = segments(devices["XRIP"], LONGEST["XRIP"])[0]
    stripes_n = segments(devices["XRIN"], LONGEST["XRIN"])[0]
    placed_p = draw_resistors(canvas, kit, x + 1.0, upper_y + side / 2, stripes_p)[0]
    placed_n = draw_resistors(canvas, kit, x + 1.0, lower_y + side / 2, stripes_n)[0]
    vcm_p, gate_p = chain(canvas, placed_p, first_low=True)
    vcm_n, gate_n = chain(canvas, placed_n, first_low=False)
    canvas.stack(gate_p[0], gate_p[1], 1, 5)
    canvas.stack(gate_n[0], gate_n[1], 1, 5)
    vcm_x = 2.2
    vcm_top = lower["y0"] - 1.5
    gap_y = upper_y - 1.5
    for end in (vcm_p, vcm_n):
        canvas.stack(end[0], end[1], 1, 4)
        canvas.vwire(4, end[0], min(end[1], gap_y) - 0.2, max(end[1], gap_y) + 0.2, 0.4)
    canvas.hwire(4, vcm_x - 0.2, vcm_p[0] + 0.2, gap_y, 0.4)
    canvas.stack(vcm_x, gap_y, 2, 4)
    canvas.vwire(2, vcm_x, vcm_top - 0.2, gap_y + 0.2, 0.4)
    canvas.stack(vcm_x, vcm_top, 2, 5)
    x = bar_start + 3.0

    # stages
    incoming_top = devices["XCIP"]["nets"][1]
    previous_end = bar_start
    igm_spans = []
    drops = {}
    for index, (pair_a, pair_b, tail_name, load_p, load_n) in enumerate(chain_names):
        top, bottom = stage_sides(devices, (pair_a, pair_b), incoming_top)
        junction = x + 0.6
        canvas.hwire(3, previous_end, junction + 0.25, bar_top, 0.5)
        canvas.hwire(3, previous_end, junction + 0.25, bar_bottom, 0.5)
        x = junction + 3.5
        pair = draw_pair(canvas, kit, x, axis, top, bottom, bar_top, bar_bottom,
                         group=INPUT_RUN if index == 0 else 1)
        right = pair.x1
        units_left = pair.x0
        tails = [Mos(tail_name, devices[tail_name])]
        diode = DIODES.get(index)
        if diode:
            tails.append(Mos(diode, devices[diode]))
        if index == 0:
            tap_x = right + 0.6
            right = tap_x + 0.62 + 0.6
            cancel_top, cancel_bottom = stage_sides(devices, ("XM0A", "XM0B"), top.drain, by="drain")
            cancel = draw_pair(canvas, kit, right, axis, cancel_top, cancel_bottom, bar_top, bar_bottom,
                               dummies=False)
            right = cancel.x1
            for name, key in (("gate_top", cancel_top.gate), ("gate_bottom", cancel_bottom.gate)):
                left_x, right_x, y = cancel.points[name]
                port(canvas, key, 2, (left_x + right_x) / 2, y)
            # The cancelling tails follow the order of their pair's sources, so that
            # the two Metal4 jogs from sources to tails never cross.
            by_drain = {devices[name]["nets"][0]: Mos(name, devices[name]) for name in ("XM0TP", "XM0TN")}
            tails += [by_drain[cancel_top.source], by_drain[cancel_bottom.source]]
        widths = [max(pair.x1 - pair.x0, TAIL_WIDTH)] + [TAIL_WIDTH] * (len(tails) - 1)
        # The output tail holds more units than a gain cell's, so it is drawn
        # wider and ends level with them, which lets the loop row sit higher.
        if index == len(chain_names) - 1:
            widths[0] = level_width(kit, tails[0], Mos("XM2T", devices["XM2T"]))
        tail = draw_tail(canvas, kit, units_left, tail_top, tails, tail_bar, widths)
        box_right = max(right, tail.x1)

        # The reference current enters at the diode's own drain, so the gate
        # bus along the tails carries gate current only.
        if diode:
            net = devices[diode]["nets"][0]
            tie_diode(canvas, tail, net, tail_bar, tail_top + 0.4)
            for name, left, right_x, y in tail.points["drains"]:
                if name == net:
                    port(canvas, net, 3, (left + right_x) / 2, tail_bar)
                    box_right = max(box_right, right_x + 1.0)

        # sources to tails
        active = [unit for unit in pair.units if unit.slot != "D"]
        tail_left, tail_right = tail.points["drains"][0][1:3]
        for unit, strip in ((active[0], 0), (active[-1], -1)):
            sx = min(max(unit.strips[strip], tail_left + 0.5), tail_right - 0.5)
            canvas.via(3, sx, tail_bar)
            strap(canvas, sx, tail_bar, axis)
        if index == 0:
            drains = {net: (a, b, y) for net, a, b, y in tail.points["drains"]}
            sources = {net: (a, b, y) for net, a, b, y in cancel.points["sources"]}
            for net, level_y in ((cancel_top.source, mid_low), (cancel_bottom.source, mid_high)):
                a, b, y = drains[net]
                sa, sb, sy = sources[net]
                sx = (sa + sb) / 2
                dx = a + 0.5
                canvas.via(3, dx, tail_bar)
                strap(canvas, dx, tail_bar, level_y, width=0.4)
                canvas.hwire(4, sx - 0.2, dx + 0.2, level_y, 0.4)
                strap(canvas, sx, level_y, axis, width=0.4)

            # degeneration resistor
            w0 = um(devices["XR0"]["params"]["w"])
            l0 = snap(um(devices["XR0"]["params"]["l"]))
            r_x = tail.x1 + 1.5
            r_centre = tail_top - 0.5 - 0.28 - l0 / 2
            placed_r, r_right = draw_resistors(canvas, kit, r_x, r_centre, [(rppd_key(w0, l0), w0, l0)])
            resistor = placed_r[0]
            upper_net = tails[-1].drain
            lower_net = [net for net in devices["XR0"]["nets"][:2] if net != upper_net][0]
            a, b, y = drains[upper_net]
            canvas.hwire(3, b - 0.2, resistor["x"] + 0.25, tail_bar, 0.5)
            canvas.vwire(3, resistor["x"], resistor["high"], tail_bar, 0.5)
            canvas.stack(resistor["x"], resistor["high"], 1, 3)
            a, b, y = drains[lower_net]
            lowest_bar = tail.points["bars"][lower_net][-1]
            canvas.stack(resistor["x"], resistor["low"], 1, 4)
            y_low = min(tail.y0, resistor["low"]) - 0.5
            canvas.vwire(4, resistor["x"], y_low - 0.2, resistor["low"], 0.4)
            canvas.hwire(4, a + 1.5, resistor["x"] + 0.2, y_low, 0.4)
            canvas.via(3, a + 1.5, lowest_bar)
            strap(canvas, a + 1.5, y_low, lowest_bar, width=0.4)
            box_right = max(box_right, r_right)
            tail_bottom = y_low - 0.5
        else:
            tail_bottom = tail.y0

        # loads, inside the ring beside the pair where the tail is wider
        load_top = load_p if devices[load_p]["nets"][1] == top.drain else load_n
        load_bottom = load_n if load_top == load_p else load_p
        # The input stage keeps its loads clear of the Metal4 source jogs of the
        # cancelling pair, which the loads' supply straps would cross.
        load_x = (box_right if index == 0 else right) + 1.0
        loads_right = draw_loads(canvas, kit, devices, load_x, axis, load_top, load_bottom,
                                 bar_top, bar_bottom, "VDD", "VSS")
        box_right = max(box_right, loads_right)

        # gate link from the previous stage
        for name, bar_y in (("gate_top", bar_top), ("gate_bottom", bar_bottom)):
            left_x, right_x, bus_y = pair.points[name]
            link_gate(canvas, junction, bar_y, bus_y, left_x, vias=4 if index == 0 else 1)

        # tap ring
        ring = tap_ring(canvas, kit, units_left - 1.4, tail_bottom - 1.5, box_right + 0.8,
                              bar_top + 2.3)
        ground_sources(canvas, kit, tail, ring[1])
        for unit, bus_y in pair.points["dummy_bars"]:
            if unit is pair.units[0]:
                canvas.metal(1, ring[0] + 0.3, bus_y - 0.13, unit.x + 0.3, bus_y + 0.13)
            elif index == 0:
                canvas.metal(1, unit.x + unit.width - 0.3, bus_y - 0.13, tap_x + 0.3, bus_y + 0.13)
            else:
                canvas.metal(1, unit.x + unit.width - 0.3, bus_y - 0.13, ring[2] - 0.3, bus_y + 0.13)
        if index == 0:
            canvas.place(kit.ptap(0.62, ring[3] - 0.62 - (bar_bottom + 0.6)), tap_x, bar_bottom + 0.6)
            canvas.metal(1, tap_x + 0.1, bar_bottom + 0.7, tap_x + 0.52, ring[3] - 0.3)
        # Ties every 1.5 um and a Metal4 sheet down to the rail keep every
        # tail's source within a fraction of a millivolt of its diode's.
        ties = int((ring[2] - ring[0] - 2.0) / 1.5) + 1
        for tie in range(ties):
            canvas.stack(ring[0] + 1.0 + tie * 1.5, ring[1] + 0.31, 1, 4)
        canvas.to_rail("VSS", ring[0] + 0.7, ring[0] + 1.3 + (ties - 1) * 1.5, ring[1] + 0.31,
                       ring[1] + 0.31)

        # bias bus
        for net, a, b, y in tail.points["gates"]:
            igm_spans.append((net, a, b, y))

        # neutralisation
        levels = (pair.points["gate_top"][2], pair.points["gate_bottom"][2], bar_top, bar_bottom)
        neutralise(canvas, kit, devices, pair, (top.gate, bottom.gate, top.drain, bottom.drain),
                   levels)

        # The lower drain bar of a gain cell is widened downwards, away from
        # the vias above it, because the upper one sees about 1 fF more to
        # the VSS ring just above it. The input pair's bars are long enough
        # that the extra width would overdo it.
        lower_width = 0.5 if index == 0 else LOWER_BAR_WIDTH
        canvas.hwire(3, units_left, ring[2] + 0.5, bar_top, 0.5)
        canvas.metal(3, units_left, bar_bottom + 0.25 - lower_width, ring[2] + 0.5, bar_bottom + 0.25)
        x = ring[2] + (2.4 if index >= len(chain_names) - 2 else 0.0)
        previous_end = ring[2] + 0.5
        incoming_top = top.drain
        drops[index] = ring

    # output ports
    out_top, out_bottom = top.drain, bottom.drain
    canvas.hwire(3, previous_end, x + 1.0, bar_top, 0.5)
    canvas.hwire(3, previous_end, x + 1.0, bar_bottom, 0.5)
    port(canvas, out_top, 3, x + 0.5, bar_top)
    port(canvas, out_bottom, 3, x + 0.5, bar_bottom)
    chain_right = x + 1.0

    # bias buses
    by_net = {}
    for net, a, b, y in igm_spans:
        lo, hi, _ = by_net.get(net, (a, b, y))
        by_net[net] = (min(lo, a), max(hi, b), y)
    for net, (a, b, y) in by_net.items():
        canvas.hwire(2, a, b, y, 0.26)
    igm_bus = by_net["IGM"]

    row_one_top = canvas.cell.bounding_box()[1][1]
    row_one_bottom = min(ring[1] for ring in drops.values())
    canvas.rails["VDD"] = row_one_top + 1.0 + VDD_WIDTH / 2
    canvas.rails["VSS"] = row_one_bottom - 1.0 - VSS_WIDTH / 2

    # ---------------------------------------------------------------- offset loop
    igm_drop = drops[len(chain_names) - 2][2] + 1.2
    canvas.hwire(2, igm_bus[1] - 0.3, igm_drop, igm_bus[2], 0.26)
    filter_bank = draw_filter(canvas, kit, devices, drops[0][0] + 1.0, tail_top - 0.8)
    loop = draw_offset_loop(canvas, kit, devices, canvas.rails["VSS"] - VSS_WIDTH / 2,
                            (out_top, out_bottom),
                            igm_drop, vcm_x, vcm_top, chain_right, filter_bank)

    # drops between the rows
    jog_y = canvas.rails["VSS"] - VSS_WIDTH / 2 - 0.8
    canvas.stack(igm_drop, igm_bus[2], 2, 5)
    canvas.vwire(5, igm_drop, jog_y - 0.3, igm_bus[2], 0.6)
    canvas.hwire(5, loop["igm"][0] - 0.3, igm_drop + 0.3, jog_y, 0.6)
    canvas.vwire(5, loop["igm"][0], loop["igm"][1], jog_y + 0.3, 0.6)
    # Both drops run from the upper bar level down, so OUTP and OUTN carry
    # the same length of Metal5.
    for (x_end, y_end), bar_y in zip(loop["outs"], (bar_top, bar_bottom)):
        canvas.hwire(3, chain_right - 1.0, x_end + 0.3, bar_y, 0.5)
        canvas.stack(x_end, bar_y, 3, 5)
        canvas.vwire(5, x_end, y_end, bar_top + 0.3, 0.6)

    # rails
    right_edge = max(chain_right, loop["right"]) + 3.0
    canvas.rails["VDD2"] = loop["bottom"] - 2.0
    widths = {"VDD": VDD_WIDTH, "VSS": VSS_WIDTH, "VDD2": 2.0}
    for rail in ("VDD", "VSS", "VDD2"):
        canvas.hwire(4, 0, right_edge, canvas.rails[rail], widths[rail])
    canvas.finish_rails()

    # The loads of all six cells hang on the VDD rail, so it is doubled on
    # Metal5 along its whole length.
    canvas.hwire(5, 0, right_edge, canvas.rails["VDD"], VDD_WIDTH)
    for step in (-2.0, -1.0, 0.0, 1.0, 2.0):
        canvas.via_row(4, 1.4, right_edge - 1.4, canvas.rails["VDD"] + step)
    for x_edge in (0.6, right_edge - 0.6):
        canvas.vwire(5, x_edge, canvas.rails["VDD2"] - 1.0, canvas.rails["VDD"] + 1.0, 1.0)
        for rail in ("VDD", "VDD2"):
            for step in (-0.5, 0.0, 0.5):
                canvas.via(4, x_edge, canvas.rails[rail] + step)
    port(canvas, "VDD", 4, right_edge / 2, canvas.rails["VDD"])
    port(canvas, "VSS", 4, right_edge / 2, canvas.rails["VSS"])
    return canvas



def tie_diode(canvas, block, net, y_bar, y_gate):
    """Drain bar of a diode-connected device down to its own gate bus."""
    for name, left, right, y in block.points["drains"]:
        if name == net:
            x = right + 0.6
            canvas.hwire(3, right - 0.3, x + 0.25, y_bar, 0.5)
            canvas.vwire(3, x, y_gate - 0.2, y_bar + 0.25, 0.5)
            canvas.hwire(2, right - 0.3, x + 0.2, y_gate, 0.26)
            canvas.stack(x, y_gate, 2, 3)


def draw_filter(canvas, kit, devices, x, y_top):
    """Filter capacitor squares in a line below y_top, with their TopMetal1 bus underneath."""
    plates = []
    for key, w, l in cap_pieces(devices["XCF"]):
        cap = draw_cap(canvas, kit, key, w, x, y_top - l)
        plates.append(cap)
        x = cap["x1"] + 0.8 + 0.6
    bus_y = plates[0]["y0"] - 2.6
    for cap in plates:
        tx0, ty0, tx1, ty1 = cap["tm"]
        canvas.metal(6, (tx0 + tx1) / 2 - 0.85, bus_y - 0.85, (tx0 + tx1) / 2 + 0.85, ty0 + 1.0)
    for left, right in zip(plates, plates[1:]):
        canvas.metal(5, left["x1"] - 0.3, left["y0"], right["x0"] + 0.3, left["y1"])
    first, last = plates[0]["tm"], plates[-1]["tm"]
    canvas.hwire(6, (first[0] + first[2]) / 2 - 0.85, (last[0] + last[2]) / 2 + 0.85, bus_y, 1.7)
    offp, offn = devices["XCF"]["nets"][:2]
    port(canvas, offn, 5, plates[0]["x0"] + 1.0, (plates[0]["y0"] + plates[0]["y1"]) / 2)
    port(canvas, offp, 6, (first[0] + first[2]) / 2, bus_y)
    return {"plates": plates, "bus_y": bus_y}


def draw_offset_loop(canvas, kit, devices, y_top, outs, igm_drop, vcm_x, vcm_top,
                     chain_right, filter_bank):
    """Second row: vcm reference, filter resistors, loop amplifier, sense."""
    out_top, out_bottom = outs
    sense_top = "XRSP" if devices["XRSP"]["nets"][0] == out_top else "XRSN"
    sense_bottom = "XRSN" if sense_top == "XRSP" else "XRSP"
    top, bottom = stage_sides(devices, ("XMFA", "XMFB"), devices[sense_top]["nets"][1])
    load_top = "XRLP" if devices["XRLP"]["nets"][1] == top.drain else "XRLN"
    load_bottom = "XRLN" if load_top == "XRLP" else "XRLP"
    filters = {}
    for name, device in devices.items():
        if name.startswith("XRF"):
            filters.setdefault(name[:4], []).append(name)
    chain_top = [key for key, names in filters.items()
                 if any(devices[name]["nets"][0] == top.drain for name in names)][0]
    chain_bottom = [key for key in filters if key != chain_top][0]

    # heights
    lengths = [segments(devices[name], LONGEST[name[:4]])[2] for name in filters[chain_top]]
    lengths += [segments(devices[sense_top], LONGEST["XRSP"])[2],
                segments(devices[load_top], LONGEST["XRLP"])[2]]
    H = snap(max(top.finger / 2 + 1.2, max(lengths) / 2 + 1.3))
    axis = snap(y_top - H - 2.5)
    bar_top, bar_bottom = axis + H, axis - H
    tail_top = bar_bottom - 4.0
    tail_bar = tail_top + 1.2
    x = 4.0

    # vcm reference
    cc_key, cc_w, cc_l = cap_pieces(devices["XCC"])[0]
    reference = draw_cap(canvas, kit, cc_key, cc_w, x, axis - cc_l / 2)
    canvas.stack(x + cc_w / 2, reference["y1"] - 0.5, 4, 5)
    canvas.to_rail("VSS", x + cc_w / 2 - 0.3, x + cc_w / 2 + 0.3, reference["y1"] - 0.5,
                   reference["y1"] - 0.5)
    cc_land = (x + cc_w / 2, reference["y0"] - 1.6)
    top_plate_to(canvas, reference, cc_land[0], cc_land[1])
    x = reference["x1"] + 1.0
    rc_w = um(devices["XRC"]["params"]["w"])
    rc_l = snap(um(devices["XRC"]["params"]["l"]))
    placed, x = draw_resistors(canvas, kit, x, axis, [(rppd_key(rc_w, rc_l), rc_w, rc_l)])
    rc = placed[0]
    canvas.stack(rc["x"], rc["high"], 1, 4)
    canvas.to_rail("VDD2", rc["x"] - 0.3, rc["x"] + 0.3, rc["high"], rc["high"])
    canvas.stack(rc["x"], rc["low"], 1, 2)
    x += 1.5

    # The filter resistors sit under the last filter square, so that both
    # plates reach their chain ends by straight drops and the loop amplifier
    # comes close to the sense resistors. Wiring on the sense nodes loads the
    # outputs through the sense resistors (about 2 MHz at ss_cold for 15 fF).
    plates = filter_bank["plates"]
    bus_y = filter_bank["bus_y"]
    offp, offn = devices["XCF"]["nets"][:2]
    x = max(x, plates[-1]["x0"] + 1.0)

    # filter resistors
    stripes = []
    for name in sorted(filters[chain_bottom], reverse=True):
        stripes += segments(devices[name], LONGEST[name[:4]])[0]
    placed_bottom, x = draw_resistors(canvas, kit, x, axis, stripes)
    stripes = []
    for name in sorted(filters[chain_top]):
        stripes += segments(devices[name], LONGEST[name[:4]])[0]
    placed_top, x = draw_resistors(canvas, kit, x, axis, stripes)
    ends_bottom = chain(canvas, list(reversed(placed_bottom)), first_low=True)
    ends_top = chain(canvas, placed_top, first_low=False)
    canvas.stack(ends_bottom[0][0], ends_bottom[0][1], 1, 3)
    canvas.vwire(3, ends_bottom[0][0], bar_bottom, ends_bottom[0][1], 0.38)
    canvas.stack(ends_top[0][0], ends_top[0][1], 1, 3)
    canvas.vwire(3, ends_top[0][0], ends_top[0][1], bar_top, 0.38)
    end_n = ends_top[1] if devices[sorted(filters[chain_top])[-1]]["nets"][1] == offn else ends_bottom[1]
    end_p = ends_bottom[1] if end_n is ends_top[1] else ends_top[1]
    canvas.stack(end_n[0], end_n[1], 1, 5)
    canvas.vwire(5, end_n[0], end_n[1] - 0.3, plates[0]["y0"] + 0.3, 0.6)
    canvas.stack(end_p[0], end_p[1], 1, 4)
    land_y = end_p[1] - 1.6 if end_p[1] < axis else end_p[1] + 1.6
    canvas.vwire(4, end_p[0], min(end_p[1], land_y), max(end_p[1], land_y), 0.4)
    canvas.stack(end_p[0], land_y, 4, 6)
    canvas.vwire(6, end_p[0], min(land_y, bus_y) - 0.85, max(land_y, bus_y) + 0.85, 1.7)
    centre = (plates[-1]["tm"][0] + plates[-1]["tm"][2]) / 2
    canvas.hwire(6, min(end_p[0], centre) - 0.85, max(end_p[0], centre) + 0.85, bus_y, 1.7)
    x += 0.6

    # loop loads
    canvas.hwire(3, placed_bottom[0]["x"] - 0.5, x + 0.5, bar_bottom, 0.5)
    canvas.hwire(3, placed_bottom[0]["x"] - 0.5, x + 0.5, bar_top, 0.5)
    x = draw_loads(canvas, kit, devices, x, axis, load_top, load_bottom, bar_top, bar_bottom,
                   "VDD2", "VSS")
    igm_x = x + 1.0
    x += 3.0

    # loop pair and bias diodes
    pair = draw_pair(canvas, kit, x + 1.4, axis, top, bottom, bar_top, bar_bottom)
    canvas.hwire(3, placed_bottom[0]["x"] - 0.5, pair.x1, bar_top, 0.5)
    canvas.hwire(3, placed_bottom[0]["x"] - 0.5, pair.x1, bar_bottom, 0.5)
    order = ["XMFT", "XMC"]
    tails = [Mos(name, devices[name]) for name in order]
    widths = [12.0, 12.0]

    # The bias diodes sit beside the loop pair, inside the height that the
    # long loads set, so the row is no taller than its resistors.
    heights = []
    for mos, width in zip(tails, widths):
        probe = Unit(kit, mos.double, 0, 0, False)
        count = len(mos.folded)
        per_row = min(count, max(1, int((width + UNIT_GAP) / (probe.width + UNIT_GAP))))
        rows = int(math.ceil(count / per_row))
        heights.append(rows * (probe.height + 2.4) + 1.0)
    tail_top = snap(axis + max(heights) / 2 - 1.0)
    tail_bar = tail_top + 1.2
    tap_x = pair.x1 + 0.6
    junction = tap_x + 0.62 + 1.0
    tail = draw_tail(canvas, kit, junction + 2.4, tail_top, tails, tail_bar, widths)
    gates = {mos.name: entry for mos, entry in zip(tails, tail.points["gates"])}
    drains = {mos.name: entry for mos, entry in zip(tails, tail.points["drains"])}
    canvas.hwire(2, igm_x, gates["XMC"][2], tail_top + 0.4, 0.26)
    canvas.stack(igm_x, tail_top + 0.4, 2, 5)
    left, right = drains["XMFT"][1:3]
    sources = pair.points["sources"][0]
    canvas.hwire(4, sources[2] - 0.3, left + 0.7, axis, 0.6)
    canvas.via(3, left + 0.5, tail_bar)
    strap(canvas, left + 0.5, axis, tail_bar)
    ring = tap_ring(canvas, kit, pair.x0 - 1.4, min(tail.y0, bar_bottom) - 1.5, tail.x1 + 2.4,
                    bar_top + 0.8)
    ground_sources(canvas, kit, tail, ring[1])
    canvas.place(kit.ptap(0.62, ring[3] - ring[1] - 1.24), tap_x, ring[1] + 0.62)
    canvas.metal(1, tap_x + 0.1, ring[1] + 0.3, tap_x + 0.52, ring[3] - 0.3)
    for unit, bus in pair.points["dummy_bars"]:
        if unit is pair.units[0]:
            canvas.metal(1, ring[0] + 0.3, bus - 0.13, unit.x + 0.3, bus + 0.13)
        else:
            canvas.metal(1, unit.x + unit.width - 0.3, bus - 0.13, tap_x + 0.3, bus + 0.13)
    for offset in (1.0, ring[2] - ring[0] - 1.0):
        canvas.stack(ring[0] + offset, ring[3] - 0.31, 1, 4)
        canvas.to_rail("VSS", ring[0] + offset - 0.3, ring[0] + offset + 0.3, ring[3] - 0.31,
                       ring[3] - 0.31)

    # vcm bus
    vcm_y = ring[1] - 1.5
    xmc_left, xmc_right, xmc_bar = drains["XMC"][1:]
    canvas.via(3, xmc_left + 1.0, xmc_bar)
    strap(canvas, xmc_left + 1.0, vcm_y, xmc_bar, width=0.4)
    canvas.stack(xmc_left + 1.0, vcm_y, 2, 4)
    canvas.hwire(2, vcm_x, xmc_left + 1.2, vcm_y, 0.4)
    canvas.stack(vcm_x, vcm_y, 2, 5)
    canvas.vwire(5, vcm_x, vcm_y - 0.3, vcm_top + 0.3, 0.6)
    canvas.vwire(2, rc["x"], vcm_y, rc["low"], 0.4)
    canvas.stack(cc_land[0], vcm_y, 2, 5)
    canvas.vwire(5, cc_land[0], vcm_y, cc_land[1], 0.62)

    # sense resistors
    x = max(ring[2] + 3.0, igm_drop + 2.0, chain_right + 1.0)
    stripes_top = segments(devices[sense_top], LONGEST["XRSP"])[0]
    stripes_bottom = segments(devices[sense_bottom], LONGEST["XRSP"])[0]
    placed_st, x = draw_resistors(canvas, kit, x, axis, stripes_top)
    placed_sb, x = draw_resistors(canvas, kit, x + 6.0, axis, stripes_bottom)
    ends_st = chain(canvas, placed_st, first_low=False)
    ends_sb = chain(canvas, placed_sb, first_low=False)
    canvas.stack(ends_st[1][0], ends_st[1][1], 1, 3)
    canvas.vwire(3, ends_st[1][0], ends_st[1][1], bar_top, 0.38)
    canvas.stack(ends_sb[1][0], ends_sb[1][1], 1, 3)
    canvas.vwire(3, ends_sb[1][0], bar_bottom, ends_sb[1][1], 0.38)
    canvas.hwire(3, junction - 0.25, ends_st[1][0], bar_top, 0.5)
    canvas.hwire(3, junction - 0.25, ends_sb[1][0], bar_bottom, 0.5)
    for name, bar_y in (("gate_top", bar_top), ("gate_bottom", bar_bottom)):
        left_x, right_x, bus_y = pair.points[name]
        link_gate(canvas, junction, bar_y, bus_y, right_x)
    for end in (ends_st[0], ends_sb[0]):
        canvas.stack(end[0], end[1], 1, 5)

    return {"right": x, "bottom": vcm_y - 1.0, "outs": (ends_st[0], ends_sb[0]),
            "igm": (igm_x, tail_top + 0.4), "top": axis + H}



# =============================================================================
# wiring balance of the extracted netlist
# =============================================================================

def chain_pairs(devices):
    pairs = [(devices["XCIP"]["nets"][1], devices["XCIN"]["nets"][1])]
    for index in range(1, 7):
        pairs.append(tuple(devices["XM%d%s" % (index, side)]["nets"][0] for side in "AB"))
    return pairs


def balance(path):
    """Print the worst P/N difference and coupling of extracted capacitance on the chain nodes."""
    pairs = chain_pairs(read_devices(SCHEMATIC))
    wire_balance(path, pairs, "chain_wiring_ff")
    wire_coupling(path, pairs)


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--balance":
        balance(sys.argv[2] if len(sys.argv) > 2 else os.environ["SIGNOFF_NETLIST"])
    else:
        main()
