# =============================================================================
# rssi.py  layout of the RSSI: followers, low-pass, rectifiers, threshold
# =============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout.draw import (  # noqa: E402
    balance_or_build, build_cell, Canvas, Channel, cmim_key, draw_bank, draw_mim, draw_row,
    MIM_MAX_AREA, no_fill, NO_FILL_ACTIV, NO_FILL_POLY, param, place_block, port, snap,
    Transistor, um)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "rssi.spice")
OUT_DIR = os.path.join(ROOT, "build", "layout")
OUT_GDS = os.path.join(OUT_DIR, "rssi.gds")
OUT_BLOCKED = os.path.join(OUT_DIR, "rssi_nofill.gds")
PCELL_SPEC = os.path.join(OUT_DIR, "rssi_pcells.json")
PCELL_GDS = os.path.join(OUT_DIR, "rssi_pcells.gds")

PAIRS = [("INP", "INN"), ("folp", "foln"), ("bufp", "bufn"), ("lpfap", "lpfan"), ("lpfp", "lpfn")]

# Bottom to top, the tracks of the lower blocks and then those of the upper.
# An empty track (None) keeps the P and N wires of a pair apart.
LOWER = ["VDD", "IB", "nbias", "top", "bot", "mid", "ENVREF", "ENV", None, None, "lpfp", None, None, "lpfn",
         None, None, "bufp", None, None, "bufn", None, None, "folp", None, None, "foln", None, "VSS"]
UPPER = ["VSS", None, "folp", None, None, "foln", None, None, "bufp", None, None, "bufn", None, None, "lpfp",
         None, None, "lpfn", None, None, "mid", "ENV", None, "lpfap", None, None, "lpfan", None, "ENVREF", None,
         "INP", None, None, "INN"]
WIDE = {"VDD": 2.0, "VSS": 2.0}
GAP = 3.0

# Extra room after XCbp, because the facing plates of XCbp and XCbn couple
# bufp to bufn and lpfap to lpfan.
SPREAD = {"XCbp": 6.0}


# =============================================================================
# blocks
# =============================================================================

def mos(devices, name, unit_fingers=None):
    return Transistor(name, devices[name], unit_fingers)


def resistor(devices, name, count):
    device = devices[name]
    return (name, device["nets"][:2], um(device["params"]["w"]), um(device["params"]["l"]), count)


def mim(devices, name):
    device = devices[name]
    w, l = um(device["params"]["w"]), um(device["params"]["l"])
    if w * l > MIM_MAX_AREA or w != l:
        raise ValueError("%s: %g by %g um is not one square MIM" % (name, w, l))
    return cmim_key(w, l), w, device["nets"][:2]


def dummy(transistor):
    return ("dummy", transistor.key)


def rectifier_slots(devices):
    """Replica copies and threshold diode in one interleaved row."""
    replica_p = [mos(devices, "XMrp%d" % k) for k in range(1, 5)]
    replica_n = [mos(devices, "XMrn%d" % k) for k in range(1, 5)]
    diode = mos(devices, "XMcd")
    for device in [diode] + replica_p + replica_n:
        if device.key != diode.key:
            raise ValueError("%s is not drawn from the rectifier unit" % device.name)
    pool = {"rp": [d for d in replica_p for _ in range(d.units)],
            "rn": [d for d in replica_n for _ in range(d.units)], "cd": [diode] * diode.units}
    half = ["cd", "rp", "rn"] * 4 + ["cd"]
    order = half + half[::-1]
    slots = [pool[tag].pop() for tag in order]
    if any(pool.values()):
        raise ValueError("rectifier units left over: %s" % {k: len(v) for k, v in pool.items() if v})
    return [dummy(diode)] + slots + [dummy(diode)]


def signal_slots(devices):
    """Signal pair in common centroid, drawn from the rectifier unit."""
    signal_p, signal_n = mos(devices, "XMsp"), mos(devices, "XMsn")
    if signal_n.key != signal_p.key or mos(devices, "XMcd").key != signal_p.key:
        raise ValueError("the signal pair is not drawn from the rectifier unit")
    if signal_p.units != 2 or signal_n.units != 2:
        raise ValueError("the signal pair needs two units a side")
    return [dummy(signal_p), signal_p, signal_n, signal_n, signal_p, dummy(signal_p)]


