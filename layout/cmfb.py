# Switched-capacitor common-mode feedback, p half on the left, n half mirrored on the right
import os
import sys

import klayout.db as db

if db.Library.library_by_name("SG13_dev") is None:
    pycells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [pycells, os.path.join(pycells, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401

WIDTH = 36.0
HEIGHT = 39.0
CENTRE = WIDTH / 2

# Rows (um from the bottom)
PTAP = 22.0
PH2 = 24.0
PH1 = 24.8
NMOS = 26.0
LINK = 27.6
PAD = 28.4
PMOS = 29.0
PH1B = 32.6
PH2B = 33.4
NTAP = 34.4
VCMO = 36.6
CMREF = 37.4

# Left half switches: offset of the active's left edge from the centre, gates, left and right nets
SWITCHES = [
    (-10.6, "ph1", "ph1b", "outp", "rbp"),
    (-8.56, "ph2", "ph2b", "rbp", "vcmo"),
    (-5.45, "ph2", "ph2b", "cmref", "rtp"),
    (-3.0, "ph1", "ph1b", "rtp", "cmc"),
]
MIRROR = {"outp": "outn", "rbp": "rbn", "rtp": "rtn"}

# Vertical Metal3 per net, offset from the centre, left half
RISERS = {"outp": -11.3, "rbp": -9.2, "rtp": -3.9, "cmc": 0.0}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "prBoundary": (189, 0),
}


def draw(layout):
    cell = layout.create_cell("cmfb")
    layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(name, x, y, size):
        box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(pcell, x, y):
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, y)))

    def pcell(name, **params):
        return layout.create_cell(name, "SG13_dev", params)

    nmos = pcell("nmos", w="1u", l="0.13u", ng="1")
    pmos = pcell("pmos", w="2u", l="0.13u", ng="1")

    # both halves
    switches = []
    for offset, gate, gate_bar, left, right in SWITCHES:
        switches.append((CENTRE + offset, gate, gate_bar, left, right))
        switches.append((CENTRE - offset - 0.81, gate, gate_bar,
                         MIRROR.get(right, right), MIRROR.get(left, left)))
    risers = {}
    for net, offset in RISERS.items():
        risers[net] = CENTRE + offset
        risers[MIRROR.get(net, net)] = CENTRE - offset

    # transmission gates
    nodes = {}
    for x, gate, gate_bar, left, right in switches:
        place(nmos, x, NMOS)
        place(pmos, x, PMOS)
        gx = x + 0.405

        box("GatPoly", gx - 0.065, NMOS - 0.5, gx + 0.065, NMOS)
        box("GatPoly", gx - 0.16, NMOS - 0.72, gx + 0.16, NMOS - 0.4)
        via("Cont", gx, NMOS - 0.56, 0.16)
        bus = PH1 if gate == "ph1" else PH2
        box("Metal1", gx - 0.13, bus - 0.15, gx + 0.13, NMOS - 0.43)
        via("Via1", gx, bus, 0.19)

        box("GatPoly", gx - 0.065, PMOS + 2.0, gx + 0.065, PMOS + 2.5)
        box("GatPoly", gx - 0.16, PMOS + 2.4, gx + 0.16, PMOS + 2.72)
        via("Cont", gx, PMOS + 2.56, 0.16)
        bus = PH1B if gate_bar == "ph1b" else PH2B
        box("Metal1", gx - 0.13, PMOS + 2.43, gx + 0.13, bus + 0.15)
        via("Via1", gx, bus, 0.19)

        for dx, net in ((0.15, left), (0.66, right)):
            box("Metal1", x + dx - 0.13, NMOS + 0.9, x + dx + 0.13, PMOS + 0.1)
            nodes.setdefault(net, []).append(x + dx)

    # gate buses
    for y, reach in ((PH1, 13.85), (PH2, 13.85), (PH1B, 10.85), (PH2B, 10.85)):
        box("Metal2", CENTRE - reach, y - 0.2, CENTRE + reach, y + 0.2)

    # switch nodes joined between the rows
    for net, xs in nodes.items():
        if net in ("vcmo", "cmref"):
            for x in xs:
                via("Via1", x, PAD, 0.19)
                box("Metal2", x - 0.2, PAD - 0.2, x + 0.2, PAD + 0.2)
                via("Via2", x, PAD, 0.19)
            continue
        for x in xs:
            via("Via1", x, LINK, 0.19)
        span = xs + [risers[net]]
        box("Metal2", min(span) - 0.145, LINK - 0.15, max(span) + 0.145, LINK + 0.15)
        via("Via2", risers[net], LINK, 0.19)

    # capacitors, sense below and refresh above
    sense = pcell("cmim", w="10u", l="10u")
    refresh = pcell("cmim", w="5.8u", l="5.8u")
    for x in (CENTRE - 11.35, CENTRE + 1.35):
        place(sense, x, 1.6)
    for x in (CENTRE - 9.25, CENTRE + 3.45):
        place(refresh, x, 13.4)

    def stack(x, y):
        via("Via4", x, y, 0.19)
        box("Metal4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        via("Via3", x, y, 0.19)

    # bottom plates through Metal5 tabs on the top edge of each plate
    plates = [("outp", 12.2, HEIGHT), ("outn", 12.2, HEIGHT),
              ("rbp", 19.8, LINK + 0.2), ("rbn", 19.8, LINK + 0.2)]
    for net, top, end in plates:
        x = risers[net]
        box("Metal5", x - 0.25, top - 0.3, x + 0.25, top + 0.8)
        stack(x, top + 0.55)
        box("Metal3", x - 0.25, top + 0.3, x + 0.25, end)

    # top plates, with cmc bridging both sense capacitors
    for net in ("rtp", "rtn"):
        x = risers[net]
        box("TopMetal1", x - 0.82, 17.0, x + 0.82, 21.04)
        via("TopVia1", x, 20.41, 0.42)
        box("Metal5", x - 0.31, 20.1, x + 0.31, 21.6)
        stack(x, 21.3)
        box("Metal3", x - 0.25, 21.05, x + 0.25, LINK + 0.2)
    box("TopMetal1", CENTRE - 2.5, 6.0, CENTRE + 2.5, 12.3)
    box("TopMetal1", CENTRE - 0.82, 6.0, CENTRE + 0.82, 13.44)
    via("TopVia1", CENTRE, 12.81, 0.42)
    box("Metal5", CENTRE - 0.31, 12.5, CENTRE + 0.31, 14.0)
    stack(CENTRE, 13.7)
    box("Metal3", CENTRE - 0.25, 13.45, CENTRE + 0.25, HEIGHT)

    # taps and well
    ptap = pcell("ptap1", w="33.8u", l="1u")
    place(ptap, CENTRE - 16.9, PTAP)
    ntap = pcell("ntap1", w="24u", l="1u")
    place(ntap, CENTRE - 12.0, NTAP)
    box("NWell", CENTRE - 12.5, PMOS - 0.5, CENTRE + 12.5, NTAP + 1.5)

    def pin(net, x, bottom, half):
        box("Metal3", x - half, bottom, x + half, HEIGHT)
        box("Metal3.pin", x - half, HEIGHT - 1.0, x + half, HEIGHT)
        cell.shapes(layer["Metal3.text"]).insert(db.DText(net, db.DTrans(x, HEIGHT - 0.5)))

    # pins on the top edge
    for net in ("outp", "outn", "cmc"):
        pin(net, risers[net], HEIGHT - 1.0, 0.25)
    for net, y, offset in (("vcmo", VCMO, 7.9), ("cmref", CMREF, 5.3)):
        box("Metal2", CENTRE - offset - 0.2, y - 0.2, CENTRE + offset + 0.2, y + 0.2)
        for x in (CENTRE - offset, CENTRE + offset):
            via("Via2", x, y, 0.19)
            pin(net, x, PAD - 0.2, 0.25)
    for net, x, y in (("ph1", -13.6, PH1), ("ph2", 13.6, PH2), ("ph1b", -2.0, PH1B), ("ph2b", 2.0, PH2B)):
        via("Via2", CENTRE + x, y, 0.19)
        pin(net, CENTRE + x, y - 0.2, 0.25)
    for net, offset, y in (("vdd", 9.6, NTAP + 0.5), ("vss", 16.0, PTAP + 0.5)):
        for x in (CENTRE - offset, CENTRE + offset):
            for dx in (-0.5, 0.5):
                via("Via1", x + dx, y, 0.19)
                via("Via2", x + dx, y, 0.19)
            box("Metal2", x - 0.8, y - 0.25, x + 0.8, y + 0.25)
            if net == "vss":
                box("Metal1", x - 0.8, y - 0.3, x + 0.8, y + 0.3)
            pin(net, x, y - 0.3, 1.0)

    box("prBoundary", 0, 0, WIDTH, HEIGHT)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    draw(layout)
    layout.write(sys.argv[1])
