import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import GAP, LAYERS, RAIL, WIRE, Canvas, Wiring, mos, rails, resistor, row, write_gds  # noqa: E402


# THE CELL
WIDTH = 60.56
CAP = 11.5
BIAS_X = 35.3
OUT_X = 59.85

N_LOW = [
    ("vss", "vss", "vss", 1.0, 2.0),
    ("x1", "vbnc", "y1", 1.0, 2.0),
    ("out", "vbnc", "y2", 1.0, 2.0),
    ("out", "vbnc", "y2", 1.0, 2.0),
    ("x1", "vbnc", "y1", 1.0, 2.0),
    ("vss", "vss", "vss", 1.0, 2.0),
    ("y1", "x1", "vss", 1.0, 2.0),
    ("y2", "x1", "vss", 1.0, 2.0),
    ("vss", "vss", "vss", 1.0, 2.0),
]
N_BIAS = [
    ("vbp", "vbn", "vss", 0.85, 2.0),
    ("vbpf", "vbn", "sbf", 1.1, 2.0),
    ("sbf", "vdd", "vss", 1.0, 0.13),
    ("vbic", "vbn", "vss", 0.5, 2.0),
    ("vbpc", "vbn", "vss", 0.5, 2.0),
    ("vbpc", "vbn", "sbc", 0.5, 2.0),
    ("sbc", "follow", "vss", 1.0, 0.13),
    ("vbnc", "vbnc", "rn", 2.0, 2.0),
    ("rn", "vbnc", "rm", 1.0, 2.5),
]
N_HIGH = [
    ("inp", "sense", "om", 1.0, 0.5),
    ("inm", "sense", "op", 1.0, 0.5),
    ("inp", "follow", "vaux", 1.0, 0.5),
    ("inm", "follow", "fb", 1.0, 0.5),
]
N_HIGH_LOAD = [
    ("out", "loopb", "load", 1.0, 0.5),
    ("load", "loop", "vaux", 1.0, 0.5),
]
N_HIGH_PAIR = [
    ("vss", "vss", "vss", 3.0, 1.0),
    ("d1", "inp", "s1", 3.0, 1.0),
    ("d2", "inm", "s2", 3.0, 1.0),
    ("d2", "inm", "s2", 3.0, 1.0),
    ("d1", "inp", "s1", 3.0, 1.0),
    ("vss", "vss", "vss", 3.0, 1.0),
    ("vss", "vss", "vss", 4.0, 0.5),
    ("f1", "vbic", "d1", 4.0, 0.5),
    ("f2", "vbic", "d2", 4.0, 0.5),
    ("f2", "vbic", "d2", 4.0, 0.5),
    ("f1", "vbic", "d1", 4.0, 0.5),
    ("vss", "vss", "vss", 4.0, 0.5),
    ("s1", "sense", "t", 2.0, 0.13),
    ("s2", "sense", "t", 2.0, 0.13),
    ("s1", "loop", "sm", 2.0, 0.13),
    ("t", "vbn", "vss", 1.1, 2.0),
    ("s1", "vbn", "tf1", 2.2, 2.0),
    ("s2", "vbn", "tf2", 2.2, 2.0),
    ("tf1", "follow", "vss", 1.0, 0.13),
    ("tf2", "follow", "vss", 1.0, 0.13),
]
P_LOW = [
    ("inp", "senseb", "om", 2.0, 0.5),
    ("inm", "senseb", "op", 2.0, 0.5),
    ("inp", "followb", "vaux", 2.0, 0.5),
    ("inm", "followb", "fb", 2.0, 0.5),
]
P_LOW_LOAD = [
    ("out", "loop", "load", 2.0, 0.5),
    ("load", "loopb", "vaux", 2.0, 0.5),
]
P_LOW_CASCODE = [
    ("vdd", "vdd", "vdd", 1.0, 0.4),
    ("x1", "vbpc", "f1", 1.0, 0.4),
    ("out", "vbpc", "f2", 1.0, 0.4),
    ("out", "vbpc", "f2", 1.0, 0.4),
    ("x1", "vbpc", "f1", 1.0, 0.4),
    ("vdd", "vdd", "vdd", 1.0, 0.4),
]
P_LOW_FOLLOW = [
    ("f1", "followb", "pf1", 2.0, 0.13),
    ("f2", "followb", "pf2", 2.0, 0.13),
    ("vdd", "vdd", "vdd", 5.0, 1.0),
    ("pf1", "vbpf", "vdd", 5.0, 1.0),
    ("pf2", "vbpf", "vdd", 5.0, 1.0),
    ("pf2", "vbpf", "vdd", 5.0, 1.0),
    ("pf1", "vbpf", "vdd", 5.0, 1.0),
    ("pf1", "vbpf", "vdd", 5.0, 1.0),
    ("pf2", "vbpf", "vdd", 5.0, 1.0),
    ("pf2", "vbpf", "vdd", 5.0, 1.0),
    ("pf1", "vbpf", "vdd", 5.0, 1.0),
    ("vdd", "vdd", "vdd", 5.0, 1.0),
    ("vbpf", "vbpf", "vdd", 5.0, 1.0),
    ("vbpf", "vbpf", "vdd", 5.0, 1.0),
    ("vbpc", "vbpc", "rc", 2.0, 0.4),
    ("rc", "vbpc", "rt", 1.0, 1.5),
]
P_HIGH = [
    ("vbnc", "vbp", "vdd", 7.0, 4.0),
    ("vbnc", "vbp", "vdd", 7.0, 4.0),
    ("vbp", "vbp", "vdd", 8.0, 4.0),
    ("vbp", "vbp", "vdd", 8.0, 4.0),
    ("vdd", "vdd", "vdd", 8.0, 4.0),
    ("f1", "vbp", "vdd", 8.0, 4.0),
    ("f2", "vbp", "vdd", 8.0, 4.0),
    ("f2", "vbp", "vdd", 8.0, 4.0),
    ("f1", "vbp", "vdd", 8.0, 4.0),
    ("vdd", "vdd", "vdd", 8.0, 4.0),
]

