# Cs1 and Ci1 of the input core in one common-centroid array of 250 fF MIM units
import sys

from kit import Sheet, load_kit, write

# Unit geometry (um). 12.855 um gives 249.9 fF with the model's perimeter term.
UNIT = 12.855
RING = 0.6
PLATE = UNIT + 2 * RING
NARROW = 0.6
CHANNEL = 9.0
BASE = 10.0
MARGIN = 1.0
# Dummy straps and vss taps sit 7 um into a plate, the grid point nearest its middle
MIDDLE = 7.0

# Rows from the bottom, active columns 0 to 7. A is Cs1p, B Cs1n, C Ci1p, D Ci1n.
# Every group has its centroid on the array centre for any CHANNEL, and the right half
# mirrors the left with p and n exchanged.
PATTERN = ["CDCABDCD", "DCDBACDC", "CDDCDCCD", "DCDBACDC", "CDCABDCD"]
PLATES = {"A": ("rp", "lp"), "B": ("rn", "ln"), "C": ("sn", "o1p"), "D": ("sp", "o1n")}

# Tracks in each channel, left to right, keyed by the column on its left
TRACKS = {
    0: ["sn", "o1p", "o1n", "sp"],
    2: ["sp", "o1n", "o1p", "sn", "rp", "lp", "ln", "rn"],
    4: ["rp", "lp", "ln", "rn", "sp", "o1n", "o1p", "sn"],
    6: ["sn", "o1p", "o1n", "sp"],
}
# Bus order keeps sn and sp apart and the driven plates off the summing nodes
BUSES = ["lp", "rp", "sn", "o1p", "o1n", "sp", "rn", "ln"]


def column_x(column):
    """Left edge of the Metal5 plate of a column, -1 and 8 being the dummies."""
    x = MARGIN
    for left in range(-1, column):
        x += PLATE + (CHANNEL if left in TRACKS else NARROW)
    return x


def track_x(left, net):
    position = TRACKS[left].index(net)
    offset = 1.0 + position if len(TRACKS[left]) == 8 else 1.5 + 2.0 * position
    return column_x(left) + PLATE + offset


def row_y(row):
    return BASE + (row + 1) * (PLATE + NARROW)


