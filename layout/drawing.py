import os
import sys

import klayout.db as db

root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(root, "python"))
sys.path.append(os.path.join(root, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0), "prBoundary": (189, 4),
}

RAIL = 1.6
WIRE = 0.2
GAP = 0.42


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

    def stack(self, bottom, top, x, y, columns=1):
        """A via stack whose inner metals are padded to their minimum area."""
        self.via(bottom, top, x, y, columns=columns)
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        half = 0.145 + 0.205 * (columns - 1)
        for layer in order[order.index(bottom) + 1:order.index(top)]:
            self.box(layer, x - half, y - 0.3, x + half, y + 0.3)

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
    """Metal2 drops into horizontal Metal3 tracks in channels between the rows, Metal4 between channels.

    A slot may hold several nets whose spans do not overlap. Every wire is kept with its net, and
    check() lists any two nets closer than the metal space, before DRC and LVS are run.
    """

    def __init__(self, canvas, height):
        self.canvas = canvas
        self.height = height
        self.tracks = {}
        self.slots = {}
        self.spans = {}
        self.wires = []
        self.sides = {}
        self.landings = {}

    def wire(self, layer, x1, y1, x2, y2, net):
        self.wires.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))

    def channel(self, name, top, slots):
        for k, slot in enumerate(slots):
            for net in slot.split():
                self.tracks[name, net] = top - 0.25 - 0.5 * k
                self.slots[name, net] = k
        return top - 0.5 * len(slots)

    def reach(self, channel, net, x):
        low, high = self.spans.get((channel, net), (x, x))
        self.spans[channel, net] = (min(low, x), max(high, x))

    def via(self, bottom, top, x, y, net):
        self.canvas.via(bottom, top, x, y)
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        for layer in order[order.index(bottom):order.index(top) + 1]:
            if layer != "Metal1":
                self.wire(layer, x - 0.145, y - 0.1, x + 0.145, y + 0.1, net)

    def vline(self, layer, x, y1, y2, net):
        self.canvas.vline(layer, x, y1, y2)
        self.wire(layer, x - 0.1, y1, x + 0.1, y2, net)

    def drop(self, x, y, channel, net):
        self.via("Metal1", "Metal2", x, y, net)
        if (channel, net) not in self.tracks and net in ("vdd", "vss"):
            rail = RAIL / 2 if net == "vss" else self.height - RAIL / 2
            self.vline("Metal2", x, y, rail, net)
            self.via("Metal1", "Metal2", x, rail, net)
            return
        track = self.tracks[channel, net]
        self.sides.setdefault((channel, net), set()).add("above" if y > track else "below")
        self.vline("Metal2", x, y, track, net)
        self.reach(channel, net, x)
        landed = self.landings.setdefault((channel, net), [])
        for other in landed:
            if abs(other - x) < 0.45:
                self.canvas.hline("Metal2", min(x, other) - 0.145, max(x, other) + 0.145, track)
                return
        landed.append(x)
        self.via("Metal2", "Metal3", x, track, net)

    def join(self, net, x, channels, reach_y=None):
        ys = [self.tracks[channel, net] for channel in channels]
        if reach_y is not None:
            ys.append(reach_y)
        for rail_net, rail in (("vss", RAIL / 2), ("vdd", self.height - RAIL / 2)):
            if net == rail_net:
                ys.append(rail)
                self.via("Metal1", "Metal4", x, rail, net)
                self.canvas.vline("Metal3", x, rail - 0.3, rail + 0.3, 0.29)
        self.vline("Metal4", x, min(ys), max(ys), net)
        for channel in channels:
            self.via("Metal3", "Metal4", x, self.tracks[channel, net], net)
            self.reach(channel, net, x)

    def left_pin(self, channel, net):
        y = self.tracks[channel, net]
        self.via("Metal2", "Metal3", 0.35, y, net)
        self.canvas.pin(net, 0, y - 0.1, 0.8, y + 0.1)
        self.wire("Metal2", 0, y - 0.1, 0.8, y + 0.1, net)
        self.reach(channel, net, 0.35)

    def right_pin(self, channel, net, width):
        y = self.tracks[channel, net]
        self.via("Metal2", "Metal3", width - 0.35, y, net)
        self.canvas.pin(net, width - 0.8, y - 0.1, width, y + 0.1)
        self.wire("Metal2", width - 0.8, y - 0.1, width, y + 0.1, net)
        self.reach(channel, net, width - 0.35)

    def top_pin(self, channels, net, x):
        top = self.height - 0.6
        self.join(net, x, channels, top)
        self.via("Metal2", "Metal4", x, top, net)
        self.canvas.vline("Metal3", x, top - 0.25, top + 0.25, 0.29)
        self.canvas.pin(net, x - 0.1, self.height - 1.0, x + 0.1, self.height)
        self.wire("Metal2", x - 0.1, self.height - 1.0, x + 0.1, self.height, net)

    def finish(self):
        for (channel, net), (low, high) in self.spans.items():
            low, high = min(low - 0.145, (low + high) / 2 - 0.36), max(high + 0.145, (low + high) / 2 + 0.36)
            self.canvas.hline("Metal3", low, high, self.tracks[channel, net])
            self.wire("Metal3", low, self.tracks[channel, net] - 0.1, high, self.tracks[channel, net] + 0.1, net)
        clashes = self.check()
        if clashes:
            raise ValueError("wires of different nets too close: " + "; ".join(str(c) for c in clashes))

    def check(self):
        clashes = []
        for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
            wires = sorted((w for w in self.wires if w[0] == layer), key=lambda w: w[1])
            for i, first in enumerate(wires):
                for second in wires[i + 1:]:
                    if second[1] >= first[3] + 0.21:
                        break
                    if first[5] == second[5]:
                        continue
                    if second[2] < first[4] + 0.21 and first[2] < second[4] + 0.21:
                        clashes.append((layer, first[5], [round(v, 2) for v in first[1:5]],
                                        second[5], [round(v, 2) for v in second[1:5]]))
        return clashes


