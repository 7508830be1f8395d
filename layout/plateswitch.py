# Switches on the right plates of Cs1, p half on the left, n half mirrored on the right
import sys

from kit import Sheet, load_kit, write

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


def draw(layout):
    load_kit()
    sheet = Sheet(layout, "plateswitch")

    def pin(net, x, bottom, half):
        sheet.box("Metal3", x - half, bottom, x + half, HEIGHT)
        sheet.box("Metal3.pin", x - half, HEIGHT - 1.0, x + half, HEIGHT)
        sheet.text("Metal3.text", net, x, HEIGHT - 0.5)

    nmos = sheet.device("nmos", w="1u", l="0.13u", ng="1")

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
        sheet.insert(nmos, x, NMOS)
        gx = x + 0.405
        sheet.box("GatPoly", gx - 0.065, NMOS - 0.5, gx + 0.065, NMOS)
        sheet.box("GatPoly", gx - 0.16, NMOS - 0.72, gx + 0.16, NMOS - 0.4)
        sheet.square("Cont", gx, NMOS - 0.56, 0.16)
        bus = P1 if gate == "p1" else P2
        sheet.box("Metal1", gx - 0.13, bus - 0.15, gx + 0.13, NMOS - 0.43)
        sheet.square("Via1", gx, bus, 0.19)

        for dx, net in ((0.15, left), (0.66, right)):
            sheet.box("Metal1", x + dx - 0.13, NMOS + 0.9, x + dx + 0.13, ROWS[net] + 0.15)
            sheet.square("Via1", x + dx, ROWS[net], 0.19)
            nodes.setdefault(net, []).append(x + dx)

    # gate buses, one pin each side
    for y, net in ((P1, "p1"), (P2, "p2")):
        reach = -RISERS[net]
        sheet.box("Metal2", CENTRE - reach - 0.2, y - 0.2, CENTRE + reach + 0.2, y + 0.2)
        for x in (CENTRE - reach, CENTRE + reach):
            sheet.square("Via2", x, y, 0.19)
            pin(net, x, y - 0.2, 0.25)

    # switch nodes to their risers
    for net, xs in nodes.items():
        y = ROWS[net]
        span = xs + [risers[net]]
        sheet.box("Metal2", min(span) - 0.145, y - 0.15, max(span) + 0.145, y + 0.15)
        sheet.square("Via2", risers[net], y, 0.19)

    # substrate tap
    ptap = sheet.device("ptap1", w="15u", l="1u")
    sheet.insert(ptap, CENTRE - 7.5, PTAP)

    # remaining pins on the top edge
    for net in ("rp", "rn", "sn", "sp", "vcmi"):
        pin(net, risers[net], ROWS[net] - 0.25, 0.25)
    y = PTAP + 0.5
    for x in (CENTRE + RISERS["vss"], CENTRE - RISERS["vss"]):
        for dx in (-0.5, 0.5):
            sheet.square("Via1", x + dx, y, 0.19)
            sheet.square("Via2", x + dx, y, 0.19)
        sheet.box("Metal2", x - 0.8, y - 0.25, x + 0.8, y + 0.25)
        pin("vss", x, y - 0.3, 1.0)

    sheet.box("prBoundary", 0, 0, WIDTH, HEIGHT)
    return sheet.cell


if __name__ == "__main__":
    write(draw, sys.argv[1])
