import klayout.db as db

from input_gate import METAL, VIA, Cell
from drawing import write_gds

METAL5 = (67, 0)
VIA4 = (66, 0)
TOP_VIA = (125, 0)
TOP_METAL = (126, 0)

# Fingers of the matched groups in order along the row. None is a dummy tied to the rail.
DIODE_GROUP = [None, "dn", "mp", "dn", "dn", "mp", "dn", None]
LOAD_GROUP = [None, "dp", "pt", None]
WIDTH, HEIGHT = 33.0, 17.0

def resistor(bias, x, y, length):
    """One straight rhigh segment along x, returning the centres of its left and right heads."""
    variant = bias.layout.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": f"{length}u"})
    bias.cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(1, False, x + length, y)))
    return (x - 0.28, y + 0.25), (x + length + 0.28, y + 0.25)


def strap(bias, left, right):
    bias.box(METAL[1], left[0] - 0.13, left[1] - 0.23, right[0] + 0.13, right[1] + 0.23)


def capacitor(bias, net, x, y, out):
    """A 0.2 pF MIM with its bottom plate dropped to the vss rail and its top plate brought out above."""
    bias.pcell("cmim", x, y, w="11.5u", l="11.5u")
    drop = x + 5.75
    for level in (4, 3, 2):
        bias.box(METAL[level], drop - 0.2, y - 0.5, drop + 0.2, y - 0.1)
    bias.box(VIA4, drop - 0.095, y - 0.395, drop + 0.095, y - 0.205)
    for level in (3, 2, 1):
        bias.via(level, drop, y - 0.3)

    # top plate through an island of metal5
    island = y + 12.7
    bias.box(TOP_METAL, out - 0.82, y + 11.0, out + 0.82, island + 1.8)
    bias.box(METAL5, out - 0.9, island, out + 0.9, island + 1.8)
    bias.box(TOP_VIA, out - 0.21, island + 0.69, out + 0.21, island + 1.11)
    bias.box(VIA4, out - 0.095, island + 0.205, out + 0.095, island + 0.395)
    bias.box(METAL[4], out - 0.2, island + 0.1, out + 0.2, island + 0.5)
    bias.columns.append((net, out, island + 0.3, 4))


def draw(layout):
    bias = Cell(layout, "channel_bias", WIDTH, HEIGHT)

    # DIODE AND MIRROR
    # xdn's four fingers and xmp's two share one centroid.
    x = 1.6
    for finger in DIODE_GROUP:
        if finger is None:
            x = bias.mos("nmos", x, "vss", "vss", "vss", 2, 2)
        elif finger == "dn":
            x = bias.mos("nmos", x, "vss", "ibias", "ibias", 2, 2)
        else:
            x = bias.mos("nmos", x, "vss", "ibias", "vbp", 2, 2)

    # TAIL REPLICA
    x = bias.mos("nmos", x, "vss", "vbt", "vbt", 4, 1, ng=2)

    # LOAD REPLICA AND ITS MIRROR
    # xdp and xpt are single 3.2 um fingers, near the loads' 3.4 um. Drawn as two 1.6 um fingers
    # each, their narrow-width effect moved the loads' current, and at ss_cold C_cm then settled
    # 37 mV below where the preset leaves it.
    pmos_x = 7.6
    well_x = pmos_x - 1.0
    for finger in LOAD_GROUP:
        if finger is None:
            pmos_x = bias.mos("pmos", pmos_x, "vdd", "vdd", "vdd", 3.2, 1)
        elif finger == "dp":
            pmos_x = bias.mos("pmos", pmos_x, "vdd", "vbp", "vbp", 3.2, 1)
        else:
            pmos_x = bias.mos("pmos", pmos_x, "vdd", "vbp", "vbt", 3.2, 1)

    # DIVIDER
    # Two rows under the capacitors. xr1 and xr3 are each two equal segments in series.
    r3b = resistor(bias, 1.3, 8.0, 11)
    r3a = resistor(bias, 13.9, 8.0, 11)
    r1a = resistor(bias, 1.3, 9.5, 8)
    r1b = resistor(bias, 10.9, 9.5, 8)
    r2 = resistor(bias, 20.5, 9.5, 2)
    ground, supply = r3b[0], r1a[0]
    bias.box(METAL[1], ground[0] - 0.13, 1.59, ground[0] + 0.13, ground[1] + 0.23)
    bias.box(METAL[1], supply[0] - 0.13, supply[1] - 0.23, supply[0] + 0.13, HEIGHT - 1.59)
    strap(bias, r3b[1], r3a[0])
    strap(bias, r1a[1], r1b[0])
    strap(bias, r1b[1], r2[0])
    bias.column("vcm", *r1b[1], True)
    bias.column("vaux", *r2[1], True)
    bias.column("vaux", *r3a[1], True)

    # CAPACITORS
    # Each top plate leaves beside the load group, where metal4 is free.
    capacitor(bias, "vcm", 1.6, 1.0, 2.6)
    capacitor(bias, "vaux", 14.9, 1.0, 25.4)

    # WIRING
    heights = {"ibias": 5.0, "vbp": 5.5, "vbt": 6.0, "vcm": 6.5, "vaux": 7.0}
    pins = [("ibias", "left", 0), ("vbp", "right", 0), ("vbt", "right", 0), ("vcm", "right", 0), ("vaux", "right", 0)]
    bias.tracks(heights, pins)
    bias.wells(well_x, pmos_x + 0.4, 11.0)
    bias.rails()
    return bias.cell


if __name__ == "__main__":
    write_gds(draw)
