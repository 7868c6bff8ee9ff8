import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel_bias  # noqa: E402
import hold  # noqa: E402
import input_gate  # noqa: E402
import latch  # noqa: E402
import ota_a1  # noqa: E402
import ota_a2  # noqa: E402
import preamp  # noqa: E402
from drawing import write_gds  # noqa: E402

# LAYERS
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
BOUNDARY = (189, 4)

# FLOORPLAN
RAIL = 1.6
HEIGHT = 113.09
GATE_X = 1.5
BIAS_X = 12.5
PREAMP_X = 56.5
HOLD_X = PREAMP_X + 61.78 + 4.0
A2_X = HOLD_X + 30.4 + 4.0
A1_X = A2_X + 21.63 + 9.0
WIDTH = A1_X + 60.56 + 3.5
LATCH_X = WIDTH - 37.0
ROW_TOP = 50.5
WIRE = 0.2
IBIAS_Y = channel_bias.HEIGHT + 1.0


def snap(value):
    return round(value / 0.005) * 0.005


class Channel:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("channel")

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def hline(self, level, x1, x2, y, width=WIRE):
        self.box(METAL[level], min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, level, x, y1, y2, width=WIRE):
        self.box(METAL[level], x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, bottom, top, x, y):
        """Vias from metal bottom to metal top. Inner pads stand upright so that neighbours keep clear."""
        for level in range(bottom, top):
            self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(bottom, top + 1):
            tall = 0.3 if bottom < level < top else 0.145
            self.box(METAL[level], x - 0.145, y - tall, x + 0.145, y + tall)

    def place(self, cell, x, y, flip=None):
        """Place a cell by its lower left corner, or by its upper left corner when flipped upside down."""
        if flip == "sideways":
            trans = db.DTrans(db.DTrans.M90, db.DVector(x + cell.dbbox().width(), y))
        elif flip == "upside down":
            trans = db.DTrans(db.DTrans.M0, db.DVector(x, y))
        else:
            trans = db.DTrans(db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def label(self, level, name, x1, y1, x2, y2):
        drawing = METAL[level]
        self.box(drawing, x1, y1, x2, y2)
        self.box((drawing[0], 2), x1, y1, x2, y2)
        text = db.DText(name, db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
        self.cell.shapes(self.layout.layer(drawing[0], 25)).insert(text)


def pin(cell, trans, name):
    """Centre of a subcell's Metal2 pin in channel coordinates."""
    layout = cell.layout()
    for shape in cell.shapes(layout.layer(10, 25)).each():
        if shape.is_text() and shape.text_string == name:
            point = trans * shape.dtext.trans.disp.to_p()
            return snap(point.x), snap(point.y)
    raise KeyError(f"{cell.name} has no pin {name}")


def draw(layout):
    channel = Channel(layout)
    gate = input_gate.draw(layout)
    bias = channel_bias.draw(layout)
    pre = preamp.draw(layout)
    a1 = ota_a1.draw(layout)
    a2 = ota_a2.draw(layout)
    holding = hold.draw(layout)
    comparator = latch.draw(layout)

    # PLACEMENT
    # The gates stand in one column, mirrored in pairs so that neighbours share a rail.
    top = HEIGHT - 11.0
    gsp = channel.place(gate, GATE_X, top)
    gtp = channel.place(gate, GATE_X, top, flip="upside down")
    gtm = channel.place(gate, GATE_X, top - 22.0)
    gsm = channel.place(gate, GATE_X, top - 22.0, flip="upside down")
    tb = channel.place(bias, BIAS_X, 0)
    tp = channel.place(pre, PREAMP_X, 0)
    th = channel.place(holding, HOLD_X, 0, flip="sideways")
    t1 = channel.place(a1, A1_X, 0)
    t2 = channel.place(a2, A2_X, 0, flip="sideways")
    tl = channel.place(comparator, LATCH_X, HEIGHT - 10.6)

    # SUPPLY RAILS
    channel.label(1, "vss", 0, 0, WIDTH, RAIL)
    channel.label(1, "vdd", 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    metal1 = METAL[1]

    # gate column: vdd on the left, vss on the right
    for low, high in ((top - 33.0, top - 33.0 + RAIL), (top - 11.0 - RAIL, top - 11.0 + RAIL)):
        channel.box(metal1, 0, low, GATE_X + 0.01, high)
    channel.box(metal1, 0, top - 33.0, 1.0, HEIGHT)
    for low, high in ((top - RAIL, top + RAIL), (top - 22.0 - RAIL, top - 22.0 + RAIL)):
        channel.box(metal1, GATE_X + 8.39, low, 11.4, high)
    channel.box(metal1, 10.4, 0, 11.4, top + 1.6)

    # bias vdd up the gap before the preamplifier
    channel.box(metal1, BIAS_X + 32.99, channel_bias.HEIGHT - RAIL, PREAMP_X - 1.7, channel_bias.HEIGHT)
    channel.box(metal1, PREAMP_X - 2.7, channel_bias.HEIGHT - RAIL, PREAMP_X - 1.7, HEIGHT)

    # row vdd across the gaps and up to the top rail
    channel.box(metal1, HOLD_X + 30.39, ROW_TOP - RAIL, A1_X + 0.01, ROW_TOP)
    for x in (HOLD_X + 8.0, A1_X + 15.0):
        channel.box(metal1, x, ROW_TOP - RAIL, x + 2.0, HEIGHT)

    # latch vss down the right edge
    channel.box(metal1, WIDTH - 1.4, 0, WIDTH - 0.4, HEIGHT - 10.6 + RAIL)

    # INPUT GATES
    x_sig, x_sigb, x_tap, x_tapb = 12.0, 12.8, 13.6, 14.4
    x_inm, x_inp, x_refp, x_refm = 15.4, 16.6, 17.4, 18.2
    on_x, onb_x = pin(gate, gsp, "on")[0], pin(gate, gsp, "onb")[0]

    # sig and sigb from the lowest gate, joined to the top gate's pins in the top rail
    bottom = top - 33.0
    channel.vline(2, on_x, bottom, bottom - 0.6)
    channel.via(2, 3, on_x, bottom - 0.5)
    channel.hline(3, on_x, x_sig, bottom - 0.5, 0.3)
    channel.vline(2, onb_x, bottom, bottom - 1.1)
    channel.via(2, 3, onb_x, bottom - 1.1)
    channel.hline(3, onb_x, x_sigb, bottom - 1.1, 0.3)
    channel.via(2, 3, x_sig, bottom - 0.5)
    channel.via(2, 3, x_sigb, bottom - 1.1)
    channel.vline(2, x_sig, bottom - 0.5, HEIGHT - 0.8)
    channel.vline(2, x_sigb, bottom - 1.1, HEIGHT - 1.4)
    for x, y, end in ((on_x, HEIGHT - 0.8, x_sig), (onb_x, HEIGHT - 1.4, x_sigb)):
        channel.via(2, 3, x, y)
        channel.via(2, 3, end, y)
        channel.hline(3, x, end, y, 0.3)
    channel.label(2, "sig", on_x - 0.1, HEIGHT - 0.4, on_x + 0.1, HEIGHT)
    channel.label(2, "sigb", onb_x - 0.1, HEIGHT - 0.4, onb_x + 0.1, HEIGHT)

    # The middle pair's wells meet at the shared rail. One strip of NWell joins them and leaves no notch.
    channel.box((31, 0), GATE_X + 0.3, top - 11.1, GATE_X + 8.1, top - 10.9)

    # tap and tapb from the middle pair, where their pins meet
    middle = top - 11.0
    for x, y, end, name in ((on_x, middle + 0.5, x_tap, "tap"), (onb_x, middle - 0.5, x_tapb, "tapb")):
        channel.via(2, 3, x, y)
        channel.via(2, 3, end, y)
        channel.hline(3, x, end, y, 0.3)
        channel.vline(2, end, y, HEIGHT - 0.1)
        channel.label(2, name, end - 0.1, HEIGHT - 0.4, end + 0.1, HEIGHT)

    # signal and reference inputs on the left edge
    a_x = GATE_X + 0.8
    for trans, name in ((gsp, "vinp"), (gtp, "vrefp"), (gtm, "vrefm"), (gsm, "vinm")):
        y = pin(gate, trans, "a")[1]
        channel.label(2, name, 0, y - 0.12, a_x, y + 0.12)

    # inp and inm from the right edge of the gates to the preamplifier
    b_x = pin(gate, gsp, "b")[0]
    for trans, x in ((gsp, x_inp), (gtp, x_inp), (gtm, x_inm), (gsm, x_inm)):
        y = pin(gate, trans, "b")[1]
        channel.hline(3, b_x, x, y, 0.24)
        channel.via(3, 4, x, y)

    # inp runs 2.6 um above inm and steps down just before the preamplifier.
    inp_y, run_y, jog_x = pin(pre, tp, "inp")[1], pin(pre, tp, "inp")[1] + 1.93, PREAMP_X - 1.0
    channel.vline(4, x_inp, pin(gate, gsp, "b")[1], run_y, 0.3)
    channel.via(2, 4, x_inp, run_y)
    channel.hline(2, x_inp, jog_x, run_y)
    channel.vline(2, jog_x, run_y, inp_y)
    channel.hline(2, jog_x, PREAMP_X + 0.4, inp_y)

    # The lower gate's b lies just above the preamplifier's inm, so it steps down on Metal3.
    channel.vline(4, x_inm, pin(gate, gtm, "b")[1], pin(gate, gsm, "b")[1], 0.3)
    channel.vline(3, x_inm, pin(gate, gsm, "b")[1], pin(pre, tp, "inm")[1], 0.29)
    channel.via(2, 3, x_inm, pin(pre, tp, "inm")[1])
    channel.hline(2, x_inm, PREAMP_X + 0.4, pin(pre, tp, "inm")[1])

    # vrefp and vrefm down the left edge and under the gates to the preamplifier
    for trans, x, turn, column, name in ((gtp, 0.35, bottom - 1.9, x_refp, "refp"),
                                         (gtm, 0.95, bottom - 2.6, x_refm, "refm")):
        y = pin(gate, trans, "a")[1]
        channel.via(2, 4, x, y)
        channel.vline(4, x, y, turn, 0.3)
        channel.via(3, 4, x, turn)
        channel.hline(3, x, column, turn, 0.3)
        channel.via(3, 4, column, turn)
        target = pin(pre, tp, name)
        channel.vline(4, column, turn, target[1], 0.3)
        channel.via(2, 4, column, target[1])
        channel.hline(2, column, PREAMP_X + 0.4, target[1])

    # LOCAL BIAS
    # Verticals in the gap turn east in order of height, so no Metal4 crosses another.
    columns = {"vbp": 46.3, "vcm": 47.9, "ibias": 49.5, "vaux": 51.1, "vbt": 52.7}
    ibias = pin(bias, tb, "ibias")
    channel.label(2, "ibias", 0, ibias[1] - 0.12, BIAS_X + 0.4, ibias[1] + 0.12)
    channel.via(2, 4, 11.9, ibias[1])
    channel.vline(4, 11.9, ibias[1], IBIAS_Y, 0.3)
    channel.via(3, 4, 11.9, IBIAS_Y)
    channel.hline(3, 11.9, columns["ibias"], IBIAS_Y, 0.3)
    channel.via(3, 4, columns["ibias"], IBIAS_Y)

    for name in ("vbp", "vbt", "vcm", "vaux"):
        x, y = pin(bias, tb, name)
        channel.hline(2, x, columns[name], y)
        channel.via(2, 4, columns[name], y)
    for name, target in (("vbp", "vbp"), ("vbt", "vbn")):
        y = pin(pre, tp, target)[1]
        channel.vline(4, columns[name], pin(bias, tb, name)[1], y, 0.3)
        channel.via(2, 4, columns[name], y)
        channel.hline(2, columns[name], PREAMP_X + 0.4, y)

    # TRACKS ABOVE THE ROW
    # Controls lie low and close; the analog tracks above them keep four times the pitch.
    controls = ["loop", "loopb", "senseb", "sense", "followb", "follow"]
    analog = ["a1out", "vaux", "a2out", "ibias", "vcm"]
    height = {name: 53.0 + 0.8 * k for k, name in enumerate(controls)}
    height.update({name: 59.0 + 3.2 * k for k, name in enumerate(analog)})
    tracks = controls + analog
    spans = {name: [] for name in tracks}

    # vaux, ibias and vcm cross the preamplifier on Metal4, which it does not use
    east = {"vaux": HOLD_X - 3.3, "ibias": HOLD_X - 2.5, "vcm": HOLD_X - 1.7}
    for name in ("vcm", "ibias", "vaux"):
        start = pin(bias, tb, name)[1] if name != "ibias" else IBIAS_Y
        channel.vline(4, columns[name], start, height[name], 0.3)
        channel.hline(4, columns[name], east[name], height[name], 0.3)
        channel.via(3, 4, east[name], height[name])
        spans[name].append(east[name])

    # vaux also enters the preamplifier from its right edge
    x, y = pin(pre, tp, "vaux")
    channel.hline(2, x, east["vaux"], y)
    channel.via(2, 4, east["vaux"], y)
    channel.vline(4, east["vaux"], y, height["vaux"], 0.3)

    # HOLD CAPACITORS
    # cos and ccm stay in the gap beside the preamplifier, far from the clock.
    for name in ("cos", "ccm"):
        start = pin(pre, tp, name)
        end = pin(holding, th, name)
        column = HOLD_X - 1.3
        channel.hline(2, start[0], column, start[1])
        channel.vline(2, column, start[1], end[1])
        channel.hline(2, column, end[0], end[1])

    # GAP BETWEEN HOLD AND A2
    outputs = {"a1out": HOLD_X + 31.3, "a2out": HOLD_X + 32.5}
    entries = [("a1out", holding, th, "a1out"), ("a2out", holding, th, "a2out"), ("a2out", a2, t2, "out")]

    # GAP BETWEEN A2 AND A1
    # A2 is mirrored so that both amplifiers' inputs face this gap and one column of op serves both.
    # op and om lie apart with quiet nets between them.
    inputs = {name: A2_X + 22.5 + 1.15 * k
              for k, name in enumerate(["a2out", "vcm", "op", "ibias", "a1out", "vaux", "om"])}
    entries += [("op", a2, t2, "op"), ("vcm", a2, t2, "vcm"), ("ibias", a2, t2, "vbias"),
                ("ibias", a2, t2, "vbn"), ("a2out", a2, t2, "fb"), ("op", a1, t1, "op"), ("om", a1, t1, "om"),
                ("vaux", a1, t1, "vaux"), ("a1out", a1, t1, "fb"), ("ibias", a1, t1, "vbn")]

    # RIGHT OF A1
    right = {"a1out": A1_X + 61.56}
    entries += [("a1out", a1, t1, "out")]

    reach = {}
    for net, cell, trans, name in entries:
        x, y = pin(cell, trans, name)
        column = min((gap[net] for gap in (outputs, inputs, right) if net in gap), key=lambda c: abs(c - x))
        channel.hline(2, x, column, y)
        channel.via(2, 4, column, y)
        reach.setdefault((net, column), []).append(y)

    # op and om rise to their lines to the latch; the others to their tracks
    op_y, om_y = pin(pre, tp, "op")[1], pin(pre, tp, "om")[1]
    for (net, column), ys in reach.items():
        if net == "op":
            top_y = op_y
        elif net == "om":
            top_y = om_y
        else:
            top_y = height[net]
            spans[net].append(column)
        channel.vline(4, column, min(ys), top_y, 0.3)
        channel.via(3, 4, column, top_y)

    # OUTPUTS TO THE LATCH
    # op and om run on parallel Metal3 lines and rise to the latch inputs on Metal2.
    op_x, om_x = LATCH_X - 1.0, LATCH_X - 2.6
    start = PREAMP_X + 61.78 + 0.5
    for name, y, end in (("op", op_y, op_x), ("om", om_y, om_x)):
        channel.hline(2, pin(pre, tp, name)[0], start, y)
        channel.via(2, 3, start, y)
        channel.hline(3, start, end, y, 0.3)

    # vdd shield between the lines, on the straps from the row
    shield = (op_y + om_y) / 2
    channel.hline(3, start + 0.6, om_x - 0.6, shield, 0.3)
    for x in (HOLD_X + 9.0, A1_X + 16.0):
        channel.box(VIA[1], x - 0.095, shield - 0.095, x + 0.095, shield + 0.095)
        channel.box(VIA[2], x - 0.095, shield - 0.095, x + 0.095, shield + 0.095)
        channel.box(METAL[2], x - 0.3, shield - 0.145, x + 0.3, shield + 0.145)

    for x, y, name in ((op_x, op_y, "inp"), (om_x, om_y, "inm")):
        target = pin(comparator, tl, name)
        channel.via(2, 3, x, y)
        channel.vline(2, x, y, target[1])
        channel.hline(2, x, target[0], target[1])

    # CONTROLS
    # One pin of each control rises straight to the top edge, clear of the latch; a track joins the rest.
    drops = [("loop", holding, th, True), ("loop", a1, t1, False), ("loopb", holding, th, True),
             ("loopb", a1, t1, False), ("sense", a2, t2, True), ("sense", a1, t1, False),
             ("senseb", a2, t2, True), ("senseb", a1, t1, False), ("follow", a2, t2, True),
             ("follow", a1, t1, False), ("followb", a2, t2, True), ("followb", a1, t1, False)]
    for name, cell, trans, riser in drops:
        x, y = pin(cell, trans, name)
        channel.vline(2, x, y, HEIGHT - 0.1 if riser else height[name])
        channel.via(2, 3, x, height[name])
        spans[name].append(x)
        if riser:
            channel.label(2, name, x - 0.1, HEIGHT - 0.4, x + 0.1, HEIGHT)

    for name, xs in spans.items():
        channel.hline(3, min(xs), max(xs), height[name], 0.3)

    # CLOCK AND DECISION
    x, y = pin(comparator, tl, "clk")
    channel.label(2, "ck", x - 0.1, HEIGHT - 0.4, x + 0.1, HEIGHT)
    x, y = pin(comparator, tl, "d")
    channel.label(2, "d", WIDTH - 0.8, y - 0.12, WIDTH, y + 0.12)

    channel.box(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    return channel.cell


if __name__ == "__main__":
    write_gds(draw)
