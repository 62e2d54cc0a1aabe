# =============================================================================
# comparator.py  layout of the continuous comparator with hysteresis
# =============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout.draw import (  # noqa: E402
    balance_or_build, build_cell, Canvas, Channel, draw_row, no_fill, NO_FILL_ACTIV,
    NO_FILL_POLY, place_block, port, snap, Transistor)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "comparator.spice")
OUT_DIR = os.path.join(ROOT, "build", "layout")
OUT_GDS = os.path.join(OUT_DIR, "comparator.gds")
OUT_BLOCKED = os.path.join(OUT_DIR, "comparator_nofill.gds")
PCELL_SPEC = os.path.join(OUT_DIR, "comparator_pcells.json")
PCELL_GDS = os.path.join(OUT_DIR, "comparator_pcells.gds")

PAIRS = [("INP", "INN"), ("left", "right")]
# An empty track (None) keeps the P and N wires of a pair apart.
TRACKS = ["VDD", "IB", "tail", None, "INP", None, "INN", None, "left", None, "right", None, "mirror", "stage2",
          "OUT", "VSS"]
WIDE = {"VDD": 1.2, "VSS": 1.2}
GAP = 3.0


def mos(devices, name, unit_fingers=None):
    return Transistor(name, devices[name], unit_fingers)


def dummy(transistor):
    return ("dummy", transistor.key)


def common_centroid(first, second):
    """ABBA BAAB order of two devices of the same unit count."""
    if first.units != second.units or first.units % 2:
        raise ValueError("%s and %s do not form a common centroid" % (first.name, second.name))
    order = []
    for index in range(first.units):
        order += [first, second] if index % 2 == 0 else [second, first]
    return order


def draw(gdstk, kit, devices):
    canvas = Canvas(gdstk, "comparator")
    blocks = []

    def build(name, *args, **kwargs):
        sub = Canvas(gdstk, "comparator_" + name)
        blocks.append((name, draw_row(sub, kit, name, 0, 0, *args, **kwargs), sub))

    # input pair in its own well on the tail
    plus, minus = mos(devices, "XMinp"), mos(devices, "XMinn")
    build("pair", [dummy(plus)] + common_centroid(plus, minus) + [dummy(plus)], "n",
          gate_order=["INP", "INN"], drain_order=["left", "right"], bus_pitch=3.0, bar_pitch=3.0, pin_pitch=3.0)

    # tail mirror, its diode in the middle
    diode, tail = mos(devices, "XMib"), mos(devices, "XMtail")
    half = tail.units // 2
    build("bias", [dummy(tail)] + [tail] * half + [diode] + [tail] * (tail.units - half) + [dummy(tail)],
          "n", drain_order=["tail", "IB"])

    # diode and cross-coupled loads, mirrored about the middle
    loads = {name: mos(devices, name) for name in ("XMdl", "XMdr", "XMxl", "XMxr")}
    order = [loads["XMdl"], loads["XMxr"], loads["XMxl"], loads["XMdr"]]
    build("loads", [dummy(loads["XMdl"])] + order + [dummy(loads["XMdl"])], "p",
          gate_order=["left", "right"], drain_order=["left", "right"], bus_pitch=3.0, bar_pitch=3.0, pin_pitch=3.0)

    # second stage, its mirror and the output inverter
    stage_left, stage_right, inverter_n = mos(devices, "XMsl"), mos(devices, "XMsr"), mos(devices, "XMon")
    build("second", [dummy(stage_left), stage_left, stage_right, dummy(stage_left), inverter_n], "p",
          gate_order=["left", "right", "stage2"], drain_order=["mirror", "stage2", "OUT"], bus_pitch=3.0,
          pin_pitch=3.0)
    mirror, copy, inverter_p = mos(devices, "XMpm"), mos(devices, "XMps"), mos(devices, "XMop")
    build("mirror", [dummy(mirror), mirror, copy, dummy(mirror), inverter_p], "n",
          gate_order=["mirror", "stage2"], drain_order=["mirror", "stage2", "OUT"])

    channel = Channel(0.0, TRACKS, [], WIDE)
    pins = []
    boxes = []
    x = 0.0
    for name, block, sub in blocks:
        dx = snap(x - block.box[0])
        dy = snap(-1.0 - block.box[3])
        placed, box = place_block(canvas, block, sub, dx, dy)
        pins += placed
        boxes.append(box)
        x = box[2] + GAP
    right = x - GAP
    spans = channel.route(canvas, pins, PAIRS, stubs={"VDD": (0, right), "VSS": (0, right),
                                                      "INP": (-1.0, 0), "INN": (-1.0, 0),
                                                      "IB": (-1.0, 0), "OUT": (0, right)})
    for net in ("INP", "INN", "IB"):
        port(canvas, net, 4, spans[(net, "lower")][0], channel.track[(net, "lower")])
    for net in ("OUT", "VDD", "VSS"):
        port(canvas, net, 4, spans[(net, "lower")][1], channel.track[(net, "lower")])

    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    no_fill(canvas, x0, y0, x1, y1)
    for box in boxes:
        no_fill(canvas, *box, layers=[NO_FILL_POLY, NO_FILL_ACTIV])
    return canvas


def collect_keys(devices):
    keys = {}
    for name, device in devices.items():
        if device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            for fingers in (1, 2):
                try:
                    transistor = Transistor(name, device, fingers)
                except ValueError:
                    continue
                keys[transistor.key] = transistor.pcell()
    return keys


def main():
    build_cell(draw, collect_keys, SCHEMATIC, PCELL_SPEC, PCELL_GDS, OUT_GDS, OUT_BLOCKED)


if __name__ == "__main__":
    balance_or_build(PAIRS, main, sys.argv)