BAND = RAIL + 4.0
RDEG_X = 4.6
RBI_X = 11.5
TIE_DROP_X = 23.0
JOIN_X = {
    "inp": 4.55, "inm": 6.15, "om": 2.23, "op": 3.83, "vaux": 5.43, "fb": 7.03, "out": 11.1,
    "load": 8.95, "f1": 25.15, "f2": 29.0, "vbp": 35.45, "vbpf": 38.55, "vbpc": 49.08, "vbnc": 53.41,
    "x1": 19.25, "vbic": 30.39, "vdd": 41.43, "vss": 48.36, "s1": 14.43, "s2": 43.04, "sm": 36.12,
    "rt": 55.19,
}
TOP_PIN_X = {"sense": 12.4, "follow": 27.5, "loop": 9.79, "loopb": 8.19, "senseb": 3.0, "followb": 24.0}

CHANNELS = {
    "c0": ["x1 vbp vbpf sbf vbpc sbc vbnc rn", "y1", "out", "y2", "vbic rm", "s1 sm vdd s2", "rt"],
    "c1": ["sense", "inp vbic", "inm", "loopb loop", "follow", "vbn", "vbnc", "x1 vdd"],
    "c2": ["senseb followb vbpf", "loop vbpc", "loopb", "om inm out d1 t tf1", "op load vss", "fb s1 tf2",
           "vaux d2 sm", "inp s2", "f1", "f2"],
    "c3": ["vbp", "inp vaux vdd rc rt", "om inm fb out pf1 vbpc", "f2 vbpf", "op load x1 pf2", "f1"],
    "c4": ["vbnc", "f2", "vbp", "f1", "out"],
}
JOINS = {
    "inp": ["c1", "c2", "c3"], "inm": ["c1", "c2", "c3"],
    "om": ["c2", "c3"], "op": ["c2", "c3"], "vaux": ["c2", "c3"], "fb": ["c2", "c3"],
    "out": ["c0"], "load": ["c2", "c3"],
    "f1": ["c2", "c3", "c4"], "f2": ["c2", "c3", "c4"],
    "vbp": ["c0", "c3", "c4"], "vbpf": ["c0", "c2", "c3"], "vbpc": ["c0", "c2", "c3"],
    "vbnc": ["c0", "c1", "c4"], "x1": ["c0", "c1", "c3"], "vbic": ["c0", "c1"],
    "vdd": ["c0", "c1", "c3"], "vss": ["c2"],
    "s1": ["c0", "c2"], "s2": ["c0", "c2"], "sm": ["c0", "c2"], "rt": ["c0", "c3"],
}
TOP_PINS = {"sense": ["c1"], "follow": ["c1"], "loop": ["c1", "c2"], "loopb": ["c1", "c2"],
            "senseb": ["c2"], "followb": ["c2"]}


