import os
import sys

import klayout.db as db

root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(root, "python"))
sys.path.append(os.path.join(root, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401
from drawing import write_gds  # noqa: E402

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
PSD = (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}

# ROW GEOMETRY
RAIL = 1.6
N_BOTTOM = 2.0      # nmos active bottom
P_TOP = 2.1         # pmos active top below the cell top, 0.5 um clear of the ntap's buried layer
GAP = 0.62          # active to active, with the gate contact between
PITCH = 0.5         # metal3 tracks


def snap(value):
    return round(value / 0.005) * 0.005


class Cell:
    def __init__(self, layout, name, width, height):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.width = width
        self.height = height
        self.columns = []
        self.verticals = []

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, level, x, y):
        self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def pcell(self, name, x, y, **parameters):
        variant = self.layout.create_cell(name, "SG13_dev", parameters)
        x, y = snap(x), snap(y)
        self.cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))
        return variant

    # RAILS AND TIES
    def rails(self):
        self.box(METAL[1], 0, 0, self.width, RAIL)
        self.box(METAL[1], 0, self.height - RAIL, self.width, self.height)
        count = max(1, int((self.width - 1.0) / 4.0))
        step = (self.width - 1.0) / count
        for k in range(count + 1):
            x = 0.5 + k * step
            self.pcell("ptap1", x - 0.39, 0.4, w="0.78u", l="0.78u")
        self.pin(1, "vss", 0, 0, self.width, RAIL)
        self.pin(1, "vdd", 0, self.height - RAIL, self.width, self.height)

    def pin(self, level, name, x1, y1, x2, y2):
        drawing = METAL[level]
        self.box(drawing, x1, y1, x2, y2)
        self.box((drawing[0], 2), x1, y1, x2, y2)
        index = self.layout.layer(drawing[0], 25)
        self.cell.shapes(index).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    # TRANSISTORS
    def mos(self, kind, x, source, gate, drain, w, l, ng=1):
        """Place one PCell with its active's left edge at x. Its stripes alternate source and drain."""
        nmos = kind == "nmos"
        x = snap(x)
        y = N_BOTTOM if nmos else self.height - P_TOP - w / ng
        variant = self.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
        finger = w / ng
        bottom, top = y, y + finger
        activ = self.layout.layer(*ACTIV)
        right = x + max(s.box.right for s in variant.shapes(activ).each()) * self.layout.dbu
        stripes = sorted({s.box.left for s in variant.shapes(self.layout.layer(*METAL[1])).each()})
        gates = sorted({(s.box.left, s.box.right) for s in variant.shapes(self.layout.layer(*POLY)).each()})

        # source and drain stripes
        for k, left in enumerate(stripes):
            centre = x + (left + 80) * self.layout.dbu
            net = source if k % 2 == 0 else drain
            if net in ("vss", "vdd"):
                if nmos:
                    self.box(METAL[1], centre - 0.08, RAIL - 0.01, centre + 0.08, bottom)
                else:
                    self.box(METAL[1], centre - 0.08, top, centre + 0.08, self.height - RAIL + 0.01)
                continue
            end = top if nmos else bottom
            inward = -1 if nmos else 1
            self.box(METAL[1], centre - 0.105, end, centre + 0.105, end + inward * 0.45)
            self.column(net, centre, end + inward * 0.145, nmos)

        # implant across the gap to the next device
        if not nmos:
            self.box(PSD, x - 0.18, bottom - 0.3, right + GAP + 0.18, top + 0.3)

        # gate strap and contact
        side = 1 if nmos else -1
        edge = top if nmos else bottom
        near, far = edge + side * 0.10, edge + side * 0.40
        for left, gate_right in gates:
            self.box(POLY, x + left * self.layout.dbu, edge, x + gate_right * self.layout.dbu, far)
        contact_x = right + 0.30
        contact_y = edge + side * 0.25
        self.box(POLY, x + gates[0][0] * self.layout.dbu, near, contact_x + 0.15, far)
        self.box(CONT, contact_x - 0.08, contact_y - 0.08, contact_x + 0.08, contact_y + 0.08)
        self.box(METAL[1], contact_x - 0.15, near, contact_x + 0.15, far)
        if gate in ("vss", "vdd"):
            rail = RAIL - 0.01 if nmos else self.height - RAIL + 0.01
            self.box(METAL[1], contact_x - 0.15, near, contact_x + 0.15, rail)
        else:
            self.column(gate, contact_x, contact_y, nmos)
        return right + GAP

    def column(self, net, x, y, nmos):
        self.box(METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.via(1, x, y)
        if not nmos:
            for level in (2, 3):
                self.vertical(net, level, x, y - 0.145, y + 0.60)
                self.via(level, x, y)
        self.columns.append((net, x, y, 2 if nmos else 4))

    # WIRING
    def tracks(self, heights, pins):
        """Join every column to its net's metal3 track and bring the pins out on metal2."""
        spans = {}
        for net, x, y, level in self.columns:
            track = heights[net]
            low, high = min(y, track) - 0.145, max(y, track) + 0.145
            if high - low < 0.75:
                middle = (low + high) / 2
                low, high = middle - 0.375, middle + 0.375
            self.vertical(net, level, x, low, high)
            self.via(level if level == 2 else 3, x, track)
            spans.setdefault(net, []).append(x)
        for net, side, where in pins:
            track = heights[net]
            if side == "left":
                self.via(2, 0.4, track)
                self.pin(2, net, 0, track - 0.12, 0.8, track + 0.12)
                spans[net].append(0.4)
            elif side == "right":
                self.via(2, self.width - 0.4, track)
                self.pin(2, net, self.width - 0.8, track - 0.12, self.width, track + 0.12)
                spans[net].append(self.width - 0.4)
            else:
                self.via(2, where, track)
                self.vertical(net, 2, where, track - 0.145, self.height)
                self.pin(2, net, where - 0.1, self.height - 0.4, where + 0.1, self.height)
                spans[net].append(where)
        drawn = []
        for net, xs in spans.items():
            track = heights[net]
            left, right = min(xs) - 0.15, max(xs) + 0.15
            for other, other_track, other_left, other_right in drawn:
                if abs(track - other_track) < PITCH and left < other_right + 0.3 and other_left < right + 0.3:
                    raise ValueError(f"tracks of {net} and {other} overlap")
            drawn.append((net, track, left, right))
            self.box(METAL[3], left, track - 0.12, right, track + 0.12)

    def vertical(self, net, level, x, low, high):
        """A 0.2 um wide wire along y. One that comes too close to another net's is refused."""
        for other, other_level, other_x, other_low, other_high in self.verticals:
            if other != net and other_level == level and abs(x - other_x) < 0.41:
                if low < other_high + 0.21 and other_low < high + 0.21:
                    raise ValueError(f"metal{level} of {net} and {other} collide at x = {x:.3f} um")
        self.verticals.append((net, level, x, low, high))
        self.box(METAL[level], x - 0.1, low, x + 0.1, high)

    def wells(self, left, right, bottom):
        """The kit derives a buried layer 1 um inside a wide well, so the ties keep clear of its corners."""
        self.box(NWELL, left, bottom, right, self.height - 0.06)
        first, last = left + 1.3, right - 2.3
        count = max(1, int((last - first) / 4.0))
        for k in range(count + 1):
            self.pcell("ntap1", first + k * (last - first) / count, self.height - 1.3, w="1u", l="1u")


def draw(layout):
    width, height = 8.4, 11.0
    gate = Cell(layout, "input_gate", width, height)

    # DEVICES
    # Both switches are cut into 2 um fingers so that the pair stays short.
    gate.mos("nmos", 1.6, "a", "on", "b", 8, 0.3, ng=4)
    gate.mos("pmos", 1.6, "a", "onb", "b", 14, 0.3, ng=7)

    # WIRING
    heights = {"on": 4.5, "a": 5.0, "b": 5.5, "onb": 6.0}
    gate.tracks(heights, [("a", "left", 0), ("b", "right", 0), ("on", "top", 1.15), ("onb", "top", 7.6)])
    gate.wells(0.3, width - 0.3, 5.9)
    gate.rails()
    return gate.cell


if __name__ == "__main__":
    write_gds(draw)
