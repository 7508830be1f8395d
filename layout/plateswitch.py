# Switches on the right plates of Cs1, p half on the left, n half mirrored on the right
import os
import sys

import klayout.db as db

if db.Library.library_by_name("SG13_dev") is None:
    pycells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [pycells, os.path.join(pycells, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401

WIDTH = 17.2
HEIGHT = 9.0
CENTRE = WIDTH / 2

# Rows (um from the bottom)
PTAP = 1.1
P2 = 3.1
P1 = 3.9
NMOS = 5.1
LINK = 6.7
OUTER = 7.5

# Left half switches: offset of the active's left edge from the centre, gate, left and right nets
SWITCHES = [
    (-3.06, "p2", "sn", "rp"),
    (-1.36, "p1", "rp", "vcmi"),
]
MIRROR = {"rp": "rn", "sn": "sp"}

# Vertical Metal3 per net, offset from the centre, left half
RISERS = {"vcmi": 0.0, "p1": -1.2, "rp": -2.4, "p2": -3.6, "sn": -4.8, "vss": -6.6}
ROWS = {"rp": LINK, "rn": LINK, "sn": OUTER, "sp": OUTER, "vcmi": OUTER}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "prBoundary": (189, 0),
}


def draw(layout):
    cell = layout.create_cell("plateswitch")
    layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(name, x, y, size):
        box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(pcell, x, y):
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, y)))

    def pcell(name, **params):
        return layout.create_cell(name, "SG13_dev", params)

    def pin(net, x, bottom, half):
        box("Metal3", x - half, bottom, x + half, HEIGHT)
        box("Metal3.pin", x - half, HEIGHT - 1.0, x + half, HEIGHT)
        cell.shapes(layer["Metal3.text"]).insert(db.DText(net, db.DTrans(x, HEIGHT - 0.5)))

    nmos = pcell("nmos", w="1u", l="0.13u", ng="1")

    # both halves
    switches = []
    for offset, gate, left, right in SWITCHES:
        switches.append((CENTRE + offset, gate, left, right))
        switches.append((CENTRE - offset - 0.81, gate, MIRROR.get(right, right), MIRROR.get(left, left)))
    risers = {}
    for net, offset in RISERS.items():
        risers[net] = CENTRE + offset
        risers[MIRROR.get(net, net)] = CENTRE - offset

    # switches with gate contacts below
    nodes = {}
    for x, gate, left, right in switches:
        place(nmos, x, NMOS)
        gx = x + 0.405
        box("GatPoly", gx - 0.065, NMOS - 0.5, gx + 0.065, NMOS)
        box("GatPoly", gx - 0.16, NMOS - 0.72, gx + 0.16, NMOS - 0.4)
        via("Cont", gx, NMOS - 0.56, 0.16)
        bus = P1 if gate == "p1" else P2
        box("Metal1", gx - 0.13, bus - 0.15, gx + 0.13, NMOS - 0.43)
        via("Via1", gx, bus, 0.19)

        for dx, net in ((0.15, left), (0.66, right)):
            box("Metal1", x + dx - 0.13, NMOS + 0.9, x + dx + 0.13, ROWS[net] + 0.15)
            via("Via1", x + dx, ROWS[net], 0.19)
            nodes.setdefault(net, []).append(x + dx)

    # gate buses, one pin each side
    for y, net in ((P1, "p1"), (P2, "p2")):
        reach = -RISERS[net]
        box("Metal2", CENTRE - reach - 0.2, y - 0.2, CENTRE + reach + 0.2, y + 0.2)
        for x in (CENTRE - reach, CENTRE + reach):
            via("Via2", x, y, 0.19)
            pin(net, x, y - 0.2, 0.25)

    # switch nodes to their risers
    for net, xs in nodes.items():
        y = ROWS[net]
        span = xs + [risers[net]]
        box("Metal2", min(span) - 0.145, y - 0.15, max(span) + 0.145, y + 0.15)
        via("Via2", risers[net], y, 0.19)

    # substrate tap
    ptap = pcell("ptap1", w="15u", l="1u")
    place(ptap, CENTRE - 7.5, PTAP)

    # remaining pins on the top edge
    for net in ("rp", "rn", "sn", "sp", "vcmi"):
        pin(net, risers[net], ROWS[net] - 0.25, 0.25)
    y = PTAP + 0.5
    for x in (CENTRE + RISERS["vss"], CENTRE - RISERS["vss"]):
        for dx in (-0.5, 0.5):
            via("Via1", x + dx, y, 0.19)
            via("Via2", x + dx, y, 0.19)
        box("Metal2", x - 0.8, y - 0.25, x + 0.8, y + 0.25)
        pin("vss", x, y - 0.3, 1.0)

    box("prBoundary", 0, 0, WIDTH, HEIGHT)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    draw(layout)
    layout.write(sys.argv[1])
