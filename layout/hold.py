import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import RAIL, Canvas, rails, write_gds  # noqa: E402


# DRAWING HELPERS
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


# THE CELL
HEIGHT = 50.5
WIDTH = 30.4
CAP = 18.2
CAP_X = 8.0


def gate_pair(canvas, y, loop_x, loopb_x):
    """Loop gates with their strips joined, a well tie over the PMOS and its line to vdd."""
    n = mos(canvas, "nmos", 2.0, y, 1.0, 0.5)
    p = mos(canvas, "pmos", 2.0, y + 3.2, 2.0, 0.5)
    for x in n["strips"]:
        canvas.via("Metal1", "Metal2", x, y + 0.5)
        canvas.via("Metal1", "Metal2", x, y + 4.2)
        canvas.vline("Metal2", x, y + 0.5, y + 4.2)
    for device, x in ((n, loop_x), (p, loopb_x)):
        canvas.hline("Metal1", device["gates"][0], x + 0.145, device["bar"], 0.21)
        canvas.via("Metal1", "Metal2", x, device["bar"])
    canvas.place("ntap1", 2.0, y + 6.1, w="1u", l="0.78u")
    canvas.box("NWell", 0.5, y + 2.6, 5.2, y + 8.5)
    canvas.stack("Metal1", "Metal4", 2.5, y + 6.49)
    canvas.vline("Metal4", 2.5, y + 6.49, HEIGHT - RAIL / 2)
    return n["strips"]


def draw(layout):
    canvas = Canvas(layout, "hold")
    loop_x, loopb_x = 5.0, 5.6

    # HOLD CAPACITORS
    # Both bottom plates are one vss plate, tied to the rail below.
    caps = {"ccm": 4.0, "cos": 26.0}
    for y in caps.values():
        canvas.place("cmim", CAP_X, y, w=f"{CAP}u", l=f"{CAP}u")
    plate_top = caps["cos"] + CAP + 0.6
    canvas.box("Metal5", CAP_X - 0.6, 0.2, WIDTH - 0.6, plate_top)
    canvas.via("Metal1", "Metal5", CAP_X + CAP / 2, RAIL / 2, columns=20, rows=2)

    # SHIELD
    # A grounded TopMetal2 plate covers both top plates, so no line drawn over the block above
    # can couple into C_os or C_cm. It is tied to the vss plate beside the capacitors.
    canvas.box("TopMetal2", CAP_X - 0.6, 0.2, WIDTH - 0.6, plate_top)
    for y in (6.0, 13.0, 20.0, 28.0, 35.0, 42.0):
        canvas.via("Metal5", "TopMetal2", WIDTH - 1.8, y)

    # LOOP GATES
    # Each pair sits beside its own capacitor. The upper NMOS lies too far from the rail's
    # substrate ties, so it has its own, tied up to the vss plate.
    for net, source, y in (("ccm", "a2out", 9.0), ("cos", "a1out", 31.0)):
        outer, inner = gate_pair(canvas, y, loop_x, loopb_x)
        canvas.hline("Metal2", 0.5, outer, y + 2.1)
        canvas.pin(source, 0, y + 2.0, 0.8, y + 2.2)
        line = y + 2.0
        contact = CAP_X - 1.26
        canvas.via("Metal2", "TopMetal1", contact, line, columns=2, rows=2)
        canvas.hline("TopMetal1", contact, CAP_X + 1.0, line, 1.64)
        canvas.via("Metal2", "Metal3", inner, line)
        canvas.hline("Metal3", inner, WIDTH - 0.35, line)
        canvas.via("Metal2", "Metal3", WIDTH - 0.35, line)
        canvas.pin(net, WIDTH - 0.8, line - 0.1, WIDTH, line + 0.1)
    canvas.place("ptap1", 4.2, 31.0)
    canvas.hline("Metal1", 4.3, CAP_X + 0.5, 31.39, 0.5)
    canvas.stack("Metal1", "Metal5", CAP_X + 0.3, 31.39, columns=2)

    # CONTROLS
    for x, net in ((loop_x, "loop"), (loopb_x, "loopb")):
        canvas.vline("Metal2", x, 10.37, HEIGHT)
        canvas.pin(net, x - 0.1, HEIGHT - 1.0, x + 0.1, HEIGHT)

    rails(canvas, WIDTH, HEIGHT, {"ptap1": [1.0 + 3.0 * k for k in range(9)], "ntap1": []})
    canvas.stack("Metal1", "Metal4", 2.5, HEIGHT - RAIL / 2)
    return canvas.cell


if __name__ == "__main__":
    write_gds(draw)
