import os
import sys

import klayout.db as db

root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(root, "python"))
sys.path.append(os.path.join(root, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401

LIBRARY = db.Library.library_by_name("SG13_dev")
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "prBoundary": (189, 4),
}

RAIL = 1.6
WIRE = 0.2


# DRAWING HELPERS
class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, name, x, y, rotation=0, **params):
        device = self.layout.create_cell(name, "SG13_dev", params)
        transform = db.DCplxTrans(1, rotation, False, x, y)
        self.cell.insert(db.DCellInstArray(device.cell_index(), transform))
        return device.dbbox().transformed(transform)

    def via(self, bottom, top, x, y, columns=1, rows=1, **more):
        self.place("via_stack", x, y, b_layer=bottom, t_layer=top,
                   vn_columns=columns, vn_rows=rows, **more)

    def hline(self, layer, x1, x2, y, width=WIRE):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def pin(self, net, x1, y1, x2, y2, layer="Metal2"):
        self.box(layer, x1, y1, x2, y2)
        self.box(layer + ".pin", x1, y1, x2, y2)
        index = self.layout.layer(*LAYERS[layer + ".text"])
        self.cell.shapes(index).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def mos(canvas, kind, x, y, w, l, gate_side):
    """Place a one-finger transistor with its active's lower left at (x, y) and its gate contact on one side."""
    canvas.place(kind, x, y, w=f"{w}u", l=f"{l}u", ng="1")
    gate = x + 0.34 + l / 2
    if gate_side == "top":
        edge, step = y + w, 1
    else:
        edge, step = y, -1
    canvas.box("GatPoly", gate - l / 2, edge, gate + l / 2, edge + 0.3 * step)
    bar = edge + 0.37 * step
    canvas.via("GatPoly", "Metal1", gate, bar)
    canvas.hline("Metal1", gate - 0.25, gate + 0.25, bar, 0.21)
    far = y + (w - min(0.25, w / 2) if gate_side == "bottom" else min(0.25, w / 2))
    return {"strips": [x + 0.15, x + l + 0.53], "gate": gate, "bar": bar, "far": far,
            "width": l + 0.68}


class Wiring:
    """Metal2 drops into horizontal Metal3 tracks, one track a net in each channel."""

    def __init__(self, canvas, height):
        self.canvas = canvas
        self.height = height
        self.tracks = {}
        self.spans = {}

    def channel(self, name, top, nets):
        for k, net in enumerate(nets):
            self.tracks[name, net] = top - 0.25 - 0.5 * k

    def reach(self, channel, net, x):
        low, high = self.spans.get((channel, net), (x, x))
        self.spans[channel, net] = (min(low, x), max(high, x))

    def drop(self, x, y, channel, net):
        canvas = self.canvas
        canvas.via("Metal1", "Metal2", x, y)
        if net == "vss":
            canvas.vline("Metal2", x, RAIL / 2, y)
            canvas.via("Metal1", "Metal2", x, RAIL / 2)
            return
        if net == "vdd":
            canvas.vline("Metal2", x, y, self.height - RAIL / 2)
            canvas.via("Metal1", "Metal2", x, self.height - RAIL / 2)
            return
        track = self.tracks[channel, net]
        canvas.vline("Metal2", x, y, track)
        canvas.via("Metal2", "Metal3", x, track)
        self.reach(channel, net, x)

    def join(self, net, x, channels):
        ys = [self.tracks[channel, net] for channel in channels]
        self.canvas.vline("Metal4", x, min(ys), max(ys))
        for channel in channels:
            self.canvas.via("Metal3", "Metal4", x, self.tracks[channel, net])
            self.reach(channel, net, x)

    def left_pin(self, channel, net):
        y = self.tracks[channel, net]
        self.canvas.via("Metal2", "Metal3", 0.35, y)
        self.canvas.pin(net, 0, y - 0.1, 0.8, y + 0.1)
        self.reach(channel, net, 0.35)

    def right_pin(self, channel, net, width):
        y = self.tracks[channel, net]
        self.canvas.via("Metal2", "Metal3", width - 0.35, y)
        self.canvas.pin(net, width - 0.8, y - 0.1, width, y + 0.1)
        self.reach(channel, net, width - 0.35)

    def top_pin(self, channel, net, x):
        y = self.tracks[channel, net]
        self.canvas.via("Metal3", "Metal4", x, y)
        self.canvas.vline("Metal4", x, y, self.height - 0.6)
        self.canvas.via("Metal2", "Metal4", x, self.height - 0.6)
        self.canvas.vline("Metal3", x, self.height - 0.85, self.height - 0.35, 0.29)
        self.canvas.pin(net, x - 0.1, self.height - 1.0, x + 0.1, self.height)
        self.reach(channel, net, x)

    def finish(self):
        for (channel, net), (low, high) in self.spans.items():
            if high > low:
                self.canvas.hline("Metal3", low - 0.145, high + 0.145, self.tracks[channel, net])


def row(canvas, wiring, kind, x, y, devices, gate_side, sd_channel, gate_channel):
    """Place (drain, gate, source, w, l) devices left to right; a dummy has one net on all three."""
    for drain, gate, source, w, l in devices:
        device = mos(canvas, kind, x, y, w, l, gate_side)
        if drain == gate == source:
            strip_low, strip_high = sorted((y, device["bar"]))
            for strip in device["strips"]:
                canvas.vline("Metal1", strip, strip_low, strip_high, 0.16)
            canvas.hline("Metal1", device["strips"][0] - 0.08, device["strips"][1] + 0.08,
                         device["bar"], 0.21)
        else:
            canvas.via("Metal1", "Metal2", device["gate"], device["bar"])
            wiring.drop(device["gate"], device["bar"], gate_channel, gate)
        for strip, net in zip(device["strips"], (drain, source)):
            wiring.drop(strip, device["far"], sd_channel, net)
        x += device["width"] + GAP
    return x


