import os
import sys

import klayout.db as db

root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(root, "python"))
sys.path.append(os.path.join(root, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402, F401

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PSD = (14, 0)

# PITCHES IN NM
BUS_WIDTH = 300
BUS_PITCH = 700
TRACK_WIDTH = 300
TRACK_PITCH = 700
VIA_SIZE = 190
STUB_WIDTH = 300
RAIL_HEIGHT = 2000
ZONE_GAP = 1200
UNIT_GAP = 600
TAP_SIZE = 1000
PIN_LENGTH = 1000

# NETS
LEFT_TRACKS = ["inp", "inm", "refp", "refm", "vbn"]
RIGHT_TRACKS = ["op", "om", "ns", "nr", "na6", "na7", "ccm", "ds", "dr", "vdd", "vss"]
LEFT_PINS = ["inp", "inm", "refp", "refm", "vbn", "vbp"]
RIGHT_PINS = ["op", "om", "cos", "vaux", "ccm"]


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.library = db.Library.library_by_name("SG13_dev")
        self.layers = {}
        self.variants = {}
        self.buses = []

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        self.cell.shapes(self.layer(spec)).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pin(self, net, pin_spec, text_spec, x1, y1, x2, y2):
        self.box(pin_spec, x1, y1, x2, y2)
        self.cell.shapes(self.layer(text_spec)).insert(
            db.Text(net, db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))

    def variant(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            values = [params.get(p.name, p.default) for p in declaration.get_parameters()]
            index = self.library.layout().add_pcell_variant(declaration.id(), values)
            self.variants[key] = self.layout.add_lib_cell(self.library, index)
        return self.layout.cell(self.variants[key])

    def place(self, name, params, trans):
        master = self.variant(name, params)
        self.cell.insert(db.CellInstArray(master.cell_index(), trans))
        return master

    def via1(self, x, y):
        h = VIA_SIZE // 2
        self.box(VIA1, x - h, y - h, x + h, y + h)

    def via2(self, x, y):
        h = VIA_SIZE // 2
        self.box(VIA2, x - h, y - h, x + h, y + h)

    def bus(self, net, y, x1, x2):
        self.buses.append({"net": net, "y": y, "left": x1, "right": x2})

    def stub(self, x, y1, y2):
        self.box(METAL1, x - STUB_WIDTH // 2, y1, x + STUB_WIDTH // 2, y2)


def boxes(layout, cell, spec):
    index = layout.find_layer(*spec)
    found = []
    if index is None:
        return found
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        found.append(iterator.shape().bbox().transformed(iterator.trans()))
        iterator.next()
    return found


def unit(kind, w, l, ng, gate, strips):
    return {"kind": kind, "w": w, "l": l, "ng": ng, "gate": gate, "strips": strips}


def finger_width(u):
    return int(round(float(u["w"].rstrip("u")) * 1000 / u["ng"]))


# TRANSISTOR ROWS
# A row is a line of separate PCell units. Source and drain strips go down on Metal1
# to Metal2 buses below the row, and each unit's gates are strapped in poly and go up
# to buses above it. With side -1 the row is mirrored top to bottom.
def row_extent(units, sd_nets, gate_nets):
    top = max(finger_width(u) for u in units)
    below = 1000 + (len(sd_nets) - 1) * BUS_PITCH + BUS_WIDTH // 2
    above = top + 1400 + (len(gate_nets) - 1) * BUS_PITCH + BUS_WIDTH // 2
    return top, below, above


def mos_row(d, x0, cursor, side, units, sd_nets, gate_nets, tap):
    top, below, above = row_extent(units, sd_nets, gate_nets)
    y0 = cursor - above if side > 0 else cursor - below

    def gy(local):
        return y0 + side * local

    sd_y = {net: gy(-1000 - k * BUS_PITCH) for k, net in enumerate(sd_nets)}
    gate_y = {net: gy(top + 1400 + k * BUS_PITCH) for k, net in enumerate(gate_nets)}
    orientation = db.Trans.R0 if side > 0 else db.Trans.M0

    x = x0
    for u in units:
        params = {"model": "sg13_lv_" + u["kind"], "w": u["w"], "l": u["l"], "ng": u["ng"]}
        master = d.place(u["kind"], params, db.Trans(orientation, x, y0))
        active = max(boxes(d.layout, master, ACTIV), key=lambda b: b.area())
        strips = sorted({(b.left + b.right) // 2 for b in boxes(d.layout, master, METAL1)
                         if b.bottom == active.bottom and b.top == active.top})
        gates = sorted({(b.left, b.right) for b in boxes(d.layout, master, GATPOLY)})
        assert len(strips) == len(u["strips"]) and len(gates) == u["ng"], u

        # source and drain strips
        for net, cx in zip(u["strips"], strips):
            d.stub(x + cx, gy(0), sd_y[net] - side * 200)
            d.via1(x + cx, sd_y[net])

        # gate strap
        height = active.top
        low, high = height + 250, height + 750
        for gl, gr in gates:
            d.box(GATPOLY, x + gl, gy(height), x + gr, gy(low))
            usable = gr - gl - 140
            count = (usable - 160) // 360 + 1
            start = x + gl + 70 + ((usable - 160) - (count - 1) * 360) // 2
            for k in range(count):
                cx = start + k * 360
                d.box(CONT, cx, gy(low + 170), cx + 160, gy(low + 330))
        left, right = x + gates[0][0], x + gates[-1][1]
        d.box(GATPOLY, left, gy(low), right, gy(high))
        d.box(METAL1, left, gy(low), right, gy(high))
        centre = (left + right) // 2
        d.stub(centre, gy(high - 100), gate_y[u["gate"]] + side * 200)
        d.via1(centre, gate_y[u["gate"]])

        x += active.right + UNIT_GAP
    x_end = x - UNIT_GAP

    # substrate or well ties at both ends
    kind, net = tap
    span = [x0, x_end]
    for tx in (x0 - UNIT_GAP - TAP_SIZE - 400, x_end + UNIT_GAP + 400):
        ty = gy(0) if side > 0 else gy(TAP_SIZE)
        d.place(kind, {"w": "1u", "l": "1u"}, db.Trans(tx, ty))
        d.stub(tx + TAP_SIZE // 2, gy(TAP_SIZE // 2), sd_y[net] - side * 200)
        d.via1(tx + TAP_SIZE // 2, sd_y[net])
        span += [tx, tx + TAP_SIZE]

    for net, y in list(sd_y.items()) + list(gate_y.items()):
        d.bus(net, y, min(span), max(span))

    # The kit's deck grows a buried layer from wide NWell, 1 um inside its edge. The
    # well reaches 1.5 um past the ties so that this layer covers theirs without a notch.
    if kind == "ntap1":
        d.box(NWELL, min(span) - 1500, gy(-1500), max(span) + 1500, gy(height + 1500))
        d.box(PSD, x0 - 180, gy(-300), x_end + 180, gy(height + 300))
    return {"right": max(span), "bottom": cursor - above - below, "y0": y0}


# RESISTORS
def rppd(d, x, y, length, rotate=False):
    trans = db.Trans(db.Trans.R90 if rotate else db.Trans.R0, x, y)
    d.place("rppd", {"w": "0.5u", "l": length, "b": 0}, trans)


def load_resistors(d, x0, cursor):
    # Two chains of ten 23.3 um segments side by side, mirrored about the middle
    length = 23300
    pitch = 1400
    sd_nets = ["op", "om", "vdd"]
    yr = cursor - length - 610
    bus_y = {net: yr - 1600 - k * BUS_PITCH for k, net in enumerate(sd_nets)}
    xs = [x0 + 200 + k * pitch for k in range(20)]
    for x in xs:
        rppd(d, x, yr, "23.3u")

    def jumper(i, j, at_top):
        y1, y2 = (yr + length + 130, yr + length + 430) if at_top else (yr - 430, yr - 130)
        d.box(METAL1, xs[i] + 20, y1, xs[j] + 480, y2)

    for k in range(0, 10, 2):
        jumper(k, k + 1, True)
        jumper(10 + k, 11 + k, True)
    for k in range(1, 9, 2):
        jumper(k, k + 1, False)
        jumper(10 + k, 11 + k, False)
    for index, net in ((9, "op"), (10, "om"), (0, "vdd"), (19, "vdd")):
        cx = xs[index] + 250
        d.stub(cx, yr - 280, bus_y[net] - 200)
        d.via1(cx, bus_y[net])
    right = xs[-1] + 700
    for net, y in bus_y.items():
        d.bus(net, y, x0, right)
    return {"right": right, "bottom": bus_y[sd_nets[-1]] - BUS_WIDTH // 2}


def horizontal_resistors(d, x0, cursor, items, sd_nets):
    # Each item is (length, left net, right net), drawn lying down in a line
    yr = cursor - 680
    bus_y = {net: yr - 180 - 1000 - k * BUS_PITCH for k, net in enumerate(sd_nets)}
    x = x0
    for length, left_net, right_net in items:
        nm = int(round(float(length.rstrip("u")) * 1000))
        px = x + nm + 610
        rppd(d, px, yr, length, rotate=True)
        for cx, net in ((px - nm - 280, left_net), (px + 280, right_net)):
            d.stub(cx, yr + 250, bus_y[net] - 200)
            d.via1(cx, bus_y[net])
        x = px + 610 + 1500
    right = x - 1500
    for net, y in bus_y.items():
        d.bus(net, y, x0, right)
    return {"right": right, "bottom": bus_y[sd_nets[-1]] - BUS_WIDTH // 2}


def draw(layout):
    cell = layout.create_cell("preamp")
    d = Drawing(layout, cell)
    x0 = 1000 + len(LEFT_TRACKS) * TRACK_PITCH + 2600
    zones = []
    cursor = -RAIL_HEIGHT - ZONE_GAP

    def nmos(w, l, ng, gate, strips):
        return unit("nmos", w, l, ng, gate, strips)

    def advance(zone):
        nonlocal cursor
        zones.append(zone)
        cursor = zone["bottom"] - ZONE_GAP

    # LOADS
    # M3 and M4 interdigitated as A B B A A B B A, two fingers a unit
    m3 = unit("pmos", "6.8u", "1u", 2, "vbp", ["vdd", "op", "vdd"])
    m4 = unit("pmos", "6.8u", "1u", 2, "vbp", ["vdd", "om", "vdd"])
    dummy = unit("pmos", "6.8u", "1u", 2, "vdd", ["vdd", "vdd", "vdd"])
    units = [dummy, m3, m4, m4, m3, m3, m4, m4, m3, dummy]
    advance(mos_row(d, x0, cursor, 1, units, ["op", "om", "vdd"], ["vbp", "vdd"],
                    ("ntap1", "vdd")))

    advance(load_resistors(d, x0 + 2000, cursor))

    # INPUT PAIRS
    # Two rows of two-finger units, M1 M2 M1r M2r over M2r M1r M2 M1, so both pairs
    # and both outputs share one centroid. The op and om buses swap order between
    # the rows, which evens out their drain wiring.
    def inp(gate, drain, source):
        return nmos("7u", "2u", 2, gate, [source, drain, source])

    m1, m2 = inp("inp", "om", "ns"), inp("inm", "op", "ns")
    m1r, m2r = inp("refp", "op", "nr"), inp("refm", "om", "nr")
    dummy = nmos("7u", "2u", 2, "vss", ["vss", "vss", "vss"])
    gates = ["inp", "inm", "refp", "refm", "vss"]
    advance(mos_row(d, x0, cursor, 1, [dummy, m1, m2, m1r, m2r, dummy],
                    ["om", "op", "ns", "nr", "vss"], gates, ("ptap1", "vss")))
    cursor += ZONE_GAP - 600
    advance(mos_row(d, x0, cursor, -1, [dummy, m2r, m1r, m2, m1, dummy],
                    ["op", "om", "nr", "ns", "vss"], gates, ("ptap1", "vss")))

    # AUXILIARY PAIR
    # M6 and M7 as A B B A, one 2.5 um finger a unit, then the tails xma6 and xma7
    m6 = nmos("2.5u", "2u", 1, "cos", ["na6", "om"])
    m7 = nmos("2.5u", "2u", 1, "vaux", ["na7", "op"])
    dummy_pair = nmos("2.5u", "2u", 1, "vss", ["vss", "vss"])
    ma6 = nmos("1.25u", "1u", 1, "vbn", ["vss", "na6"])
    ma7 = nmos("1.25u", "1u", 1, "vbn", ["vss", "na7"])
    dummy_tail = nmos("1.25u", "1u", 1, "vss", ["vss", "vss"])
    units = [dummy_pair, m6, m7, m7, m6, dummy_pair, dummy_tail, ma6, ma7, dummy_tail]
    advance(mos_row(d, x0, cursor, -1, units, ["op", "om", "na6", "na7", "vss"],
                    ["cos", "vaux", "vbn", "vss"], ("ptap1", "vss")))
    advance(horizontal_resistors(d, x0, cursor, [("19u", "na6", "na7")], ["na6", "na7"]))

    # TAILS
    # xms and xmr in four-finger units, A B B A over B A A B
    ms = nmos("8u", "1u", 4, "vbn", ["vss", "ns", "vss", "ns", "vss"])
    mr = nmos("8u", "1u", 4, "vbn", ["vss", "nr", "vss", "nr", "vss"])
    dummy = nmos("4u", "1u", 2, "vss", ["vss", "vss", "vss"])
    advance(mos_row(d, x0, cursor, 1, [dummy, ms, mr, mr, ms, dummy],
                    ["ns", "nr", "vss"], ["vbn", "vss"], ("ptap1", "vss")))
    cursor += ZONE_GAP - 600
    advance(mos_row(d, x0, cursor, -1, [dummy, mr, ms, ms, mr, dummy],
                    ["nr", "ns", "vss"], ["vbn", "vss"], ("ptap1", "vss")))

    # TRIM
    # xmts and xmtr in two-finger units, A B B A A B over B A A B B A
    mts = nmos("4u", "2u", 2, "ccm", ["ds", "ns", "ds"])
    mtr = nmos("4u", "2u", 2, "ccm", ["dr", "nr", "dr"])
    dummy = nmos("4u", "2u", 2, "vss", ["vss", "vss", "vss"])
    sd_nets = ["ns", "nr", "ds", "dr", "vss"]
    advance(mos_row(d, x0, cursor, 1, [dummy, mts, mtr, mtr, mts, mts, mtr, dummy],
                    sd_nets, ["ccm", "vss"], ("ptap1", "vss")))
    cursor += ZONE_GAP - 600
    advance(mos_row(d, x0, cursor, -1, [dummy, mtr, mts, mts, mtr, mtr, mts, dummy],
                    ["nr", "ns", "dr", "ds", "vss"], ["ccm", "vss"], ("ptap1", "vss")))
    advance(horizontal_resistors(d, x0, cursor, [("5.6u", "vss", "ds"), ("5.6u", "dr", "vss")],
                                 ["ds", "dr", "vss"]))

    bottom = cursor + ZONE_GAP - 1000 - RAIL_HEIGHT
    spine = max(z["right"] for z in zones) + 1500
    edge = spine + len(RIGHT_TRACKS) * TRACK_PITCH + 1000
    track_x = {net: 1000 + k * TRACK_PITCH for k, net in enumerate(LEFT_TRACKS)}
    track_x.update({net: spine + k * TRACK_PITCH for k, net in enumerate(RIGHT_TRACKS)})

    # SUPPLY RAILS
    d.box(METAL1, 0, -RAIL_HEIGHT, edge, 0)
    d.box(METAL1, 0, bottom, edge, bottom + RAIL_HEIGHT)
    d.pin("vdd", METAL1_PIN, METAL1_TEXT, 0, -RAIL_HEIGHT, edge, 0)
    d.pin("vss", METAL1_PIN, METAL1_TEXT, 0, bottom, edge, bottom + RAIL_HEIGHT)
    for tx in range(1500, edge - 1500, 4000):
        d.place("ptap1", {"w": "1u", "l": "1u"},
                db.Trans(tx, bottom + RAIL_HEIGHT // 2 - TAP_SIZE // 2))
    rail_y = {"vdd": -RAIL_HEIGHT // 2, "vss": bottom + RAIL_HEIGHT // 2}

    # BUSES, TRACKS AND PINS
    # Each pin sits on the middle one of its net's buses
    pinned = {}
    for net in LEFT_PINS + RIGHT_PINS:
        choices = sorted((b for b in d.buses if b["net"] == net), key=lambda b: b["y"])
        pinned[net] = id(choices[len(choices) // 2])
    reach = {}
    for b in d.buses:
        net = b["net"]
        left, right = b["left"], b["right"]
        if net in track_x:
            tx = track_x[net]
            left, right = min(left, tx - 200), max(right, tx + 200)
            d.via2(tx, b["y"])
            reach.setdefault(net, []).append(b["y"])
        if net in LEFT_PINS and pinned[net] == id(b):
            left = 0
            d.pin(net, METAL2_PIN, METAL2_TEXT, 0, b["y"] - BUS_WIDTH // 2,
                  PIN_LENGTH, b["y"] + BUS_WIDTH // 2)
        if net in RIGHT_PINS and pinned[net] == id(b):
            right = edge
            d.pin(net, METAL2_PIN, METAL2_TEXT, edge - PIN_LENGTH, b["y"] - BUS_WIDTH // 2,
                  edge, b["y"] + BUS_WIDTH // 2)
        d.box(METAL2, left, b["y"] - BUS_WIDTH // 2, right, b["y"] + BUS_WIDTH // 2)
    for net in ("vdd", "vss"):
        tx, ty = track_x[net], rail_y[net]
        d.via2(tx, ty)
        d.via1(tx, ty)
        d.box(METAL2, tx - 200, ty - 200, tx + 200, ty + 200)
        reach[net].append(ty)
    for net, ys in reach.items():
        if len(ys) > 1:
            tx = track_x[net]
            d.box(METAL3, tx - TRACK_WIDTH // 2, min(ys) - 200, tx + TRACK_WIDTH // 2,
                  max(ys) + 200)

    cell.transform(db.Trans(0, -bottom))
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    box = cell.bbox()
    print(f"preamp {box.width() / 1000:.2f} by {box.height() / 1000:.2f} um")
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/preamp.gds")
