# =============================================================================
# draw.py  PCells, wiring and labels shared by the layout scripts
# =============================================================================

import json
import math
import os
import re
import subprocess

GRID = 0.005

# ---------------------------------------------------------------- layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {level: (layer, 25) for level, (layer, _) in METAL.items()}

# The kit's filler keeps out of datatype 23 of each layer.
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
NOFILL_TILE   = 390.0   # GFil.i allows 400 um
NOFILL_GAP    = 0.5

# ---------------------------------------------------------------- rules
VIA_SIZE = 0.19
VIA_PITCH = 0.48
PAD = 0.38
STRIP = 0.21
MIM_MAX_AREA = 5625.0
RES_GAP = 0.45
UNIT_GAP = 0.6


# =============================================================================
# PCell generation, run inside KLayout
# =============================================================================

def generate_pcells(spec_path, gds_path):
    import pya
    with open(spec_path) as handle:
        spec = json.load(handle)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    for name, (kind, params) in sorted(spec.items()):
        pcell = layout.create_cell(kind, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError("PCell %s %s was not generated" % (kind, params))
        holder = layout.create_cell(name)
        holder.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
        holder.flatten(True)
    layout.write(gds_path)


if "pcell_spec" in globals():
    generate_pcells(globals()["pcell_spec"], globals()["pcell_gds"])
    raise SystemExit(0)


# =============================================================================
# schematic
# =============================================================================

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise ValueError("cannot read value %r" % text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_devices(path):
    devices = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].split(";")[0].rstrip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1]
        nets = positional[:-1]
        values = {key.lower(): parse_value(value) for key, value in params.items()}
        devices[words[0]] = {"model": model, "nets": nets, "params": values}
    return devices


def um(value):
    return round(value * 1e6, 4)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# =============================================================================
# drawing
# =============================================================================

