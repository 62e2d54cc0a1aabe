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
            line = raw.split("$")[0].rstrip()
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
