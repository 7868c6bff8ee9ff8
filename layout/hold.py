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
    "NWell": (31, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "prBoundary": (189, 4),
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


def mos(canvas, kind, x, y, w, l, ng=1):
    """Place a transistor with its active's lower left at (x, y), its gates joined by a bar above."""
    canvas.place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
    pitch = l + 0.38
    top = y + w / ng
    gates = [x + 0.34 + l / 2 + k * pitch for k in range(ng)]
    for gate in gates:
        canvas.box("GatPoly", gate - l / 2, top, gate + l / 2, top + 0.3)
        canvas.via("GatPoly", "Metal1", gate, top + 0.37)
    canvas.hline("Metal1", gates[0] - 0.145, gates[-1] + 0.145, top + 0.37, 0.21)
    strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
    return {"strips": strips, "gates": gates, "bottom": y, "top": top, "bar": top + 0.37}


def rails(canvas, width, height, ties):
    canvas.pin("vss", 0, 0, width, RAIL, "Metal1")
    canvas.pin("vdd", 0, height - RAIL, width, height, "Metal1")
    for x in ties["ptap1"]:
        canvas.place("ptap1", x, RAIL / 2 - 0.39)
    for x in ties["ntap1"]:
        canvas.place("ntap1", x, height - RAIL / 2 - 0.39, w="1u", l="0.78u")
    canvas.box("prBoundary", 0, 0, width, height)


# THE CELL
HEIGHT = 24.0
WIDTH = 49.5
CAP = 18.2


def draw(layout):
    canvas = Canvas(layout, "hold")
    n_y = 3.0
    p_y = HEIGHT - 6.0

    # LOOP GATES
    gates = {}
    for name, x in (("os", 1.0), ("cm", 3.0)):
        gates[name + "_n"] = mos(canvas, "nmos", x, n_y, 1.0, 0.5)
        gates[name + "_p"] = mos(canvas, "pmos", x, p_y, 2.0, 0.5)
    canvas.box("NWell", 0.5, p_y - 0.6, 5.2, HEIGHT - 0.15)
    for name in ("os", "cm"):
        for strip in range(2):
            x = gates[name + "_n"]["strips"][strip]
            canvas.via("Metal1", "Metal2", x, n_y + 0.5)
            canvas.via("Metal1", "Metal2", x, p_y + 1.0)
            canvas.vline("Metal2", x, n_y + 0.5, p_y + 1.0)

    # GATE LINES TO THE TOP EDGE
    for bar_y, net, x in ((gates["os_n"]["bar"], "loop", 5.6), (gates["os_p"]["bar"], "loopb", 6.2)):
        canvas.hline("Metal1", gates["os_n"]["gates"][0], x + 0.145, bar_y, 0.21)
        canvas.via("Metal1", "Metal2", x, bar_y)
        canvas.vline("Metal2", x, bar_y, HEIGHT - 1.0)
        canvas.pin(net, x - 0.15, HEIGHT - 1.0, x + 0.15, HEIGHT)

    # INPUTS
    middle = HEIGHT / 2
    a1out = gates["os_n"]["strips"][0]
    canvas.hline("Metal2", 0.5, a1out, middle - 1.0)
    canvas.pin("a1out", 0, middle - 1.15, 0.5, middle - 0.85)
    a2out = gates["cm_n"]["strips"][0]
    canvas.via("Metal2", "Metal3", a2out, middle - 2.0)
    canvas.hline("Metal3", 0.3, a2out, middle - 2.0)
    canvas.via("Metal2", "Metal3", 0.3, middle - 2.0)
    canvas.pin("a2out", 0, middle - 2.15, 0.5, middle - 1.85)

    # HOLD CAPACITORS
    # The bottom plates are vss and lie under each top plate, so the lines to cos and ccm run
    # under the other capacitor on Metal3 with grounded Metal5 above them.
    cap_y = (HEIGHT - CAP) / 2
    lines = {"cos": middle + 1.5, "ccm": middle - 3.5}
    for net, strip, cap_x in (("cos", gates["os_n"]["strips"][1], 8.0),
                              ("ccm", gates["cm_n"]["strips"][1], 29.8)):
        canvas.place("cmim", cap_x, cap_y, w=f"{CAP}u", l=f"{CAP}u")
        canvas.box("Metal5", cap_x - 0.6, 0.2, cap_x + CAP + 0.6, cap_y)
        canvas.via("Metal1", "Metal5", cap_x + CAP / 2, 0.8, columns=20, rows=2)
        contact = cap_x - 1.26
        y = lines[net]
        canvas.via("Metal2", "TopMetal1", contact, y, columns=2, rows=2)
        canvas.hline("TopMetal1", contact, cap_x + 1.0, y, 1.64)
        canvas.via("Metal2", "Metal3", strip, y)
        canvas.hline("Metal3", strip, WIDTH - 0.3, y)
        canvas.via("Metal2", "Metal3", WIDTH - 0.3, y)
        canvas.pin(net, WIDTH - 0.5, y - 0.15, WIDTH, y + 0.15)

    rails(canvas, WIDTH, HEIGHT, {"ptap1": [1.0, 3.0, 5.0], "ntap1": [2.0]})
    return canvas.cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write(f"build/gds/{cell.name}.gds")