class Canvas:

    def __init__(self, gdstk, name):
        self.gdstk = gdstk
        self.cell = gdstk.Cell(name)
        self.rails = {}
        self.requests = []

    def to_rail(self, rail, x0, x1, y_low, y_high):
        self.requests.append((rail, x0, x1, y_low, y_high))

    def finish_rails(self):
        for rail, x0, x1, y_low, y_high in self.requests:
            y = self.rails[rail]
            self.metal(4, x0, min(y_low, y), x1, max(y_high, y))

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            return
        self.cell.add(self.gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.rect(METAL[level], x0, y0, x1, y1)

    def hwire(self, level, x0, x1, y, width):
        self.metal(level, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, level, x, y0, y1, width):
        self.metal(level, x - width / 2, y0, x + width / 2, y1)

    def via(self, level, x, y):
        size = 0.42 if level == 5 else VIA_SIZE
        self.rect(VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high, pad=PAD):
        for level in range(low, high + 1):
            size = pad
            if level == 5 and high == 6:
                size = max(pad, 0.62)
            if level == 6:
                size = 1.7
            self.metal(level, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for level in range(low, high):
            self.via(level, x, y)

    def stack_row(self, x, y, low, high, count):
        """Via stack with count vias a level in a row along x, centred on x."""
        span = (count - 1) * VIA_PITCH
        for level in range(low, high + 1):
            self.metal(level, x - span / 2 - PAD / 2, y - PAD / 2, x + span / 2 + PAD / 2, y + PAD / 2)
        for level in range(low, high):
            for index in range(count):
                self.via(level, x - span / 2 + index * VIA_PITCH, y)

    def via_column(self, level, x, y0, y1):
        count = max(1, int((y1 - y0 - 0.1 - VIA_SIZE) / VIA_PITCH) + 1)
        span = (count - 1) * VIA_PITCH
        start = (y0 + y1) / 2 - span / 2
        for index in range(count):
            self.via(level, x, start + index * VIA_PITCH)

    def via_row(self, level, x0, x1, y):
        count = max(1, int((x1 - x0 - 0.1 - VIA_SIZE) / VIA_PITCH) + 1)
        span = (count - 1) * VIA_PITCH
        start = (x0 + x1) / 2 - span / 2
        for index in range(count):
            self.via(level, start + index * VIA_PITCH, y)

    def place(self, cell, x, y):
        self.cell.add(self.gdstk.Reference(cell, (snap(x), snap(y))))

    def label(self, text, level, x, y):
        self.rect(PIN[level], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.add(self.gdstk.Label(text, (snap(x), snap(y)), layer=PIN[level][0], texttype=PIN[level][1]))


class Kit:
    """PCells by key, with the geometry read back from the generated GDS."""

    def __init__(self, gdstk, path, keys):
        self.gdstk = gdstk
        self.keys = keys
        self.missing = {}
        library = gdstk.read_gds(path) if os.path.exists(path) else None
        self.cells = {cell.name: cell for cell in library.cells} if library else {}

    def cell(self, key):
        if key not in self.cells:
            self.missing[key] = self.keys[key]
            self.cells[key] = self.gdstk.Cell(key)
        return self.cells[key]

    def ptap(self, w, l):
        key = ptap_key(snap(w), snap(l))
        self.keys.setdefault(key, ("ptap1", {"w": param(snap(w)), "l": param(snap(l))}))
        return self.cell(key)

    def boxes(self, key, layer):
        found = []
        for polygon in self.cells[key].polygons:
            if (polygon.layer, polygon.datatype) == layer:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
        return sorted(found)


def mos_key(w, l, ng):
    return "nmos_w%g_l%g_ng%d" % (w, l, ng)


def rppd_key(w, l):
    return "rppd_w%g_l%g" % (w, l)


def cmim_key(w, l):
    return "cmim_w%g_l%g" % (w, l)


def ptap_key(w, l):
    return "ptap_w%g_l%g" % (w, l)


def param(value):
    return "%gu" % value


# =============================================================================
# devices as units
# =============================================================================

class Mos:
    """One schematic transistor split into units of ng_unit fingers."""

    def __init__(self, name, device):
        self.name = name
        drain, gate, source, _ = device["nets"]
        self.drain, self.gate, self.source = drain, gate, source
        p = device["params"]
        self.w, self.l = um(p["w"]), um(p["l"])
        self.ng = int(round(p.get("ng", 1)))
        self.finger = snap(self.w / self.ng)
        self.ng_unit = 2 if self.ng % 2 == 0 else 1
        self.units = self.ng // self.ng_unit
        self.key = mos_key(snap(self.finger * self.ng_unit), self.l, self.ng_unit)

        # grounded devices: two-finger units and a single finger for an odd count
        self.double = mos_key(snap(self.finger * 2), self.l, 2)
        self.single = mos_key(self.finger, self.l, 1)
        self.folded = [self.double] * (self.ng // 2) + [self.single] * (self.ng % 2)


class Unit:
    """Placed unit: strips are source (even) and drain (odd) Metal1 columns."""

    def __init__(self, kit, key, x, y, flip):
        self.key, self.x, self.y, self.flip = key, x, y, flip
        activ = [box for box in kit.boxes(key, ACTIV)]
        body = max(activ, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        self.width = body[2] - body[0]
        self.height = body[3] - body[1]
        self.strips = [x + (box[0] + box[2]) / 2 for box in kit.boxes(key, METAL[1])]
        self.fingers = [(x + box[0], x + box[2]) for box in kit.boxes(key, POLY)]

    @property
    def top(self):
        return self.y + self.height

    def gate_side(self, offset):
        """y of a level beyond the gate end of the fingers."""
        return self.top + offset if not self.flip else self.y - offset


def draw_unit(canvas, kit, unit, drain_to=None, source_mode="m4", dummy=False):
    """Draw one unit with its gate bar; drains run on Metal3 to drain_to."""
    canvas.place(kit.cell(unit.key), unit.x, unit.y)
    y0, y1 = unit.y, unit.top
    first, last = unit.fingers[0][0], unit.fingers[-1][1]

    # gate bar
    if not unit.flip:
        poly = (y1 + 0.18, y1 + 0.55)
        bar = (y1 + 0.27, y1 + 0.53)
    else:
        poly = (y0 - 0.55, y0 - 0.18)
        bar = (y0 - 0.53, y0 - 0.27)
    canvas.rect(POLY, first, poly[0], last, poly[1])
    count = max(1, int((last - first - 0.1) / 0.36))
    span = (count - 1) * 0.36
    centre = (poly[0] + poly[1]) / 2
    for index in range(count):
        cx = (first + last) / 2 - span / 2 + index * 0.36
        canvas.rect(CONT, cx - 0.08, centre - 0.08, cx + 0.08, centre + 0.08)
    if dummy:
        canvas.metal(1, unit.x, bar[0], unit.x + unit.width, bar[1])
    else:
        canvas.metal(1, first, bar[0], last, bar[1])

    if dummy:
        for x in unit.strips:
            if not unit.flip:
                canvas.metal(1, x - 0.08, y0, x + 0.08, bar[1])
            else:
                canvas.metal(1, x - 0.08, bar[0], x + 0.08, y1)
        return

    canvas.metal(2, first, bar[0], last, bar[1])
    canvas.via_row(1, first, last, (bar[0] + bar[1]) / 2)

    # Drains leave on Metal3 from a short stack at the gate end and sources
    # through one stack in the middle, so that no upper metal runs along the
    # fingers and adds drain-to-source capacitance.
    for index, x in enumerate(unit.strips):
        if index % 2 == 1:
            end = (y1 - 1.0, y1) if not unit.flip else (y0, y0 + 1.0)
            for level in (1, 2):
                canvas.metal(level, x - STRIP / 2, end[0], x + STRIP / 2, end[1])
            for y in (end[0] + 0.25, end[1] - 0.25):
                canvas.via(1, x, y)
                canvas.via(2, x, y)
            if not unit.flip:
                canvas.metal(3, x - STRIP / 2, end[0], x + STRIP / 2, drain_to + 0.2)
            else:
                canvas.metal(3, x - STRIP / 2, drain_to - 0.2, x + STRIP / 2, end[1])
        elif source_mode == "m4":
            middle = (y0 + y1) / 2
            for level in (1, 2, 3):
                canvas.metal(level, x - STRIP / 2, middle - 0.35, x + STRIP / 2, middle + 0.35)
            for level in (1, 2, 3):
                canvas.via(level, x, middle)


def gate_bus_y(unit):
    return unit.gate_side(0.4)


# =============================================================================
# shared pieces
# =============================================================================

def tap_ring(canvas, kit, x0, y0, x1, y1):
    """ptap ring whose inner edge is the given box."""
    t = 0.62
    left, bottom, right, top = snap(x0 - t), snap(y0 - t), snap(x1 + t), snap(y1 + t)
    horizontal = kit.ptap(right - left, t)
    vertical = kit.ptap(t, top - bottom - 2 * t)
    canvas.place(horizontal, left, bottom)
    canvas.place(horizontal, left, top - t)
    canvas.place(vertical, left, bottom + t)
    canvas.place(vertical, right - t, bottom + t)
    canvas.metal(1, left + 0.1, bottom + 0.1, right - 0.1, bottom + t - 0.1)
    canvas.metal(1, left + 0.1, top - t + 0.1, right - 0.1, top - 0.1)
    canvas.metal(1, left + 0.1, bottom + 0.1, left + t - 0.1, top - 0.1)
    canvas.metal(1, right - t + 0.1, bottom + 0.1, right - 0.1, top - 0.1)
    return (left, bottom, right, top)


def port(canvas, text, level, x, y):
    """Port label on the pin purpose for netgen and on the text purpose for the kit's LVS."""
    canvas.label(text, level, x, y)
    canvas.cell.add(canvas.gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[level][0],
                                       texttype=TEXT[level][1]))


def no_fill_tiled(canvas, x0, y0, x1, y1, layers=NOFILL):
    """No-fill over one box in tiles under NOFILL_TILE a side, NOFILL_GAP apart.

    The kit's DRC merges touching shapes before it measures them, so the
    tiles must not abut. The gap is far narrower than any filler shape.
    """
    columns = max(1, math.ceil((x1 - x0 + NOFILL_GAP) / (NOFILL_TILE + NOFILL_GAP)))
    rows = max(1, math.ceil((y1 - y0 + NOFILL_GAP) / (NOFILL_TILE + NOFILL_GAP)))
    width = (x1 - x0 - (columns - 1) * NOFILL_GAP) / columns
    height = (y1 - y0 - (rows - 1) * NOFILL_GAP) / rows
    for column in range(columns):
        for row in range(rows):
            left = x0 + column * (width + NOFILL_GAP)
            bottom = y0 + row * (height + NOFILL_GAP)
            for layer in layers:
                canvas.rect(layer, left, bottom, left + width, bottom + height)


def strap(canvas, x, y_from, y_to, level=4, width=0.6):
    canvas.vwire(level, x, min(y_from, y_to) - width / 2, max(y_from, y_to) + width / 2, width)


def generate(keys, spec_path, gds_path):
    """Write the PCells named in keys to gds_path, one KLayout run."""
    os.makedirs(os.path.dirname(gds_path), exist_ok=True)
    with open(spec_path, "w") as handle:
        json.dump(keys, handle, indent=1, sort_keys=True)
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                               "ihp-sg13g2", "libs.tech", "klayout")
    subprocess.run(["klayout", "-zz", "-rd", "pcell_spec=" + spec_path, "-rd",
                    "pcell_gds=" + gds_path, "-r", os.path.abspath(__file__)],
                   check=True, env=environment)


def draw_with_pcells(gdstk, draw, devices, keys, spec_path, gds_path):
    """The canvas that draw makes from the kit's PCells.

    A drawing can ask for PCells that keys did not name (tap bars whose
    length follows the placement), so those are generated and it draws again.
    """
    for _ in range(3):
        generate(keys, spec_path, gds_path)
        kit = Kit(gdstk, gds_path, keys)
        canvas = draw(gdstk, kit, devices)
        if not kit.missing:
            return canvas
    raise RuntimeError("PCells still missing: %s" % sorted(kit.missing))


def build_cell(draw, collect_keys, schematic, pcell_spec, pcell_gds, path, blocked_path):
    """Draw a cell from its schematic's sizes and write it and its no-fill copy."""
    import gdstk

    devices = read_devices(schematic)
    canvas = draw_with_pcells(gdstk, draw, devices, collect_keys(devices), pcell_spec, pcell_gds)
    write_cell(gdstk, canvas, path, blocked_path)
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    print("wrote %s, %.2f by %.2f um" % (path, x1 - x0, y1 - y0))


def balance_or_build(pairs, build, argv):
    """--balance [NETLIST] prints the P/N balance and coupling of pairs, anything else builds."""
    if len(argv) > 1 and argv[1] == "--balance":
        netlist = argv[2] if len(argv) > 2 else os.environ["SIGNOFF_NETLIST"]
        wire_balance(netlist, pairs)
        wire_coupling(netlist, pairs)
    else:
        build()


def write_cell(gdstk, canvas, path, blocked_path):
    """Write the cell without its no-fill shapes to path, and with them to blocked_path.

    Magic's rules read the no-fill datatype as obstruction types. Over Activ
    and poly they remove devices, and on the metals they drop most of the
    wiring capacitance, so the cell that signoff extracts carries none and
    the copy for the chip carries all of them.
    """
    blocked = canvas.cell.copy(canvas.cell.name)
    canvas.cell.filter([layer for layer in NOFILL], remove=True)
    for cell, out in ((canvas.cell, path), (blocked, blocked_path)):
        library = gdstk.Library(canvas.cell.name, unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(out)
        print("wrote", out)


# =============================================================================
# rows, resistor banks, capacitors and the routing channel
# =============================================================================

NWELL = (31, 0)
PSD = (14, 0)
TOP_VIA = 5
NO_FILL_ACTIV = NOFILL[0]
NO_FILL_POLY = NOFILL[1]
NO_FILL = NOFILL[2:]
NTAP_WIDTH = 1.0
BUS_PITCH = 0.7
BAR_PITCH = 0.8
PIN_PITCH = 1.2
TRACK_PITCH = 0.9


def device_key(kind, w, l, ng):
    return "%s_w%g_l%g_ng%d" % (kind, w, l, ng)


def ntap_key(w, l):
    return "ntap_w%g_l%g" % (w, l)


def ntap(kit, w, l):
    key = ntap_key(snap(w), snap(l))
    kit.keys.setdefault(key, ("ntap1", {"w": param(snap(w)), "l": param(snap(l))}))
    return kit.cell(key)


def no_fill(canvas, x0, y0, x1, y1, layers=None):
    for layer in layers or NO_FILL:
        canvas.rect(layer, x0, y0, x1, y1)


class Transistor:
    """A schematic MOS drawn as units of unit_fingers fingers each."""

    def __init__(self, name, device, unit_fingers=None):
        self.name = name
        self.drain, self.gate, self.source, self.body = device["nets"][:4]
        self.kind = "pmos" if device["model"].endswith("pmos") else "nmos"
        p = device["params"]
        self.w, self.l = um(p["w"]), um(p["l"])
        self.ng = int(round(p.get("ng", 1)))
        self.finger = snap(self.w / self.ng)
        if unit_fingers is None:
            unit_fingers = 2 if self.ng % 2 == 0 else 1
        if self.ng % unit_fingers:
            raise ValueError("%s: %d fingers do not split into units of %d" % (name, self.ng, unit_fingers))
        self.unit_fingers = unit_fingers
        self.units = self.ng // unit_fingers
        self.key = device_key(self.kind, snap(self.finger * unit_fingers), self.l, unit_fingers)

    def pcell(self):
        return (self.kind, {"w": param(snap(self.finger * self.unit_fingers)), "l": param(self.l),
                            "ng": self.unit_fingers})


def unit_at(kit, key, x, top):
    probe = Unit(kit, key, 0, 0, False)
    unit = Unit(kit, key, x, top - probe.height, False)
    unit.strips = sorted(set(round(s, 4) for s in unit.strips))
    unit.fingers = sorted(set((round(a, 4), round(b, 4)) for a, b in unit.fingers))
    return unit


class Block:
    """A placed group: its box and the pins that the channel joins."""

    def __init__(self, name):
        self.name = name
        self.box = None
        self.pins = []

    def grow(self, x0, y0, x1, y1):
        if self.box is None:
            self.box = [x0, y0, x1, y1]
        else:
            self.box = [min(self.box[0], x0), min(self.box[1], y0),
                        max(self.box[2], x1), max(self.box[3], y1)]


def well_ring(canvas, kit, x0, y0, x1, y1, well):
    """Substrate-tap ring ('p') or n-well ring ('n') whose inner edge is the box."""
    if well == "p":
        return tap_ring(canvas, kit, x0, y0, x1, y1), 0.62
    t = NTAP_WIDTH
    left, bottom, right, top = snap(x0 - t), snap(y0 - t), snap(x1 + t), snap(y1 + t)
    canvas.place(ntap(kit, right - left, t), left, bottom)
    canvas.place(ntap(kit, right - left, t), left, top - t)
    # The side pieces stop short of the corners, where their contacts would
    # come closer than Cnt.b to those of the top and bottom pieces.
    canvas.place(ntap(kit, t, top - bottom - 2 * t - 0.6), left, bottom + t + 0.3)
    canvas.place(ntap(kit, t, top - bottom - 2 * t - 0.6), right - t, bottom + t + 0.3)
    canvas.metal(1, left + 0.05, bottom + 0.05, right - 0.05, bottom + t - 0.05)
    canvas.metal(1, left + 0.05, top - t + 0.05, right - 0.05, top - 0.05)
    canvas.metal(1, left + 0.05, bottom + 0.05, left + t - 0.05, top - 0.05)
    canvas.metal(1, right - t + 0.05, bottom + 0.05, right - 0.05, top - 0.05)
    canvas.rect(NWELL, left - 0.31, bottom - 0.31, right + 0.31, top + 0.31)
    return (left, bottom, right, top), t


def draw_row(canvas, kit, name, x, top, slots, well, exit="right", gate_order=None, drain_order=None,
             bus_pitch=BUS_PITCH, bar_pitch=BAR_PITCH, pin_pitch=PIN_PITCH):
    """One row of units, gates up: gate buses on Metal2, drain bars on Metal4.

    slots holds Transistor objects, one per unit, or ("dummy", key). Every
    unit shares the row's source net, which is also the ring's. Each bus and
    bar leaves the ring on the exit side and ends in a pin of its own.
    """
    block = Block(name)
    units = []
    cursor = x
    for slot in slots:
        key = slot[1] if isinstance(slot, tuple) else slot.key
        unit = unit_at(kit, key, cursor, top)
        unit.device = None if isinstance(slot, tuple) else slot
        units.append(unit)
        cursor += unit.width + UNIT_GAP
    devices = [unit.device for unit in units if unit.device]
    sources = {device.source for device in devices}
    if len(sources) != 1:
        raise ValueError("%s: row with sources %s" % (name, sorted(sources)))
    source = sources.pop()
    gates = gate_order or sorted({device.gate for device in devices})
    drains = drain_order or sorted({device.drain for device in devices})
    gate_y = {net: top + 1.2 + bus_pitch * k for k, net in enumerate(gates)}
    bar_base = top + 1.2 + bus_pitch * (len(gates) - 1) + max(bus_pitch, BUS_PITCH) + 0.3
    drain_y = {net: bar_base + bar_pitch * k for k, net in enumerate(drains)}
    ceiling = bar_base + bar_pitch * (len(drains) - 1) + 0.25

    spans = {}
    middles = []
    for unit in units:
        middle = unit.y + unit.height / 2
        middles.append(middle)
        # A single narrow finger gets a gate bar wide enough for its contact.
        centre = sum(unit.fingers[0]) / 2
        canvas.rect(POLY, centre - 0.3, unit.top + 0.18, centre + 0.3, unit.top + 0.55)
        canvas.metal(1, centre - 0.3, unit.top + 0.27, centre + 0.3, unit.top + 0.53)
        if unit.device is None:
            draw_unit(canvas, kit, unit, dummy=True)
            canvas.stack(unit.strips[0], middle, 1, 4)
            continue
        device = unit.device
        draw_unit(canvas, kit, unit, drain_to=drain_y[device.drain], source_mode="m4")
        canvas.metal(2, centre - 0.3, unit.top + 0.27, centre + 0.3, unit.top + 0.53)
        canvas.vwire(1, centre, unit.top + 0.3, gate_y[device.gate], 0.2)
        canvas.stack(centre, gate_y[device.gate], 1, 2)
        spans.setdefault(("gate", device.gate), []).append(centre)
        for index, strip in enumerate(unit.strips):
            if index % 2 == 1:
                canvas.via(3, strip, drain_y[device.drain])
                spans.setdefault(("drain", device.drain), []).append(strip)

    first, last = units[0], units[-1]
    if well == "n":
        canvas.rect(PSD, first.x - 0.18, min(unit.y for unit in units) - 0.3, last.x + last.width + 0.18,
                    top + 0.3)
    inner = (first.x - 0.9, min(unit.y for unit in units) - 0.9, last.x + last.width + 0.9,
             ceiling + 0.5)
    ring, t = well_ring(canvas, kit, *inner, well)
    source_y = (min(middles) + max(middles)) / 2
    source_half = max(0.35, (max(middles) - min(middles)) / 2 + 0.35)

    # pins beside the ring
    nets = [("gate", net) for net in gates] + [("drain", net) for net in drains] + [("source", source)]
    step = pin_pitch if exit == "right" else -pin_pitch
    start = ring[2] + 1.2 if exit == "right" else ring[0] - 1.2
    for k, (role, net) in enumerate(nets):
        px = snap(start + step * k)
        if role == "gate":
            y = gate_y[net]
            xs = spans[(role, net)] + [px]
            canvas.hwire(2, min(xs) - 0.2, max(xs) + 0.2, y, 0.3)
            block.pins.append((net, px, y, 2))
        elif role == "drain":
            y = drain_y[net]
            xs = spans[(role, net)] + [px]
            canvas.hwire(4, min(xs) - 0.25, max(xs) + 0.25, y, 0.5)
            block.pins.append((net, px, y, 4))
        else:
            y = source_y
            canvas.metal(4, min(first.x, px) - 0.3, y - source_half, max(last.x + last.width, px) + 0.3,
                         y + source_half)
            block.pins.append((net, px, y, 4))
    for side in (ring[0] + t / 2, ring[2] - t / 2):
        canvas.stack(side, source_y, 1, 4)
    block.grow(ring[0] - 0.31, ring[1] - 0.31, ring[2] + 0.31, ring[3] + 0.31)
    ends = [pin[1] for pin in block.pins]
    block.grow(min(ends) - 0.5, ring[1], max(ends) + 0.5, ring[3])
    block.units = units
    block.ring = ring
    block.source = source
    return block


def draw_bank(canvas, kit, name, x, y, resistors, facing="up", dummy=True, dummy_net="VSS"):
    """Vertical rppd stripes, each resistor one stripe or a serpentine.

    resistors is a list of (name, nets, w, l, count). Both ends of every
    resistor come out at its facing end: a serpentine of an even count
    does so by itself, and a single stripe brings its far end back on a
    Metal2 line beside it. Dummy stripes at each end are shorted and tied to
    dummy_net, as a floating dummy stops the operating point of Magic's RC
    netlist.
    """
    block = Block(name)
    stripes = []
    first, last = resistors[0], resistors[-1]
    ends = [("dummy", None, first[2], first[3] / first[4], 1)] if dummy else []
    tail = [("dummy", None, last[2], last[3] / last[4], 1)] if dummy else []
    for resistor in ends + list(resistors) + tail:
        label, nets, w, l, count = resistor
        if label != "dummy" and count % 2 and count != 1:
            raise ValueError("%s: %s needs one stripe or an even count" % (name, label))
        piece = snap(l / count)
        key = rppd_key(w, piece)
        kit.keys.setdefault(key, ("rppd", {"w": param(w), "l": param(piece), "b": 0}))
        group = []
        for _ in range(count):
            canvas.place(kit.cell(key), x + 0.2, y)
            group.append({"x": snap(x + 0.2 + w / 2), "low": y - 0.28, "high": y + piece + 0.28, "w": w})
            x += w + 0.4 + RES_GAP
        if count == 1 and label != "dummy":
            x += 0.8
        stripes.append((label, nets, group))
        block.grow(group[0]["x"] - w / 2 - 0.4, y - 0.8, x - RES_GAP, y + piece + 0.8)
    near = "high" if facing == "up" else "low"
    far = "low" if facing == "up" else "high"
    sign = 1 if facing == "up" else -1
    for label, nets, group in stripes:
        if label == "dummy":
            canvas.vwire(1, group[0]["x"], group[0]["low"], group[0]["high"], 0.3)
            block.pins.append((dummy_net, group[0]["x"], group[0][near], 1))
            continue
        for index in range(1, len(group)):
            end = far if index % 2 == 1 else near
            canvas.hwire(1, group[index - 1]["x"] - 0.15, group[index]["x"] + 0.15, group[index][end], 0.3)
        block.pins.append((nets[0], group[0]["x"], group[0][near], 1))
        last = group[-1]
        if len(group) > 1:
            block.pins.append((nets[1], last["x"], last[near], 1))
            continue
        side = snap(last["x"] + last["w"] / 2 + 0.45)
        canvas.stack(last["x"], last[far], 1, 2)
        canvas.hwire(2, last["x"], side + 0.15, last[far], 0.3)
        tip = last[near] + sign * 1.2
        canvas.vwire(2, side, min(last[far], tip) - 0.15, max(last[far], tip) + 0.15, 0.3)
        block.pins.append((nets[1], side, tip, 2))
        block.grow(side, min(tip, y), side + 0.5, max(tip, y))
    block.stripes = stripes
    return block


def draw_mim(canvas, kit, name, key, side, x, y, nets, facing="down", offset=None):
    """MIM with both plates brought out below (or above) it on Metal5."""
    block = Block(name)
    canvas.place(kit.cell(key), x, y)
    plate = kit.boxes(key, METAL[6])
    a, b, c, d = max(plate, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    top_plate = (x + a, y + b, x + c, y + d)
    offset = side / 4 if offset is None else offset
    top_x = snap(x + side / 2 - offset)
    bottom_x = snap(x + side / 2 + offset)
    if facing == "down":
        land = y - 3.2
        canvas.metal(6, top_x - 0.85, land - 0.85, top_x + 0.85, top_plate[1] + 1.0)
        canvas.vwire(5, bottom_x, land - 0.3, y - 0.3, 0.6)
    else:
        land = y + side + 3.2
        canvas.metal(6, top_x - 0.85, top_plate[3] - 1.0, top_x + 0.85, land + 0.85)
        canvas.vwire(5, bottom_x, y + side + 0.3, land + 0.3, 0.6)
    canvas.stack(top_x, land, 5, 6)
    block.pins.append((nets[0], top_x, land, 5))
    block.pins.append((nets[1], bottom_x, land, 5))
    block.grow(x - 0.6, min(y, land) - 0.9, x + side + 0.6, max(y + side, land) + 0.9)
    return block


def place_block(canvas, block, sub, dx, dy):
    """Place a block drawn in its own cell; returns its pins and box moved."""
    canvas.place(sub.cell, dx, dy)
    pins = [(net, snap(x + dx), snap(y + dy), level) for net, x, y, level in block.pins]
    box = [block.box[0] + dx, block.box[1] + dy, block.box[2] + dx, block.box[3] + dy]
    return pins, box


class Channel:
    """Horizontal Metal4 tracks with Metal3 drops to every pin.

    Pins below the channel reach tracks in its lower half and pins above it
    tracks in its upper half, so drops from the two sides never meet. A net
    with pins on both sides has a track in each half, joined by a bridge
    left of the blocks, or beside its lower pins where route is given a
    place for it. A None in either order is an empty track.
    """

    def __init__(self, y0, lower, upper, widths=None):
        self.y0 = y0
        self.widths = widths or {}
        self.track = {}
        y = y0
        for side, order in (("lower", lower), ("upper", upper)):
            for index, net in enumerate(order):
                net = ("space", index) if net is None else net
                half = self.widths.get(net, 0.4) / 2
                y += half
                self.track[(net, side)] = snap(y + 0.5)
                y += half + TRACK_PITCH - 0.4
            y += 0.6
        self.y1 = y + 1.0

    def route(self, canvas, pins, pairs=(), stubs=None, bridge_x=-2.0, bridges=None):
        by_track = {}
        for net, x, y, level in pins:
            side = "lower" if y < self.y0 else "upper"
            if (net, side) not in self.track:
                raise ValueError("no %s track for net %s" % (side, net))
            by_track.setdefault((net, side), []).append((x, y, level))
        drops = []
        for (net, side), points in by_track.items():
            ty = self.track[(net, side)]
            width = min(0.6, self.widths.get(net, 0.3))
            for x, y, level in points:
                if level < 3:
                    canvas.stack(x, y, level, 3)
                elif level > 3:
                    canvas.stack(x, y, 3, level)
                canvas.vwire(3, x, min(y, ty) - 0.2, max(y, ty) + 0.2, width)
                canvas.stack(x, ty, 3, 4)
                drops.append((net, x, min(y, ty), max(y, ty), width))

        # bridges
        spans = {key: [min(p[0] for p in points), max(p[0] for p in points)]
                 for key, points in by_track.items()}
        shared = sorted({net for net, side in by_track if (net, "lower") in by_track
                         and (net, "upper") in by_track}, key=lambda net: self.track[(net, "lower")])
        self.bridges = {}
        for k, net in enumerate(shared):
            x = snap(bridge_x - 1.2 * k)
            low, high = self.track[(net, "lower")], self.track[(net, "upper")]
            width = min(0.6, self.widths.get(net, 0.3))
            if bridges and net in bridges:
                x = self.free_x(drops, net, bridges[net], low, high, width)
            canvas.vwire(3, x, low - 0.2, high + 0.2, width)
            canvas.stack(x, low, 3, 4)
            canvas.stack(x, high, 3, 4)
            drops.append((net, x, low, high, width))
            for side in ("lower", "upper"):
                spans[(net, side)][0] = min(spans[(net, side)][0], x)
                spans[(net, side)][1] = max(spans[(net, side)][1], x)
            self.bridges[net] = x
        for index, (net, x, y0, y1, width) in enumerate(drops):
            for other, ox, oy0, oy1, owidth in drops[index + 1:]:
                if other != net and abs(ox - x) < (width + owidth) / 2 + 0.45 \
                        and oy0 < y1 + 0.5 and y0 < oy1 + 0.5:
                    raise ValueError("drops of %s and %s collide at x %.2f" % (net, other, x))

        for net, extra in (stubs or {}).items():
            for side in ("lower", "upper"):
                if (net, side) in spans:
                    span = spans[(net, side)]
                    span[0], span[1] = min(span[0], extra[0]), max(span[1], extra[1])
                    break
        for first, second in pairs:
            for side in ("lower", "upper"):
                if (first, side) in spans and (second, side) in spans:
                    a, b = spans[(first, side)], spans[(second, side)]
                    length = max(a[1] - a[0], b[1] - b[0])
                    for span in (a, b):
                        span[1] = span[0] + length
        for (net, side), (a, b) in spans.items():
            canvas.hwire(4, a - 0.4, b + 0.4, self.track[(net, side)], self.widths.get(net, 0.4))
        self.spans = spans
        return spans

    @staticmethod
    def free_x(drops, net, target, y0, y1, width):
        """Nearest x to target where a drop of net from y0 to y1 meets no other drop."""
        for step in range(400):
            for x in (target + 0.2 * step, target - 0.2 * step):
                x = snap(x)
                if all(other == net or abs(ox - x) >= (width + owidth) / 2 + 0.45
                       or oy0 >= y1 + 0.5 or y0 >= oy1 + 0.5
                       for other, ox, oy0, oy1, owidth in drops):
                    return x
        raise ValueError("no room for the bridge of %s near x %.2f" % (net, target))


# =============================================================================
# wiring balance of an extracted netlist
# =============================================================================

def wire_balance(path, pairs, total_name="wiring_ff"):
    """Print the worst P/N difference of extracted capacitance over the pairs."""
    total = {}
    nets = {net for pair in pairs for net in pair}
    wiring = 0.0
    for ends, value in capacitor_lines(path):
        for name in ends:
            if name in nets:
                total[name] = total.get(name, 0.0) + value
                wiring += value
    missing = sorted(nets - set(total))
    if missing:
        raise SystemExit("balance: no extracted capacitance on " + " ".join(missing))
    worst = max(abs(total[a] - total[b]) for a, b in pairs)
    print("pn_mismatch_ff = %.3f" % worst)
    print("%s = %.2f" % (total_name, wiring))
    for a, b in pairs:
        print("* %-6s %7.2f fF  %-6s %7.2f fF" % (a, total[a], b, total[b]))
    return worst


def capacitor_lines(path):
    """Nets and value in fF of every capacitor line of an extracted netlist."""
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].upper().startswith("C"):
                continue
            if len(words) != 4:
                raise SystemExit("capacitance: unreadable capacitor line: " + line.strip())
            text = words[3]
            if len(text) > 1 and text[-1] in "Ff" and text[-2] in "fpnum":
                text = text[:-1]
            yield [net.split(".")[-1] for net in words[1:3]], parse_value(text) * 1e15


def wire_coupling(path, pairs):
    """Print the largest extracted capacitance between the P and N nodes of one pair."""
    coupled = {frozenset(pair): 0.0 for pair in pairs}
    for nets, value in capacitor_lines(path):
        if frozenset(nets) in coupled:
            coupled[frozenset(nets)] += value
    worst = max(coupled.values())
    print("pn_coupling_ff = %.3f" % worst)
    for a, b in pairs:
        print("* %-6s to %-6s %6.2f fF" % (a, b, coupled[frozenset((a, b))]))
    return worst
