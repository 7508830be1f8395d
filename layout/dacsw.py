# DAC switch pair, cell "dacsw" of circuits/dacsw.spice
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "prBoundary": (189, 0),
}
METALS = ["Metal1", "Metal2", "Metal3"]
VIAS = ["Via1", "Via2"]
SPACE = {"Metal2": 0.21, "Metal3": 0.21, "Via1": 0.22, "Via2": 0.22}


def load_kit():
    if db.Library.library_by_name("SG13_dev") is None:
        root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
        sys.path += [root, os.path.join(root, "pycell4klayout-api/source/python")]
        import sg13g2_pycell_lib  # noqa: F401


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.wires = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)
        if net and layer in SPACE:
            self.wires.append((layer, net, shape))
        return shape

    def via(self, x, y, lower, upper, net):
        for k in range(lower, upper):
            self.box(VIAS[k - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095, net)
        for k in range(lower, upper + 1):
            self.box(METALS[k - 1], x - 0.145, y - 0.145, x + 0.145, y + 0.145, net)

    def vwire(self, layer, x, y0, y1, net, width=0.2):
        return self.box(layer, x - width / 2, y0, x + width / 2, y1, net)

    def hwire(self, layer, y, x0, x1, net, width=0.29):
        return self.box(layer, x0, y - width / 2, x1, y + width / 2, net)

    def place(self, name, params, x, y):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, y)))
        return pcell

    def boxes(self, pcell, layer, x, y):
        index = self.layout.layer(*LAYERS[layer])
        found = {(s.dbbox().left, s.dbbox().bottom, s.dbbox().right, s.dbbox().top)
                 for s in pcell.shapes(index).each()}
        return sorted(db.DBox(*b).moved(x, y) for b in found)

    def mos(self, kind, w, l, ng, x, edge, nets, gate):
        """Transistor hanging below `edge`, its gate bar above the edge and taken out on the left."""
        params = {"w": w, "l": l, "ng": str(ng)}
        probe = self.layout.create_cell(kind, "SG13_dev", params)
        height = probe.dbbox_per_layer(self.layout.layer(*LAYERS["Activ"])).height()
        y = edge - height
        pcell = self.place(kind, params, x, y)
        active = db.DBox()
        for part in self.boxes(pcell, "Activ", x, y):
            active += part
        strips = sorted({(b.left + b.right) / 2 for b in self.boxes(pcell, "Metal1", x, y)})
        fingers = sorted({(b.left, b.right) for b in self.boxes(pcell, "GatPoly", x, y)})

        # gate bar
        bar = edge + 0.33
        centres = [(a + b) / 2 for a, b in fingers]
        for a, b in fingers:
            self.box("GatPoly", a, edge, b, edge + 0.48)
        self.box("GatPoly", centres[0] - 0.15, edge + 0.18, centres[-1] + 0.15, edge + 0.48)
        for c in centres:
            self.box("Cont", c - 0.08, bar - 0.08, c + 0.08, bar + 0.08)
        gx = active.left - 0.45
        self.box("Metal1", min(gx, centres[0] - 0.13), bar - 0.13, max(gx, centres[-1] + 0.13), bar + 0.13)
        self.via(gx, bar, 1, 2, gate)
        taps = [(gate, gx, bar)]

        # drain and source strips, alternating
        # Pads 0.36 um tall keep the short strips of narrow devices above the Metal1 minimum area.
        for i, strip in enumerate(strips):
            self.box("Metal1", strip - 0.145, edge - 0.36, strip + 0.145, edge)
            self.via(strip, edge - 0.18, 1, 2, nets[i % 2])
            taps.append((nets[i % 2], strip, edge - 0.18))
        return active, taps

    def tap(self, kind, x, edge, net):
        size = 1.0 if kind == "ntap1" else 0.78
        pcell = self.place(kind, {"w": f"{size}u", "l": f"{size}u"}, x, edge - size)
        metal = self.boxes(pcell, "Metal1", x, edge - size)[0]
        active = self.boxes(pcell, "Activ", x, edge - size)[0]
        centre = metal.center()
        self.via(centre.x, centre.y, 1, 2, net)
        return active, [(net, centre.x, centre.y)]

    def row(self, entries, x, edge):
        actives, taps = [], []
        for entry in entries:
            if entry[0] in ("ptap1", "ntap1"):
                active, found = self.tap(entry[0], x + 0.2, edge, entry[1])
            else:
                kind, w, l, ng, gate, nets = entry
                active, found = self.mos(kind, w, l, ng, x + 0.6, edge, nets, gate)
            actives.append(active)
            taps += found
            x = active.right + 0.3
        return actives, taps

    def channel(self, taps, tracks):
        reach = {}
        for net, x, y in taps:
            self.vwire("Metal2", x, y, tracks[net], net)
            self.via(x, tracks[net], 2, 3, net)
            reach.setdefault(net, []).append(x)
        for net, xs in reach.items():
            self.hwire("Metal3", tracks[net], min(xs) - 0.145, max(xs) + 0.145, net)

    def check(self):
        """Stop on wires of different nets closer than their spacing, before LVS has to find the short."""
        clashes = []
        for i, (layer, net, shape) in enumerate(self.wires):
            for other_layer, other, other_shape in self.wires[i + 1:]:
                if layer != other_layer or shape == other_shape:
                    continue
                if (net != other or layer.startswith("Via")) and \
                        shape.enlarged(SPACE[layer] - 0.001).overlaps(other_shape):
                    clashes.append(f"{layer}: {net} {shape} against {other} {other_shape}")
        if clashes:
            raise ValueError("\n".join(clashes))

    def pin(self, net, x, y0, y1, width):
        shape = db.DBox(x - width / 2, y0, x + width / 2, y1)
        self.box("Metal3", shape.left, shape.bottom, shape.right, shape.top, net)
        self.cell.shapes(self.layout.layer(*LAYERS["Metal3.pin"])).insert(shape)
        label = db.DText(net, db.DTrans(shape.center().x, shape.center().y))
        self.cell.shapes(self.layout.layer(*LAYERS["Metal3.text"])).insert(label)