def row(canvas, wiring, kind, x, y, devices, gate_side, sd_channel, gate_channel):
    """Place (drain, gate, source, w, l) devices left to right; a dummy has one net on all three."""
    for drain, gate, source, w, l in devices:
        device = mos(canvas, kind, x, y, w, l, gate_side)
        if drain == gate == source:
            strip_low, strip_high = sorted((y + w / 2, device["bar"]))
            for strip in device["strips"]:
                canvas.vline("Metal1", strip, strip_low, strip_high, 0.16)
            canvas.hline("Metal1", device["strips"][0] - 0.08, device["strips"][1] + 0.08,
                         device["bar"], 0.21)
        else:
            wiring.drop(device["gate"], device["bar"], gate_channel, gate)
        for strip, net in zip(device["strips"], (drain, source)):
            wiring.drop(strip, device["far"], sd_channel, net)
        x += device["width"] + GAP
    return x


def resistor(canvas, wiring, kind, x, y, length, ends, channel):
    """A horizontal segment whose body runs from x to x + length, its top edge at y."""
    canvas.place(kind, x, y, 270, w="0.5u", l=f"{length}u")
    heads = [(x - 0.28, y - 0.25), (x + length + 0.28, y - 0.25)]
    for (head_x, head_y), net in zip(heads, ends):
        if net:
            wiring.drop(head_x, head_y, channel, net)
    return heads


def rails(canvas, width, height, ties):
    canvas.pin("vss", 0, 0, width, RAIL, "Metal1")
    canvas.pin("vdd", 0, height - RAIL, width, height, "Metal1")
    for x in ties["ptap1"]:
        canvas.place("ptap1", x, RAIL / 2 - 0.39)
    for x in ties["ntap1"]:
        canvas.place("ntap1", x, height - RAIL / 2 - 0.39, w="1u", l="0.78u")
    canvas.box("prBoundary", 0, 0, width, height)


# OUTPUT
def write_gds(draw):
    """Draws one cell into its own layout, writes build/gds/CELL.gds under the project's root and gives the cell's box in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, f"{cell.name}.gds"))
    return cell.dbbox()