def draw(gdstk, kit, devices):
    canvas = Canvas(gdstk, "rssi")
    blocks = {}

    def build(name, function, *args, **kwargs):
        sub = Canvas(gdstk, "rssi_" + name)
        blocks[name] = (function(sub, kit, name, *args, **kwargs), sub)
        return blocks[name][0]

    # lower tier, pins up, the P side mirrored onto the N side
    follower_p, follower_n = mos(devices, "XMfp"), mos(devices, "XMfn")
    source_p, source_n = mos(devices, "XMfsp", 3), mos(devices, "XMfsn", 3)
    build("sources_p", draw_row, 0, 0, [dummy(source_p)] + [source_p] * source_p.units + [dummy(source_p)],
          "n")
    build("follower_p", draw_row, 0, 0, [dummy(follower_p)] + [follower_p] * follower_p.units
          + [dummy(follower_p)], "n")
    build("follower_n", draw_row, 0, 0, [dummy(follower_n)] + [follower_n] * follower_n.units
          + [dummy(follower_n)], "n", exit="left")
    build("sources_n", draw_row, 0, 0, [dummy(source_n)] + [source_n] * source_n.units + [dummy(source_n)],
          "n", exit="left")
    diode, copy = mos(devices, "XMib"), mos(devices, "XMnf")
    build("mirror", draw_row, 0, 0, [dummy(diode), copy, diode, dummy(diode)], "n",
          drain_order=["nbias", "IB"])
    build("signal", draw_row, 0, 0, signal_slots(devices), "n", gate_order=["lpfp", "lpfn"],
          drain_order=["ENV"], bus_pitch=3.0, pin_pitch=3.0)
    build("rectifiers", draw_row, 0, 0, rectifier_slots(devices), "n",
          gate_order=["top", "bot"], drain_order=["ENVREF", "top"])
    sink, threshold_copy = mos(devices, "XMnd", 1), mos(devices, "XMth", 1)
    build("sinks", draw_row, 0, 0, [dummy(sink), sink, threshold_copy, sink, dummy(sink)], "p")
    build("threshold", draw_bank, 0, 0, [resistor(devices, "XRthp", 1), resistor(devices, "XRthn", 1)])
    for name in ("XCls", "XClr"):
        key, side, nets = mim(devices, name)
        build(name, draw_mim, key, side, 0, 0, nets, "up")

    # upper tier, pins down
    for name in ("XCcp", "XCcn", "XCbp", "XCbn"):
        key, side, nets = mim(devices, name)
        build(name, draw_mim, key, side, 0, 0, nets, "down")
    build("bias_resistors", draw_bank, 0, 0,
          [resistor(devices, "XRgp", 10), resistor(devices, "XRgn", 10)], "down")
    build("lowpass_p", draw_bank, 0, 0, [resistor(devices, "XR2p", 1)], "down")
    build("lowpass_n", draw_bank, 0, 0, [resistor(devices, "XR2n", 1)], "down")
    build("return", draw_bank, 0, 0,
          [resistor(devices, "XRbp", 6), resistor(devices, "XRbn", 6)], "down")
    loads = [resistor(devices, name, 10) for name in ("XRlr1", "XRlr2", "XRls", "XRlr3", "XRlr4")]
    build("loads", draw_bank, 0, 0, loads, "down")

    lower = ["sources_p", "follower_p", "follower_n", "sources_n", "mirror", "signal", "rectifiers", "sinks",
             "threshold", "XCls", "XClr"]
    upper = ["XCcp", "XCcn", "bias_resistors", "XCbp", "XCbn", "lowpass_p", "lowpass_n", "return", "loads"]
    channel = Channel(0.0, LOWER, UPPER, WIDE)

    pins = []
    boxes = {}
    x = 0.0
    for name in lower:
        block, sub = blocks[name]
        dx = snap(x - block.box[0])
        dy = snap(-1.0 - block.box[3])
        placed, box = place_block(canvas, block, sub, dx, dy)
        pins += placed
        boxes[name] = box
        x = box[2] + GAP
    lower_right = x
    x = 0.0
    for name in upper:
        block, sub = blocks[name]
        dx = snap(x - block.box[0])
        dy = snap(channel.y1 + 1.0 - block.box[1])
        placed, box = place_block(canvas, block, sub, dx, dy)
        pins += placed
        boxes[name] = box
        x = box[2] + GAP + SPREAD.get(name, 0.0)
    right = max(lower_right, x)

    # channel, the bridges of a pair on either side of its lower pins
    bridges = {}
    for plus, minus in (("folp", "foln"), ("bufp", "bufn"), ("lpfp", "lpfn")):
        bridges[plus] = min(px for name, px, py, _ in pins if name == plus and py < 0) - 2.0
        bridges[minus] = max(px for name, px, py, _ in pins if name == minus and py < 0) + 2.0
    spans = channel.route(canvas, pins, PAIRS, bridges=bridges,
                          stubs={"VDD": (0, right), "VSS": (0, right), "INP": (-2.0, 0), "INN": (-2.0, 0),
                                 "ENV": (0, right), "ENVREF": (0, right), "IB": (0, right)})
    for net in ("INP", "INN"):
        port(canvas, net, 4, spans[(net, "upper")][0], channel.track[(net, "upper")])
    for net in ("ENV", "ENVREF", "IB", "VDD", "VSS"):
        port(canvas, net, 4, spans[(net, "lower")][1], channel.track[(net, "lower")])

    # No-fill on the metals over the whole cell, and on Activ and GatPoly block
    # by block, so that no merged shape passes the 400 um of GFil.i
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    no_fill(canvas, x0, y0, x1, y1)
    for box in boxes.values():
        no_fill(canvas, *box, layers=[NO_FILL_POLY, NO_FILL_ACTIV])
    return canvas


def collect_keys(devices):
    keys = {}
    for name, device in devices.items():
        if device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            for fingers in (1, 2, 3):
                try:
                    transistor = Transistor(name, device, fingers)
                except ValueError:
                    continue
                keys[transistor.key] = transistor.pcell()
        elif device["model"] == "cap_cmim":
            key, side, nets = mim(devices, name)
            keys[key] = ("cmim", {"w": param(side), "l": param(side)})
    return keys


def main():
    build_cell(draw, collect_keys, SCHEMATIC, PCELL_SPEC, PCELL_GDS, OUT_GDS, OUT_BLOCKED)


if __name__ == "__main__":
    balance_or_build(PAIRS, main, sys.argv)
