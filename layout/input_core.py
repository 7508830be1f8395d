# Input core: a row of sub-cells under the capacitor array, joined across one routing channel
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LAYERS, Sheet, db, write  # noqa: E402
import bootstrap  # noqa: E402
import caparray  # noqa: E402
import cmfb  # noqa: E402
import dacsw  # noqa: E402
import ota1  # noqa: E402
import plateswitch  # noqa: E402
import powerdown  # noqa: E402

PORTS = ["inp", "inn", "refp", "refn", "vcmi", "vcmo", "ibias1", "pd", "d", "db", "ch", "chb", "p1", "p1b", "p1d",
         "p1db", "p2", "p2b", "p2d", "p2db", "o1p", "o1n", "oa1p", "oa1n", "vdd", "vss"]

# Lower row, left to right: instance, module, mirrored, cell port to core net
ROW = [
    ("xswp", bootstrap, True, {"in": "inp", "out": "lp", "on": "p1d", "onb": "p1db"}),
    ("xdacp", dacsw, False, {"plate": "lp", "d": "d", "db": "db", "ph": "p2d"}),
    ("xplate", plateswitch, False, {}),
    ("xpd", powerdown, False, {"outp": "o1p", "outn": "o1n", "sump": "sp", "sumn": "sn", "ibias": "ibias1"}),
    ("xota", ota1, False, {"inp": "sp", "inn": "sn", "outp": "oa1p", "outn": "oa1n",
                           "cmc": "cmc1", "cmref": "cmref1", "ibias": "ibias1"}),
    ("xcm", cmfb, False, {"outp": "o1p", "outn": "o1n", "cmc": "cmc1", "cmref": "cmref1",
                          "ph1": "p1", "ph1b": "p1b", "ph2": "p2", "ph2b": "p2b"}),
    ("xdacn", dacsw, False, {"plate": "ln", "d": "db", "db": "d", "ph": "p2d"}),
    ("xswn", bootstrap, False, {"in": "inn", "out": "ln", "on": "p1d", "onb": "p1db"}),
]
GAP = 2.0

# Channel tracks from the bottom. Nets that reach the array sit at the top, so that the array's
# pins drop only past their own group.
TRACKS = ["vdd", "pd", "pdb", "ch", "chb", "ibias1", "cmref1", "cmc1", "vcmo", "p1b", "p2b", "p1", "p2", "p1d", "p1db",
          "p2d", "d", "db", "refp", "refn", "inp", "inn", "vcmi", "oa1p", "oa1n", "p2db",
          "rp", "rn", "lp", "ln", "sn", "sp", "o1p", "o1n", "vss"]
PITCH = 1.0
WIRE = 0.4
POWER = 2.0
MARGIN = 1.5
# The array keeps its place over the cells left of the power-down cell, as near as its pins
# allow to clear the stubs rising from the row.
ARRAY_SHIFT = -3.5
GRID = 0.005


def pins_of(layout, cell):
    """Metal3 pins of a sub-cell: (name, x0, x1, y) with y on the pin edge."""
    text = layout.layer(*LAYERS["Metal3.text"])
    pin = layout.layer(*LAYERS["Metal3.pin"])
    shapes = [s.dbox for s in cell.shapes(pin).each()]
    found = []
    for s in cell.shapes(text).each():
        point = db.DPoint(s.dtext.x, s.dtext.y)
        boxes = [b for b in shapes if b.contains(point)]
        if len(boxes) != 1:
            raise RuntimeError(f"{cell.name}: label {s.dtext.string} sits on {len(boxes)} pin shapes")
        box = boxes[0]
        edge = box.top if abs(box.top - cell.dbbox().top) < 1e-3 else box.bottom
        found.append((s.dtext.string, box.left, box.right, edge))
    return found


