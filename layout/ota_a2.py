import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import GAP, LAYERS, RAIL, WIRE, Canvas, Wiring, mos, rails, resistor, row, write_gds  # noqa: E402


# THE CELL
HEIGHT = 50.5
WIDTH = 21.63
SEGMENT = 12.0

N_LOW = [
    ("vss", "vss", "vss", 1.0, 2.0),
    ("s1", "vbn", "vss", 1.0, 2.0),
    ("s2", "vbn", "vss", 1.0, 2.0),
    ("vss", "vss", "vss", 1.0, 2.0),
    ("s1", "follow", "s2", 1.0, 0.13),
]
N_HIGH = [
    ("inp", "sense", "op", 1.0, 0.5),
    ("inm", "sense", "vcm", 1.0, 0.5),
    ("inp", "follow", "vbias", 1.0, 0.5),
    ("inm", "follow", "fb", 1.0, 0.5),
    ("vss", "vss", "vss", 1.0, 1.0),
    ("x1", "inp", "s1", 1.0, 1.0),
    ("out", "inm", "s2", 1.0, 1.0),
    ("vss", "vss", "vss", 1.0, 1.0),
]
P_LOW = [
    ("inp", "senseb", "op", 2.0, 0.5),
    ("inm", "senseb", "vcm", 2.0, 0.5),
    ("inp", "followb", "vbias", 2.0, 0.5),
    ("inm", "followb", "fb", 2.0, 0.5),
]
P_HIGH = [
    ("vdd", "vdd", "vdd", 1.0, 2.0),
    ("x1", "x1", "vdd", 1.0, 2.0),
    ("out", "x1", "vdd", 1.0, 2.0),
    ("out", "x1", "vdd", 1.0, 2.0),
    ("x1", "x1", "vdd", 1.0, 2.0),
    ("vdd", "vdd", "vdd", 1.0, 2.0),
]

CHANNELS = {
    "c0": ["s1", "s2"],
    "c1": ["sense", "inp", "inm", "follow", "vbn"],
    "c2": ["senseb", "followb", "op inm vss", "vcm x1", "vbias s1", "fb out", "inp s2"],
    "c3": ["x1", "inp vbias fb", "op inm", "vcm"],
    "c4": ["x1", "out"],
}
JOINS = {
    "inp": ["c1", "c2", "c3"], "inm": ["c1", "c2", "c3"],
    "op": ["c2", "c3"], "vcm": ["c2", "c3"], "vbias": ["c2", "c3"], "fb": ["c2", "c3"],
    "x1": ["c2", "c3", "c4"], "out": ["c2", "c4"], "s1": ["c0", "c2"], "s2": ["c0", "c2"], "vss": ["c2"],
}
JOIN_X = {
    "inp": 4.55, "inm": 6.15, "op": 2.23, "vcm": 3.83, "vbias": 5.43, "fb": 7.03, "x1": 9.8,
    "out": 11.93, "s1": 10.55, "s2": 14.0, "vss": 13.03,
}
TOP_PINS = {"sense": ["c1"], "follow": ["c1"], "senseb": ["c2"], "followb": ["c2"]}
TOP_PIN_X = {"sense": 11.3, "follow": 8.6, "senseb": 14.3, "followb": 8.0}
ROWS = {"n_low": 1.0, "n_high": 1.0, "p_low": 2.0, "p_high": 1.0}


def floor_plan(spare):
    tops, bottoms = {}, {}
    tops["c0"] = RAIL + 7.0 + 0.5 * len(CHANNELS["c0"])
    bottoms["n_low"] = tops["c0"] + 0.35
    tops["c1"] = bottoms["n_low"] + ROWS["n_low"] + 0.8 + 0.5 * len(CHANNELS["c1"])
    bottoms["n_high"] = tops["c1"] + 0.75
    tops["c2"] = bottoms["n_high"] + ROWS["n_high"] + 0.35 + 0.5 * len(CHANNELS["c2"])
    bottoms["p_low"] = tops["c2"] + 0.75 + spare
    tops["c3"] = bottoms["p_low"] + ROWS["p_low"] + 0.35 + 0.5 * len(CHANNELS["c3"])
    bottoms["p_high"] = tops["c3"] + 0.75
    tops["c4"] = bottoms["p_high"] + ROWS["p_high"] + 0.35 + 0.5 * len(CHANNELS["c4"])
    return tops, bottoms, tops["c4"] + 0.3 + RAIL


def draw(layout):
    canvas = Canvas(layout, "ota_a2")

    # FLOOR PLAN
    # The height left over A2's own needs separates the NMOS rows from the PMOS rows, so that
    # A2 stands as high as A1 and the hold block. Only the PMOS selectors' gate lines and the
    # Metal4 joins cross the gap.
    tops, bottoms, height = floor_plan(0.0)
    tops, bottoms, height = floor_plan(HEIGHT - height)
    wiring = Wiring(canvas, height)
    for name, slots in CHANNELS.items():
        wiring.channel(name, tops[name], slots)

    # DEVICES
    ends = [row(canvas, wiring, "nmos", 1.2, bottoms["n_low"], N_LOW, "top", "c0", "c1"),
            row(canvas, wiring, "nmos", 1.2, bottoms["n_high"], N_HIGH, "bottom", "c2", "c1"),
            row(canvas, wiring, "pmos", 1.2, bottoms["p_low"], P_LOW, "bottom", "c3", "c2"),
            row(canvas, wiring, "pmos", 1.2, bottoms["p_high"], P_HIGH, "bottom", "c4", "c3")]
    # The outline stays fixed, because the channel is assembled from it.
    width = WIDTH
    if max(max(ends), 1.2 + SEGMENT + 2.0) + 0.6 > width:
        raise ValueError("the rows do not fit in the outline")
    canvas.box("NWell", 0.9, bottoms["p_low"] - 0.6, max(ends[2:]) - 0.1, height - 0.15)
    for name in ("p_low", "p_high"):
        canvas.box("pSD", 1.0, bottoms[name] - 0.3, max(ends[2:]) - 0.3, bottoms[name] + ROWS[name] + 0.3)

    # DEGENERATION
    # Four equal rhigh segments in series, folded at alternate ends.
    terminals = [("s1", None), (None, None), (None, None), ("s2", None)]
    heads = []
    for k in range(4):
        x = 2.5 + 0.6 * (k % 2)
        heads.append(resistor(canvas, wiring, "rhigh", x, RAIL + 1.2 + 1.6 * k, SEGMENT, terminals[k], "c0"))
    for k in range(3):
        end = 1 if k % 2 == 0 else 0
        (x1, y1), (x2, y2) = heads[k][end], heads[k + 1][end]
        canvas.box("Metal1", min(x1, x2) - 0.23, y1 - 0.13, max(x1, x2) + 0.23, y2 + 0.13)

    # JOINS AND PINS
    for net, x in JOIN_X.items():
        wiring.join(net, x, JOINS[net])
    for net, x in TOP_PIN_X.items():
        wiring.top_pin(TOP_PINS[net], net, x)
    for net in ("op", "vcm", "vbias", "fb"):
        wiring.left_pin("c2", net)
    wiring.left_pin("c1", "vbn")
    wiring.right_pin("c4", "out", width)
    wiring.finish()

    rails(canvas, width, height, {"ptap1": [0.5 + 3.0 * k for k in range(int(width / 3))],
                                  "ntap1": [2.5 + 3.0 * k for k in range(int((max(ends[2:]) - 4.0) / 3))]})
    return canvas.cell


if __name__ == "__main__":
    write_gds(draw)
