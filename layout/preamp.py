import os
import sys

import klayout.db as db

root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(root, "python"))
sys.path.append(os.path.join(root, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402, F401
from drawing import write_gds  # noqa: E402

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
BUS_WIDTH = 200
WIDE_BUS = {"vdd": 500, "vss": 500, "ns": 300, "nr": 300}
BUS_PITCH = 700
OUTPUT_PITCH = 1000
TRACK_WIDTH = 200
SUPPLY_TRACK_WIDTH = 1000
TRACK_PITCH = 700
VIA_SIZE = 190
STUB_WIDTH = 300
RAIL_HEIGHT = 2000
ZONE_GAP = 1200
UNIT_GAP = 600
TAP_SIZE = 1000
PIN_LENGTH = 1000

# NETS
LEFT_TRACKS = ["inp", "inm", "refp", "refm", "vbn", "na6", "na7", "ccm", "ds", "dr"]
LEFT_PINS = ["inp", "inm", "refp", "refm", "vbn", "vbp"]
RIGHT_PINS = ["op", "om", "cos", "vaux", "ccm"]


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.library = db.Library.library_by_name("SG13_dev")
        self.layers = {}
        self.variants = {}
        self.landings = {}
        self.zone = 0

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

    def land(self, net, x, y):
        # a via from a Metal1 stub onto the zone's bus of this net, drawn later
        self.via1(x, y)
        self.landings.setdefault((self.zone, net, y), []).append(x)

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
# to buses above it. With side -1 the row is mirrored top to bottom. The bus of the net
# named by over runs across the row's active area instead and takes its strips by vias
# where they are, so that no stubs of that net cross the other buses.
def row_extent(units, sd_nets, gate_nets, sd_pitch, first, height):
    top = max([finger_width(u) for u in units] + [height])
    below = first + (len(sd_nets) - 1) * sd_pitch + WIDE_BUS["vss"] // 2
    above = top + 1400 + (len(gate_nets) - 1) * BUS_PITCH + WIDE_BUS["vss"] // 2
    return top, below, above


def unit_width(d, u):
    params = {"model": "sg13_lv_" + u["kind"], "w": u["w"], "l": u["l"], "ng": u["ng"]}
    return max(b.right for b in boxes(d.layout, d.variant(u["kind"], params), ACTIV))


def row_width(d, units):
    return sum(unit_width(d, u) + UNIT_GAP for u in units) - UNIT_GAP


def centre_offset(d, units, first, last):
    # distance from a row's start to the middle of units first to last
    starts = [0]
    for u in units:
        starts.append(starts[-1] + unit_width(d, u) + UNIT_GAP)
    return (starts[first] + starts[last + 1] - UNIT_GAP) // 2


def mos_row(d, x0, cursor, side, units, sd_nets, gate_nets, tap, sd_pitch=BUS_PITCH, over=None,
            first=1000, height=0):
    d.zone += 1
    top, below, above = row_extent(units, sd_nets, gate_nets, sd_pitch, first, height)
    y0 = cursor - above if side > 0 else cursor - below

    def gy(local):
        return y0 + side * local

    # an entry of sd_nets is a net, a tuple of nets that share the level end to end, or ()
    sd_y = {net: gy(-first - k * sd_pitch)
            for k, level in enumerate(sd_nets)
            for net in (level if isinstance(level, tuple) else (level,))}
    if over:
        sd_y[over] = gy(top - 600)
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
            if net == over:
                # the PCell's strip is too narrow for Via1's end enclosure
                d.box(METAL1, x + cx - 145, sd_y[net] - 145, x + cx + 145, sd_y[net] + 145)
            else:
                d.stub(x + cx, gy(0), sd_y[net] - side * 200)
            d.land(net, x + cx, sd_y[net])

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
        d.land(u["gate"], centre, gate_y[u["gate"]])

        x += active.right + UNIT_GAP
    x_end = x - UNIT_GAP

    # substrate or well ties at both ends
    kind, net = tap
    span = [x0, x_end]
    for tx in (x0 - UNIT_GAP - TAP_SIZE - 400, x_end + UNIT_GAP + 400):
        ty = gy(0) if side > 0 else gy(TAP_SIZE)
        d.place(kind, {"w": "1u", "l": "1u"}, db.Trans(tx, ty))
        beyond = side * 200 if net == over else -side * 200
        d.stub(tx + TAP_SIZE // 2, gy(TAP_SIZE // 2), sd_y[net] + beyond)
        d.land(net, tx + TAP_SIZE // 2, sd_y[net])
        span += [tx, tx + TAP_SIZE]

    # The kit's deck grows a buried layer from wide NWell, 1 um inside its edge. The
    # well reaches 1.5 um past the ties so that this layer covers theirs without a notch.
    if kind == "ntap1":
        d.box(NWELL, min(span) - 1500, gy(-1500), max(span) + 1500, gy(height + 1500))
        d.box(PSD, x0 - 180, gy(-300), x_end + 180, gy(height + 300))
    return {"left": min(span), "right": max(span), "bottom": cursor - above - below,
            "sd": sd_y, "gate": gate_y}


# RESISTORS
def rppd(d, x, y, length, rotate=False):
    trans = db.Trans(db.Trans.R90 if rotate else db.Trans.R0, x, y)
    d.place("rppd", {"w": "0.5u", "l": length, "b": 0}, trans)


def load_resistors(d, x0, top, bus_y):
    # Two chains of twenty 11.65 um segments side by side, mirrored about the middle,
    # with all four ends at the bottom. The output ends drop straight onto their buses,
    # which run the length of the load row below.
    length = 11650
    pitch = 1400
    count = 20
    yr = top - 610 - length
    xs = [x0 + 200 + k * pitch for k in range(2 * count)]
    for x in xs:
        rppd(d, x, yr, "11.65u")

    # Dummy segments at both ends, shorted and tied to the vdd rail above. The vdd ends
    # of the chains join them there.
    for x in (xs[0] - pitch, xs[-1] + pitch):
        rppd(d, x, yr, "11.65u")
        d.box(METAL1, x + 20, yr - 430, x + 480, top + ZONE_GAP + 100)
    for x in (xs[0] - pitch, xs[-1]):
        d.box(METAL1, x + 20, yr - 430, x + pitch + 480, yr - 130)

    def jumper(i, j, at_top):
        y1, y2 = (yr + length + 130, yr + length + 430) if at_top else (yr - 430, yr - 130)
        d.box(METAL1, xs[i] + 20, y1, xs[j] + 480, y2)

    for k in range(0, count, 2):
        jumper(k, k + 1, True)
        jumper(count + k, count + k + 1, True)
    for k in range(1, count - 1, 2):
        jumper(k, k + 1, False)
        jumper(count + k, count + k + 1, False)

    for index, net in ((count - 1, "op"), (count, "om")):
        cx = xs[index] + 250
        d.stub(cx, yr - 280, bus_y[net] - 200)
        d.land(net, cx, bus_y[net])
    return {"right": xs[-1] + pitch + 700}


def horizontal_resistors(d, x0, cursor, items, sd_nets):
    # Each item is (length, left net, right net), drawn lying down in a line
    d.zone += 1
    yr = cursor - 680
    bus_y = {net: yr - 180 - 1000 - k * BUS_PITCH for k, net in enumerate(sd_nets)}
    x = x0
    for length, left_net, right_net in items:
        nm = int(round(float(length.rstrip("u")) * 1000))
        px = x + nm + 610
        rppd(d, px, yr, length, rotate=True)
        for cx, net in ((px - nm - 280, left_net), (px + 280, right_net)):
            d.stub(cx, yr + 250, bus_y[net] - 200)
            d.land(net, cx, bus_y[net])
        x = px + 610 + 1500
    return {"right": x - 1500, "bottom": bus_y[sd_nets[-1]] - WIDE_BUS["vss"] // 2}


def draw(layout):
    cell = layout.create_cell("preamp")
    d = Drawing(layout, cell)
    x0 = 2000 + len(LEFT_TRACKS) * TRACK_PITCH + 2600
    zones = []
    cursor = -RAIL_HEIGHT - ZONE_GAP

    def nmos(w, l, ng, gate, strips):
        return unit("nmos", w, l, ng, gate, strips)

    def advance(zone, gap=ZONE_GAP):
        nonlocal cursor
        zones.append(zone)
        cursor = zone["bottom"] - gap

    # ROWS ON THE OUTPUT COLUMN
    # The loads, both input rows and the auxiliary pair are centred on one column, where
    # op and om rise on Metal3, so that their buses stay short.
    m3 = unit("pmos", "6.8u", "1u", 2, "vbp", ["vdd", "op", "vdd"])
    m4 = unit("pmos", "6.8u", "1u", 2, "vbp", ["vdd", "om", "vdd"])
    dummy = unit("pmos", "6.8u", "1u", 2, "vdd", ["vdd", "vdd", "vdd"])
    m3_pair = unit("pmos", "13.6u", "1u", 4, "vbp", ["vdd", "op", "vdd", "op", "vdd"])
    m4_pair = unit("pmos", "13.6u", "1u", 4, "vbp", ["vdd", "om", "vdd", "om", "vdd"])
    loads = [dummy, m3, m4_pair, m3_pair, m4_pair, m3, dummy]

    def pair(gate, drain, source):
        return nmos("7u", "2u", 2, gate, [source, drain, source])

    m1, m2 = pair("inp", "om", "ns"), pair("inm", "op", "ns")
    m1r, m2r = pair("refp", "op", "nr"), pair("refm", "om", "nr")
    dummy = nmos("7u", "2u", 2, "vss", ["vss", "vss", "vss"])
    upper = [dummy, m1, m2r, m2, m1r, dummy]
    lower = [dummy, m1r, m2, m2r, m1, dummy]

    m6 = nmos("2.5u", "2u", 2, "cos", ["na6", "om", "na6"])
    m7 = nmos("2.5u", "2u", 2, "vaux", ["na7", "op", "na7"])
    dummy_pair = nmos("2.5u", "2u", 2, "vss", ["vss", "vss", "vss"])
    ma6 = nmos("1.25u", "1u", 1, "vbn", ["vss", "na6"])
    ma7 = nmos("1.25u", "1u", 1, "vbn", ["vss", "na7"])
    dummy_tail = nmos("1.25u", "1u", 1, "vss", ["vss", "vss"])
    auxiliary = [dummy_tail, ma6, ma7, dummy_tail, dummy_pair, m6, m7, m7, m6, dummy_pair]

    mts = nmos("4u", "2u", 2, "ccm", ["ds", "ns", "ds"])
    mtr = nmos("4u", "2u", 2, "ccm", ["dr", "nr", "dr"])
    dummy = nmos("4u", "2u", 2, "vss", ["vss", "vss", "vss"])
    trim = ([dummy, mts, mtr, mtr, mts, mts, mtr, dummy],
            [dummy, mtr, mts, mts, mtr, mtr, mts, dummy])

    offsets = {"inputs": centre_offset(d, upper, 0, 5),
               "auxiliary": centre_offset(d, auxiliary, 4, 9)}
    column = x0 + max(offsets.values())
    start = {name: column - offset for name, offset in offsets.items()}

    # The load row ends where the trim rows end, as near the output pins as the outline
    # allows, so that the op and om buses double as the runs to the pins.
    start["loads"] = x0 + row_width(d, trim[0]) - row_width(d, loads)
    rows_right = x0 + row_width(d, trim[0]) + UNIT_GAP + 400 + TAP_SIZE
    assert start["loads"] < column - 1000, "the output tracks miss the load row"

    # LOAD RESISTORS AND LOADS
    # M3 and M4 interdigitated as A B B A A B B A, under the load resistors, whose ends
    # drop to the row's buses. Neighbouring fingers of one device share a four-finger
    # unit, which shortens the row and so the output buses.
    resistor_top = cursor
    cursor -= 610 + 11650 + 610 + 1600
    load = mos_row(d, start["loads"], cursor, -1, loads, ["om", "vdd", "op"], ["vbp", "vdd"],
                   ("ntap1", "vdd"), 1250, over="vdd", first=500)
    advance(load)

    # The output pins keep their places 2 um apart, where the channel's wiring meets them.
    # om's bus runs 0.5 um nearer the loads, further from op's, and steps up at its pin.
    pin_y = {"op": load["sd"]["op"], "om": load["sd"]["op"] - 2 * OUTPUT_PITCH}
    # the right dummy segment lines up with the right end of the rows
    resistors = load_resistors(d, rows_right - 40 * 1400 - 220, resistor_top, load["sd"])

    # INPUT PAIRS
    # Two rows of two-finger units, M1 M2r M2 M1r over M1r M2 M2r M1, so both pairs and
    # both outputs share one centroid. Each output's drains sit side by side in a row,
    # which keeps its bus to two units.
    gates = ["inp", "inm", "refp", "refm", "vss"]
    advance(mos_row(d, start["inputs"], cursor, -1, upper, [("om", "op"), (), "ns", "nr", "vss"],
                    gates, ("ptap1", "vss"), OUTPUT_PITCH), 600)
    advance(mos_row(d, start["inputs"], cursor, 1, lower, ["op", "om", "nr", "ns", "vss"],
                    gates, ("ptap1", "vss"), OUTPUT_PITCH), 600)

    # AUXILIARY PAIR
    # M6 and M7 as A B B A, two 1.25 um fingers a unit around a shared drain, beside the
    # tails xma6 and xma7. The gate buses stay where 2.5 um fingers put them, so that the
    # pins and the rows below keep their places.
    advance(mos_row(d, start["auxiliary"], cursor, -1, auxiliary,
                    ["om", "na6", "op", "na7", "vss"], ["cos", "vss", "vaux", "vbn"],
                    ("ptap1", "vss"), OUTPUT_PITCH, height=2500))
    advance(horizontal_resistors(d, x0, cursor, [("19u", "na6", "na7")], ["na6", "na7"]))

    # TAILS
    # xms and xmr in four-finger units, A B B A over B A A B
    ms = nmos("8u", "1u", 4, "vbn", ["vss", "ns", "vss", "ns", "vss"])
    mr = nmos("8u", "1u", 4, "vbn", ["vss", "nr", "vss", "nr", "vss"])
    dummy = nmos("4u", "1u", 2, "vss", ["vss", "vss", "vss"])
    advance(mos_row(d, x0, cursor, 1, [dummy, ms, mr, mr, ms, dummy],
                    ["ns", "nr", "vss"], ["vbn", "vss"], ("ptap1", "vss")), 600)
    advance(mos_row(d, x0, cursor, -1, [dummy, mr, ms, ms, mr, dummy],
                    ["nr", "ns", "vss"], ["vbn", "vss"], ("ptap1", "vss")))

    # TRIM
    # xmts and xmtr in two-finger units, A B B A A B over B A A B B A
    advance(mos_row(d, x0, cursor, 1, trim[0], ["ns", "nr", "ds", "dr", "vss"],
                    ["ccm", "vss"], ("ptap1", "vss")), 600)
    advance(mos_row(d, x0, cursor, -1, trim[1], ["nr", "ns", "dr", "ds", "vss"],
                    ["ccm", "vss"], ("ptap1", "vss")))
    advance(horizontal_resistors(d, x0, cursor, [("5.6u", "vss", "ds"), ("5.6u", "dr", "vss")],
                                 ["ds", "dr", "vss"]))
    bottom = cursor + ZONE_GAP - 1000 - RAIL_HEIGHT

    # TRACKS
    spine = max(z["right"] for z in zones) + 1500
    tracks = [(net, 2000 + k * TRACK_PITCH) for k, net in enumerate(LEFT_TRACKS)]
    tracks += [("vdd", 900), ("vss", spine + 500)]
    tracks += [("om", column - 1500), ("op", column + 1500),
               ("ns", column - 5000), ("nr", column + 5000)]
    edge = max(spine + 1000, resistors["right"]) + 1000

    # SUPPLY RAILS
    d.box(METAL1, 0, -RAIL_HEIGHT, edge, 0)
    d.box(METAL1, 0, bottom, edge, bottom + RAIL_HEIGHT)
    d.pin("vdd", METAL1_PIN, METAL1_TEXT, 0, -RAIL_HEIGHT, edge, 0)
    d.pin("vss", METAL1_PIN, METAL1_TEXT, 0, bottom, edge, bottom + RAIL_HEIGHT)
    for tx in range(1500, edge - 1500, 4000):
        d.place("ptap1", {"w": "1u", "l": "1u"},
                db.Trans(tx, bottom + RAIL_HEIGHT // 2 - TAP_SIZE // 2))
    rails = {"vdd": -RAIL_HEIGHT // 2, "vss": bottom + RAIL_HEIGHT // 2}

    # BUSES
    # A bus runs over its landings, on to its net's nearest track and to its pin. The
    # op and om buses are not stretched to a common extent. In the input rows their spans
    # mirror each other, and the loads' outer op drains balance the auxiliary pair's outer
    # om drains.
    buses = []
    for (zone, net, y), xs in d.landings.items():
        buses.append({"zone": zone, "net": net, "y": y,
                      "left": min(xs) - 200, "right": max(xs) + 200})
    # Supply buses and tracks are wide and joined by two vias, since they carry the
    # cell's whole current.
    def vias(draw, net, x, y):
        offsets = (-250, 250) if net in ("vdd", "vss") else (0,)
        for dx in offsets:
            draw(x + dx, y)

    def width(net):
        return WIDE_BUS.get(net, BUS_WIDTH)

    reach = {}
    for b in buses:
        own = [x for net, x in tracks if net == b["net"]]
        if own:
            tx = min(own, key=lambda x: abs(x - (b["left"] + b["right"]) // 2))
            b["left"], b["right"] = min(b["left"], tx - 500), max(b["right"], tx + 500)
            vias(d.via2, b["net"], tx, b["y"])
            reach.setdefault((b["net"], tx), []).append(b["y"])
    for net in LEFT_PINS + RIGHT_PINS:
        b = max((b for b in buses if b["net"] == net), key=lambda b: b["y"])
        y = pin_y.get(net, b["y"])
        y1, y2 = y - width(net) // 2, y + width(net) // 2
        if net in LEFT_PINS:
            b["left"] = 0
            d.pin(net, METAL2_PIN, METAL2_TEXT, 0, y1, PIN_LENGTH, y2)
        else:
            b["right"] = edge
            d.box(METAL2, edge - PIN_LENGTH, min(y1, b["y"] - 100), edge, max(y2, b["y"] + 100))
            d.pin(net, METAL2_PIN, METAL2_TEXT, edge - PIN_LENGTH, y1, edge, y2)
    for b in buses:
        half = width(b["net"]) // 2
        d.box(METAL2, b["left"], b["y"] - half, b["right"], b["y"] + half)

    # TRACKS
    for net in ("vdd", "vss"):
        tx, ty = next(x for n, x in tracks if n == net), rails[net]
        vias(d.via2, net, tx, ty)
        vias(d.via1, net, tx, ty)
        d.box(METAL2, tx - 500, ty - 300, tx + 500, ty + 300)
        reach[(net, tx)].append(ty)
    for (net, tx), ys in reach.items():
        if len(ys) > 1:
            half = (SUPPLY_TRACK_WIDTH if net in ("vdd", "vss") else TRACK_WIDTH) // 2
            d.box(METAL3, tx - half, min(ys) - 300, tx + half, max(ys) + 300)

    cell.transform(db.Trans(0, -bottom))
    return cell


if __name__ == "__main__":
    box = write_gds(draw)
    print(f"preamp {box.width():.2f} by {box.height():.2f} um")