def draw(layout):
    sheet = Sheet(layout, "input_core")
    top = sheet.cell

    def vias(x0, x1, y0, y1):
        columns = max(1, int((x1 - x0 - 0.1) / 0.5))
        rows = max(1, int((y1 - y0 - 0.1) / 0.5))
        for i in range(columns):
            for j in range(rows):
                x = round((x0 + (x1 - x0) * (i + 0.5) / columns) / GRID) * GRID
                y = round((y0 + (y1 - y0) * (j + 0.5) / rows) / GRID) * GRID
                sheet.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # sub-cells once each
    cells = {}
    for _, module, _, _ in ROW:
        if module not in cells:
            cells[module] = module.draw(layout)
    array = caparray.draw(layout)

    # lower row, pin edges on y = 0
    terminals = []
    x = 0.0
    for name, module, mirrored, nets in ROW:
        cell = cells[module]
        bbox = cell.dbbox()
        if mirrored:
            trans = db.DTrans(db.DTrans.M90, x + bbox.right, -bbox.top)
        else:
            trans = db.DTrans(x - bbox.left, -bbox.top)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        for port, x0, x1, _ in pins_of(layout, cell):
            a = trans * db.DPoint(x0, 0)
            b = trans * db.DPoint(x1, 0)
            terminals.append((nets.get(port, port), min(a.x, b.x), max(a.x, b.x), 0.0, "up"))
        x += bbox.width() + GAP
    width = x - GAP

    # channel and array above it
    track_y = {}
    y = MARGIN
    for net in TRACKS:
        half = POWER / 2 if net in ("vdd", "vss") else WIRE / 2
        y += half
        track_y[net] = y
        y += half + PITCH - WIRE
    channel = y + MARGIN - (PITCH - WIRE)
    abox = array.dbbox()
    ax = (width - abox.width()) / 2 + ARRAY_SHIFT - abox.left
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(ax, channel - abox.bottom)))
    for port, x0, x1, _ in pins_of(layout, array):
        terminals.append((port, x0 + ax, x1 + ax, channel, "down"))

    # a stub from each pin that drops or rises to its net's track must not meet another net's,
    # and two of one net overlap or keep clear, since a notch between them fails DRC
    spans = []
    for net, x0, x1, edge, way in terminals:
        if net not in track_y:
            raise RuntimeError(f"net {net} has no track")
        spans.append((net, x0, x1, min(edge, track_y[net]), max(edge, track_y[net])))
    for i, (n1, a0, a1, b0, b1) in enumerate(spans):
        for n2, c0, c1, d0, d1 in spans[i + 1:]:
            if a0 < c1 + 0.3 and c0 < a1 + 0.3 and b0 < d1 + 0.3 and d0 < b1 + 0.3:
                if n1 != n2:
                    raise RuntimeError(f"stubs of {n1} and {n2} meet near x = {a0:.2f}")
                if a0 > c1 or c0 > a1:
                    raise RuntimeError(f"stubs of {n1} leave a notch near x = {a0:.2f}")

    # stubs, vias and trunks net by net
    for net in TRACKS:
        ends = [(x0, x1, edge) for n, x0, x1, edge, _ in terminals if n == net]
        ty = track_y[net]
        half = POWER / 2 if net in ("vdd", "vss") else WIRE / 2
        for x0, x1, edge in ends:
            sheet.box("Metal3", x0, edge, x1, ty + (half if edge < ty else -half))

        # A pin from above may land on one from below, so their vias go in once over both.
        spans = []
        for x0, x1, _ in sorted(ends):
            if spans and x0 <= spans[-1][1]:
                spans[-1][1] = max(spans[-1][1], x1)
            else:
                spans.append([x0, x1])
        for x0, x1 in spans:
            vias(x0, x1, ty - half, ty + half)
        left = min([e[0] for e in ends], default=0.5) - 0.5
        right = max([e[1] for e in ends], default=2.5) + 0.5
        if net in ("vdd", "vss"):
            left, right = 0.0, width
        if net == "pd":
            left = 0.0
        sheet.box("Metal4", left, ty - half, right, ty + half)
        if net in PORTS:
            sheet.box("Metal4.pin", left, ty - half, left + 1.0, ty + half)
            sheet.text("Metal4.text", net, left + 0.5, ty)

    depth = max(c.dbbox().height() for c in cells.values())
    sheet.box("prBoundary", 0, -depth, width, channel + abox.height())
    return top


if __name__ == "__main__":
    write(draw, sys.argv[1])