def draw(layout):
    canvas = Canvas(layout, "ota_a1")

    # FLOOR PLAN
    tops, bottoms = {}, {}
    tops["c0"] = BAND + 0.5 * len(CHANNELS["c0"])
    bottoms["n_low"] = tops["c0"] + 0.35
    tops["c1"] = bottoms["n_low"] + 2.0 + 0.8 + 0.5 * len(CHANNELS["c1"])
    bottoms["n_high"] = tops["c1"] + 0.75
    tops["c2"] = bottoms["n_high"] + 4.0 + 0.35 + 0.5 * len(CHANNELS["c2"])
    bottoms["p_low"] = tops["c2"] + 0.75
    tops["c3"] = bottoms["p_low"] + 5.0 + 1.9 + 0.5 * len(CHANNELS["c3"])
    bottoms["p_high"] = tops["c3"] + 0.75
    tops["c4"] = bottoms["p_high"] + 8.0 + 0.35 + 0.5 * len(CHANNELS["c4"])
    height = tops["c4"] + 0.3 + RAIL
    wiring = Wiring(canvas, height)
    for name, slots in CHANNELS.items():
        wiring.channel(name, tops[name], slots)

    # DEVICES
    # Narrow devices in a tall row stand at its drain side, which keeps out, x1, f1 and f2 short.
    row(canvas, wiring, "nmos", 1.2, bottoms["n_low"], N_LOW, "top", "c0", "c1")
    x = row(canvas, wiring, "nmos", 1.2, bottoms["n_high"], N_HIGH, "bottom", "c2", "c1")
    x = row(canvas, wiring, "nmos", x, bottoms["n_high"] + 3.0, N_HIGH_LOAD, "bottom", "c2", "c1")
    n_high_end = row(canvas, wiring, "nmos", x, bottoms["n_high"], N_HIGH_PAIR, "bottom", "c2", "c1")
    x = row(canvas, wiring, "pmos", 1.2, bottoms["p_low"], P_LOW, "bottom", "c3", "c2")
    x = row(canvas, wiring, "pmos", x, bottoms["p_low"] + 3.0, P_LOW_LOAD, "bottom", "c3", "c2")
    x = row(canvas, wiring, "pmos", x, bottoms["p_low"] + 4.0, P_LOW_CASCODE, "bottom", "c3", "c2")
    p_low_end = row(canvas, wiring, "pmos", x, bottoms["p_low"], P_LOW_FOLLOW, "bottom", "c3", "c2")
    ends = [row(canvas, wiring, "nmos", BIAS_X, bottoms["n_low"], N_BIAS, "top", "c0", "c1"),
            n_high_end, p_low_end,
            row(canvas, wiring, "pmos", 1.2, bottoms["p_high"], P_HIGH, "bottom", "c4", "c3")]
    # The outline stays fixed, because the channel is assembled from it.
    width = WIDTH
    if max(ends) + 0.6 > width:
        raise ValueError("the rows do not fit in the outline")
    canvas.box("NWell", 0.9, bottoms["p_low"] - 0.6, max(ends[2:]) - 0.1, height - 0.15)

    # WELL TIES
    # The lower PMOS row lies more than 20 um from the rail's ties, so a line of its own runs over it.
    tie_y = bottoms["p_low"] + 5.0 + 0.75
    for x in range(3, int(ends[2]) - 3, 3):
        canvas.place("ntap1", x, tie_y, w="1u", l="0.78u")
    canvas.hline("Metal1", 3.08, int(ends[2]) - 3.08, tie_y + 0.39, 0.6)
    wiring.drop(TIE_DROP_X, tie_y + 0.39, "c3", "vdd")
    for name, tall in (("p_low", 5.0), ("p_high", 8.0)):
        canvas.box("pSD", 1.0, bottoms[name] - 0.3, max(ends[2:]) - 0.3, bottoms[name] + tall + 0.3)

    # RESISTORS
    # The degeneration is two rppd segments with sm between them, the bias resistors one rhigh line.
    heads = resistor(canvas, wiring, "rppd", RDEG_X, RAIL + 1.4, 25.0, ("s1", None), "c0")
    resistor(canvas, wiring, "rppd", RDEG_X + 26.6, RAIL + 1.4, 25.0, ("sm", "s2"), "c0")
    canvas.hline("Metal1", heads[1][0] - 0.23, RDEG_X + 26.6 - 0.05, heads[1][1], 0.26)
    resistor(canvas, wiring, "rhigh", RBI_X, RAIL + 3.0, 27.0, ("vbic", "vdd"), "c0")
    resistor(canvas, wiring, "rhigh", RBI_X + 28.6, RAIL + 3.0, 6.0, ("vdd", "rt"), "c0")
    resistor(canvas, wiring, "rhigh", RBI_X + 36.2, RAIL + 3.0, 6.0, ("rm", "vss"), "c0")

    # LOAD CAPACITOR
    # It lies over the lower rows, its grounded plate between them and the upper metals.
    cap_x, cap_y = 1.6, RAIL + 0.8
    canvas.place("cmim", cap_x, cap_y, w=f"{CAP}u", l=f"{CAP}u")
    canvas.box("Metal5", cap_x - 0.6, 0.2, cap_x + CAP + 0.6, cap_y)
    canvas.via("Metal1", "Metal5", 9.0, RAIL / 2, columns=6, rows=2)
    for layer in ("Metal2", "Metal3", "Metal4"):
        wiring.wire(layer, 7.7, 0.4, 10.3, 1.2, "vss")
    contact_y = cap_y + CAP + 0.6 + 0.62
    canvas.via("Metal4", "TopMetal1", JOIN_X["load"], contact_y, columns=2, rows=2)
    canvas.vline("TopMetal1", JOIN_X["load"], cap_y + CAP - 1.0, contact_y, 1.64)

    # OUTPUT
    # Above the load capacitor's bottom plate out leaves Metal4 and runs on Metal5, one layer clear
    # of the Metal4 joins and top pins beside it. It crosses to its pin over the middle of the
    # folding sources, where only their Metal1 and a few joins lie below.
    x = JOIN_X["out"]
    rise_y = contact_y + 0.2
    out_y = bottoms["p_high"] + 4.0
    pin_y = wiring.tracks["c4", "out"]
    wiring.via("Metal4", "Metal5", x, rise_y, "out")
    wiring.vline("Metal5", x, rise_y, out_y + 0.1, "out")
    for channel in ("c2", "c3", "c4"):
        y = wiring.tracks[channel, "out"]
        column = x if channel != "c4" else OUT_X
        wiring.via("Metal3", "Metal5", column, y, "out")
        canvas.vline("Metal4", column, y - 0.3, y + 0.3, 0.29)
        wiring.wire("Metal4", column - 0.145, y - 0.3, column + 0.145, y + 0.3, "out")
        wiring.reach(channel, "out", column)
    canvas.hline("Metal5", x - 0.1, OUT_X + 0.1, out_y)
    wiring.wire("Metal5", x - 0.1, out_y - 0.1, OUT_X + 0.1, out_y + 0.1, "out")
    wiring.vline("Metal5", OUT_X, out_y - 0.1, pin_y, "out")

    # JOINS AND PINS
    for net, x in JOIN_X.items():
        wiring.join(net, x, JOINS[net], {"load": contact_y, "out": rise_y}.get(net))
    for net, x in TOP_PIN_X.items():
        wiring.top_pin(TOP_PINS[net], net, x)
    for net in ("om", "op", "vaux", "fb"):
        wiring.left_pin("c2", net)
    wiring.left_pin("c1", "vbn")
    wiring.right_pin("c4", "out", width)
    wiring.finish()

    rails(canvas, width, height, {"ptap1": [0.5 + 3.0 * k for k in range(int(width / 3))],
                                  "ntap1": [2.5 + 3.0 * k for k in range(int((max(ends[2:]) - 4.0) / 3))]})
    return canvas.cell


if __name__ == "__main__":
    write_gds(draw)