def rails(canvas, width, height, ties):
    canvas.pin("vss", 0, 0, width, RAIL, "Metal1")
    canvas.pin("vdd", 0, height - RAIL, width, height, "Metal1")
    for x in ties["ptap1"]:
        canvas.place("ptap1", x, RAIL / 2 - 0.39)
    for x in ties["ntap1"]:
        canvas.place("ntap1", x, height - RAIL / 2 - 0.39, w="1u", l="0.78u")
    canvas.box("prBoundary", 0, 0, width, height)


# THE CELL
HEIGHT = 25.0
GAP = 0.42
SEGMENT = 24.0

N_ROW = [
    ("inp", "sense", "op", 1.0, 0.5),
    ("inm", "sense", "vcm", 1.0, 0.5),
    ("inp", "follow", "vbias", 1.0, 0.5),
    ("inm", "follow", "fb", 1.0, 0.5),
    ("vss", "vss", "vss", 0.5, 1.0),
    ("x1", "inp", "s1", 0.5, 1.0),
    ("out", "inm", "s2", 0.5, 1.0),
    ("out", "inm", "s2", 0.5, 1.0),
    ("x1", "inp", "s1", 0.5, 1.0),
    ("vss", "vss", "vss", 0.5, 1.0),
    ("vss", "vss", "vss", 0.5, 2.0),
    ("s1", "vbn", "vss", 0.5, 2.0),
    ("s2", "vbn", "vss", 0.5, 2.0),
    ("s2", "vbn", "vss", 0.5, 2.0),
    ("s1", "vbn", "vss", 0.5, 2.0),
    ("vss", "vss", "vss", 0.5, 2.0),
    ("s1", "follow", "s2", 1.0, 0.13),
]
P_ROW = [
    ("inp", "senseb", "op", 2.0, 0.5),
    ("inm", "senseb", "vcm", 2.0, 0.5),
    ("inp", "followb", "vbias", 2.0, 0.5),
    ("inm", "followb", "fb", 2.0, 0.5),
    ("vdd", "vdd", "vdd", 1.0, 2.0),
    ("x1", "x1", "vdd", 1.0, 2.0),
    ("out", "x1", "vdd", 1.0, 2.0),
    ("out", "x1", "vdd", 1.0, 2.0),
    ("x1", "x1", "vdd", 1.0, 2.0),
    ("vdd", "vdd", "vdd", 1.0, 2.0),
]


def draw(layout):
    canvas = Canvas(layout, "ota_a2")
    wiring = Wiring(canvas, HEIGHT)

    # CHANNELS
    wiring.channel("low", 9.6, ["op", "vcm", "vbias", "fb", "inp", "inm", "x1", "out", "s2", "s1"])
    wiring.channel("gates", 15.95, ["senseb", "followb", "x1", "sense", "follow", "inp", "inm", "vbn"])
    wiring.channel("high", 23.05, ["op", "vcm", "vbias", "fb", "inp", "inm", "x1", "out"])

    # DEVICES
    n_end = row(canvas, wiring, "nmos", 1.2, 10.1, N_ROW, "top", "low", "gates")
    p_end = row(canvas, wiring, "pmos", 1.2, 16.6, P_ROW, "bottom", "high", "gates")
    width = max(n_end, p_end, 1.2 + SEGMENT + 1.8) + 0.8
    canvas.box("NWell", 0.9, 16.0, p_end, HEIGHT - 0.15)
    canvas.box("pSD", 1.0, 16.3, p_end - 0.2, 18.9)

    # DEGENERATION
    # Two equal rhigh segments in series, folded at their right ends.
    ends = {}
    for net, x, y in (("s1", 2.2, 2.8), ("s2", 1.2, 4.4)):
        canvas.place("rhigh", x, y, 270, w="0.5u", l=f"{SEGMENT}u")
        ends[net] = (x - 0.28, y - 0.25)
        ends[net + "_fold"] = (x + SEGMENT + 0.28, y - 0.25)
    (x1, y1), (x2, y2) = ends["s1_fold"], ends["s2_fold"]
    canvas.vline("Metal1", x1, y1 - 0.13, y2 + 0.13, 0.46)
    canvas.hline("Metal1", x2 - 0.23, x1, y2, 0.26)
    for net in ("s1", "s2"):
        wiring.drop(*ends[net], "low", net)

    # JOINS AND PINS
    for k, net in enumerate(["op", "vcm", "vbias", "fb", "out", "inp", "inm", "x1"]):
        wiring.join(net, 1.0 + 0.55 * k, ["low", "gates", "high"] if k > 4 else ["low", "high"])
    for net in ("op", "vcm", "vbias", "fb"):
        wiring.left_pin("low", net)
    wiring.left_pin("gates", "vbn")
    wiring.right_pin("high", "out", width)
    for k, net in enumerate(["sense", "senseb", "follow", "followb"]):
        wiring.top_pin("gates", net, 5.4 + 0.55 * k)
    wiring.finish()

    rails(canvas, width, HEIGHT, {"ptap1": [0.5 + 3.0 * k for k in range(int(width / 3))],
                                  "ntap1": [2.5 + 3.0 * k for k in range(int((p_end - 4.0) / 3))]})
    return canvas.cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write(f"build/gds/{cell.name}.gds")