def draw(layout):
    load_kit()
    sheet = Sheet(layout, "dacsw")

    # one row, the four switches between the NMOS and the PMOS gating
    nmos = [
        ("ptap1", "vss"),
        ("nmos", "0.5u", "0.13u", 1, "d", ["enpb", "na1"]),
        ("nmos", "0.5u", "0.13u", 1, "ph", ["na1", "vss"]),
        ("nmos", "0.5u", "0.13u", 1, "enpb", ["vss", "enp"]),
        ("nmos", "0.5u", "0.13u", 1, "db", ["ennb", "nb1"]),
        ("nmos", "0.5u", "0.13u", 1, "ph", ["nb1", "vss"]),
        ("nmos", "0.5u", "0.13u", 1, "ennb", ["vss", "enn"]),
        ("ptap1", "vss"),
        ("nmos", "1u", "0.13u", 1, "enp", ["refp", "plate"]),
        ("nmos", "2u", "0.13u", 1, "enn", ["plate", "refn"]),
    ]
    pmos = [
        ("pmos", "1u", "0.13u", 1, "ennb", ["refn", "plate"]),
        ("pmos", "2u", "0.13u", 1, "enpb", ["plate", "refp"]),
        ("ntap1", "vdd"),
        ("pmos", "0.5u", "0.13u", 1, "d", ["enpb", "vdd"]),
        ("pmos", "0.5u", "0.13u", 1, "ph", ["vdd", "enpb"]),
        ("pmos", "1u", "0.13u", 1, "enpb", ["enp", "vdd"]),
        ("pmos", "0.5u", "0.13u", 1, "db", ["ennb", "vdd"]),
        ("pmos", "0.5u", "0.13u", 1, "ph", ["vdd", "ennb"]),
        ("pmos", "1u", "0.13u", 1, "ennb", ["enn", "vdd"]),
        ("ntap1", "vdd"),
    ]
    nactives, ntaps = sheet.row(nmos, 1.0, 0.0)
    pactives, ptaps = sheet.row(pmos, nactives[-1].right + 0.3, 0.0)
    well = db.DBox()
    for active in pactives:
        well += active
    sheet.box("NWell", well.left - 0.31, well.bottom - 0.31, well.right + 0.31, 0.6)

    # channel above the row
    order = ["na1", "nb1", "enp", "enpb", "enn", "ennb", "d", "db", "ph", "vss", "vdd", "refp", "plate", "refn"]
    tracks = {net: 0.9 + 0.5 * i for i, net in enumerate(order)}
    taps = ntaps + ptaps
    sheet.channel(taps, tracks)

    # pins straight above one strip of each net, the plate between its references
    # A pin net rises on a strip 1.2 um or more from the next pin's strip.
    height = max(tracks.values()) + 1.6
    for net, nth in (("d", 0), ("ph", 0), ("db", 0), ("vss", 3), ("refp", 0), ("plate", 1),
                     ("refn", 1), ("vdd", 0)):
        x = sorted(x for name, x, y in taps if name == net)[nth]
        sheet.vwire("Metal2", x, tracks[net], height - 1.05, net)
        sheet.via(x, height - 1.05, 2, 3, net)
        sheet.pin(net, x, height - 1.2, height, 2.0 if net in ("vss", "vdd") else 0.6)

    # outline one micron clear of everything but the pins
    frame = sheet.cell.dbbox()
    sheet.box("prBoundary", frame.left - 1.0, frame.bottom - 1.0, frame.right + 1.0, height)
    sheet.cell.transform(db.DTrans(-(frame.left - 1.0), -(frame.bottom - 1.0)))
    sheet.check()
    return sheet.cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    cell = draw(layout)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(sys.argv[1], options)
