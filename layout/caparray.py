# Cs1 and Ci1 of the input core in one common-centroid array of 250 fF MIM units
import os
import sys

import klayout.db as db

if db.Library.library_by_name("SG13_dev") is None:
    pycells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [pycells, os.path.join(pycells, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401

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

LAYERS = {
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "prBoundary": (189, 0),
}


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
    cell = layout.create_cell("caparray")
    unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
    layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(name, x, y, size):
        box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(x, y):
        via("Via4", x, y, 0.19)
        box("Metal4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        via("Via3", x, y, 0.19)

    columns = range(-1, 9)
    rows = range(-1, 6)
    for column in columns:
        for row in rows:
            origin = db.DTrans(column_x(column) + RING, row_y(row) + RING)
            cell.insert(db.DCellInstArray(unit.cell_index(), origin))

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
                    box("TopMetal1", edge - side * 2.0, y - 0.82, edge + side * 1.84, y + 0.82)
                    via("TopVia1", edge + side * 1.21, y, 0.42)
                    box("Metal5", edge + side * 0.9, y - 0.31, track + side * 0.25, y + 0.31)
                else:
                    box("Metal5", plate_edge - side * 0.3, y - 0.25, track + side * 0.25, y + 0.25)
                stack(track, y)
                reach[(left, net)] = max(reach.get((left, net), y), y)

    # tracks down to the buses
    bus_y = {net: 1.5 + index for index, net in enumerate(BUSES)}
    span = {}
    for (left, net), high in reach.items():
        track = track_x(left, net)
        box("Metal3", track - 0.25, bus_y[net] - 0.25, track + 0.25, high + 0.25)
        via("Via2", track, bus_y[net], 0.19)
        span.setdefault(net, []).append(track)

    # pins under the column bodies, mirrored about the centre
    width = column_x(8) + PLATE + MARGIN
    pins = {"o1p": column_x(1) + 4.0, "sn": column_x(1) + 10.0,
            "lp": column_x(3) + 4.0, "rp": column_x(3) + 10.0}
    mirror = {"o1p": "o1n", "sn": "sp", "lp": "ln", "rp": "rn"}
    pins.update({mirror[net]: width - x for net, x in list(pins.items())})

    def pin(net, x, top, half):
        box("Metal3", x - half, 0, x + half, top)
        box("Metal3.pin", x - half, 0, x + half, top)
        cell.shapes(layer["Metal3.text"]).insert(db.DText(net, db.DTrans(x, 0.5)))

    for net, x in pins.items():
        xs = span[net] + [x]
        y = bus_y[net]
        box("Metal2", min(xs) - 0.25, y - 0.25, max(xs) + 0.25, y + 0.25)
        via("Via2", x, y, 0.19)
        pin(net, x, y + 0.25, 0.3)

    # dummy ring, both plates on vss
    ring = [(c, -1) for c in columns] + [(8, r) for r in rows[1:]] + \
           [(c, 5) for c in reversed(columns[:-1])] + [(-1, r) for r in reversed(rows[1:-1])]
    for (c1, r1), (c2, r2) in zip(ring, ring[1:] + ring[:1]):
        x1, y1 = column_x(min(c1, c2)), row_y(min(r1, r2))
        if r1 == r2:
            x2 = column_x(max(c1, c2))
            yc = y1 + MIDDLE
            box("Metal5", x1 + PLATE - 1.0, yc - 1.5, x2 + 1.0, yc + 1.5)
            box("TopMetal1", x1 + PLATE - 2.0, yc - 1.5, x2 + 2.0, yc + 1.5)
            if x2 - x1 - PLATE > NARROW:
                xc = (x1 + PLATE + x2) / 2
                for dx in (-0.42, 0.42):
                    for dy in (-0.42, 0.42):
                        via("TopVia1", xc + dx, yc + dy, 0.42)
        else:
            y2 = row_y(max(r1, r2))
            xc = x1 + MIDDLE
            box("Metal5", xc - 1.5, y1 + PLATE - 1.0, xc + 1.5, y2 + 1.0)
            box("TopMetal1", xc - 1.5, y1 + PLATE - 2.0, xc + 1.5, y2 + 2.0)

    # vss taps under the bottom corner dummies, with the substrate tie
    for x in (column_x(-1) + MIDDLE, width - column_x(-1) - MIDDLE):
        box("Metal5", x - 1.0, 6.0, x + 1.0, BASE + 1.0)
        for dx in (-0.5, 0.5):
            for dy in (-0.5, 0.5):
                via("Via4", x + dx, 7.0 + dy, 0.19)
                via("Via3", x + dx, 7.0 + dy, 0.19)
        box("Metal4", x - 1.0, 6.0, x + 1.0, 8.0)
        cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(x - 0.5, 3.5)))
        via("Via1", x, 4.0, 0.19)
        box("Metal2", x - 0.3, 3.7, x + 0.3, 4.3)
        via("Via2", x, 4.0, 0.19)
        pin("vss", x, 8.0, 1.0)

    box("prBoundary", 0, 0, width, row_y(5) + PLATE + MARGIN)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    draw(layout)
    layout.write(sys.argv[1])
