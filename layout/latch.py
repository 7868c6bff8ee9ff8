from input_gate import METAL, Cell
from drawing import write_gds

# Fingers of the matched pairs in order along each row. None is a dummy tied to the rail.
INPUT_PAIR = [None, "p", "m", "m", "p", None]
CROSS_PAIR = [None, "m", "p", "p", "m", None]


def shield(latch, heights, nets):
    """Metal3 tracks tied to the vss rail beside the named nets' tracks."""
    x = 1.2
    end = max(column[1] for column in latch.columns if column[0] in nets) + 0.3
    latch.box(METAL[1], x - 0.105, 0.855, x + 0.105, 1.145)
    latch.via(1, x, 1.0)
    latch.vertical("vss", 2, x, 0.855, max(heights) + 0.145)
    for height in heights:
        latch.via(2, x, height)
        latch.box(METAL[3], x - 0.15, height - 0.12, end, height + 0.12)


def draw(layout):
    width, height = 37.0, 10.6
    latch = Cell(layout, "latch", width, height)

    # INPUT PAIR
    # Each 1.2 um device is two 0.6 um fingers in an ABBA row, so the pair shares one centroid.
    # inp's fingers drain xm and inm's drain xp, as in the schematic.
    x = 1.6
    for side in INPUT_PAIR:
        if side is None:
            x = latch.mos("nmos", x, "vss", "vss", "vss", 0.6, 0.5)
        else:
            drain = "xm" if side == "p" else "xp"
            x = latch.mos("nmos", x, "tail", "in" + side, drain, 0.6, 0.5)

    # TAIL
    x = latch.mos("nmos", x, "vss", "clk", "tail", 2, 0.13, ng=2)

    # REGENERATION
    # The pmos pair sits over the nmos pair, which keeps outm and outp short. Each finger has its
    # drain on the left, so its gate column lies beside its source rather than beside its drain.
    cross_x = x
    for side in CROSS_PAIR:
        other = "p" if side == "m" else "m"
        if side is None:
            x = latch.mos("nmos", x, "vss", "vss", "vss", 0.5, 0.2)
        else:
            x = latch.mos("nmos", x, "out" + side, "out" + other, "x" + side, 0.5, 0.2)
    pmos_x = cross_x
    for side in CROSS_PAIR:
        other = "p" if side == "m" else "m"
        if side is None:
            pmos_x = latch.mos("pmos", pmos_x, "vdd", "vdd", "vdd", 0.5, 0.2)
        else:
            pmos_x = latch.mos("pmos", pmos_x, "out" + side, "out" + other, "vdd", 0.5, 0.2)

    # PRECHARGE
    # The clock comes down beside the precharge devices, above the tail and away from the input tracks.
    precharge_x = cross_x - 4 * 1.43
    clock_x = precharge_x - 0.5
    well_x = precharge_x - 1.0
    for node in ("xm", "outm", "outp", "xp"):
        precharge_x = latch.mos("pmos", precharge_x, "vdd", "clk", node, 0.5, 0.13)

    # ISOLATION
    x = max(x, pmos_x)
    pmos_x = x
    for output, node, n_width, p_width in (
        ("set", "outm", 0.3, 0.6),
        ("reset", "outp", 0.3, 0.6),
        ("set_n", "set", 0.6, 1.2),
        ("reset_n", "reset", 0.6, 1.2),
    ):
        x = latch.mos("nmos", x, "vss", node, output, n_width, 0.13)
        pmos_x = latch.mos("pmos", pmos_x, "vdd", node, output, p_width, 0.13)

    # SR LATCH
    for output, drive, feedback, stack in (("q", "set_n", "qb", "q_stack"), ("qb", "reset_n", "q", "qb_stack")):
        x = latch.mos("nmos", x, stack, drive, output, 0.6, 0.13)
        x = latch.mos("nmos", x, "vss", feedback, stack, 0.6, 0.13)
        pmos_x = latch.mos("pmos", pmos_x, "vdd", drive, output, 0.6, 0.13)
        pmos_x = latch.mos("pmos", pmos_x, "vdd", feedback, output, 0.6, 0.13)

    # OUTPUT BUFFER
    x = latch.mos("nmos", x, "vss", "qb", "d", 1, 0.13)
    pmos_x = latch.mos("pmos", pmos_x, "vdd", "qb", "d", 2, 0.13, ng=2)

    # WIRING
    # The input tracks run low between two vss shields and the clock runs high. outm and outp
    # each have one of the pair's drains beside them.
    heights = {
        "inp": 2.8, "inm": 3.3, "tail": 4.3, "outm": 4.8, "xm": 5.3, "xp": 5.8,
        "outp": 6.3, "clk": 6.8,
        "set": 2.3, "reset": 2.8, "set_n": 3.3, "reset_n": 3.8,
        "q": 4.3, "qb": 4.8, "q_stack": 5.3, "qb_stack": 5.8, "d": 6.3,
    }
    latch.tracks(heights, [("inp", "left", 0), ("inm", "left", 0), ("d", "right", 0), ("clk", "top", clock_x)])
    shield(latch, [heights["inp"] - 0.5, heights["inm"] + 0.5], ("inp", "inm"))
    latch.wells(well_x, width - 0.3, 6.0)
    latch.rails()
    return latch.cell


if __name__ == "__main__":
    write_gds(draw)