def draw(layout):
    load_kit()
    sheet = Sheet(layout, "caparray")
    unit = sheet.device("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    tap = sheet.device("ptap1", w="1u", l="1u")

    columns = range(-1, 9)
    rows = range(-1, 6)
    for column in columns:
        for row in rows:
            sheet.insert(unit, column_x(column) + RING, row_y(row) + RING)

    # active units into their channels
    reach = {}
    for row, line in enumerate(PATTERN):
        for column, group in enumerate(line):
            left = column - column % 2
            side = 1 if column % 2 == 0 else -1
            inner = column in (1, 3, 4, 6)
            edge = column_x(column) + RING + (UNIT if side > 0 else 0)
            base = row_y(row) + RING
            plate_edge = edge + side * RING
            for net, slot in zip(PLATES[group], (8.0, 10.0) if inner else (3.0, 5.0)):
                y = base + slot
                track = track_x(left, net)
                if net in ("rp", "rn", "sn", "sp"):
                    sheet.box("TopMetal1", edge - side * 2.0, y - 0.82, edge + side * 1.84, y + 0.82)
                    sheet.square("TopVia1", edge + side * 1.21, y, 0.42)
                    sheet.box("Metal5", edge + side * 0.9, y - 0.31, track + side * 0.25, y + 0.31)
                else:
                    sheet.box("Metal5", plate_edge - side * 0.3, y - 0.25, track + side * 0.25, y + 0.25)
                sheet.metal4_stack(track, y)
                reach[(left, net)] = max(reach.get((left, net), y), y)

    # tracks down to the buses
    bus_y = {net: 1.5 + index for index, net in enumerate(BUSES)}
    span = {}
    for (left, net), high in reach.items():
        track = track_x(left, net)
        sheet.box("Metal3", track - 0.25, bus_y[net] - 0.25, track + 0.25, high + 0.25)
        sheet.square("Via2", track, bus_y[net], 0.19)
        span.setdefault(net, []).append(track)

    # pins under the column bodies, mirrored about the centre
    width = column_x(8) + PLATE + MARGIN
    pins = {"o1p": column_x(1) + 4.0, "sn": column_x(1) + 10.0,
            "lp": column_x(3) + 4.0, "rp": column_x(3) + 10.0}
    mirror = {"o1p": "o1n", "sn": "sp", "lp": "ln", "rp": "rn"}
    pins.update({mirror[net]: width - x for net, x in list(pins.items())})

    def pin(net, x, top, half):
        sheet.box("Metal3", x - half, 0, x + half, top)
        sheet.box("Metal3.pin", x - half, 0, x + half, top)
        sheet.text("Metal3.text", net, x, 0.5)

    for net, x in pins.items():
        xs = span[net] + [x]
        y = bus_y[net]
        sheet.box("Metal2", min(xs) - 0.25, y - 0.25, max(xs) + 0.25, y + 0.25)
        sheet.square("Via2", x, y, 0.19)
        pin(net, x, y + 0.25, 0.3)

    # dummy ring, both plates on vss
    ring = [(c, -1) for c in columns] + [(8, r) for r in rows[1:]] + \
           [(c, 5) for c in reversed(columns[:-1])] + [(-1, r) for r in reversed(rows[1:-1])]
    for (c1, r1), (c2, r2) in zip(ring, ring[1:] + ring[:1]):
        x1, y1 = column_x(min(c1, c2)), row_y(min(r1, r2))
        if r1 == r2:
            x2 = column_x(max(c1, c2))
            yc = y1 + MIDDLE
            sheet.box("Metal5", x1 + PLATE - 1.0, yc - 1.5, x2 + 1.0, yc + 1.5)
            sheet.box("TopMetal1", x1 + PLATE - 2.0, yc - 1.5, x2 + 2.0, yc + 1.5)
            if x2 - x1 - PLATE > NARROW:
                xc = (x1 + PLATE + x2) / 2
                for dx in (-0.42, 0.42):
                    for dy in (-0.42, 0.42):
                        sheet.square("TopVia1", xc + dx, yc + dy, 0.42)
        else:
            y2 = row_y(max(r1, r2))
            xc = x1 + MIDDLE
            sheet.box("Metal5", xc - 1.5, y1 + PLATE - 1.0, xc + 1.5, y2 + 1.0)
            sheet.box("TopMetal1", xc - 1.5, y1 + PLATE - 2.0, xc + 1.5, y2 + 2.0)

    # vss taps under the bottom corner dummies, with the substrate tie
    for x in (column_x(-1) + MIDDLE, width - column_x(-1) - MIDDLE):
        sheet.box("Metal5", x - 1.0, 6.0, x + 1.0, BASE + 1.0)
        for dx in (-0.5, 0.5):
            for dy in (-0.5, 0.5):
                sheet.square("Via4", x + dx, 7.0 + dy, 0.19)
                sheet.square("Via3", x + dx, 7.0 + dy, 0.19)
        sheet.box("Metal4", x - 1.0, 6.0, x + 1.0, 8.0)
        sheet.insert(tap, x - 0.5, 3.5)
        sheet.square("Via1", x, 4.0, 0.19)
        sheet.box("Metal2", x - 0.3, 3.7, x + 0.3, 4.3)
        sheet.square("Via2", x, 4.0, 0.19)
        pin("vss", x, 8.0, 1.0)

    sheet.box("prBoundary", 0, 0, width, row_y(5) + PLATE + MARGIN)
    return sheet.cell


if __name__ == "__main__":
    write(draw, sys.argv[1])
