# Layers, kit loading and drawing primitives of the layout scripts
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("KLayout's Python module is missing: run the layout scripts with a Python that has it "
             "(make uses $PYTHON_EXE), or install it with pip install klayout.")

KIT = "ihp-sg13g2"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "prBoundary": (189, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
SPACE = {"Metal2": 0.21, "Metal3": 0.21, "Via1": 0.22, "Via2": 0.22, "Via3": 0.22}


def kit_path(*parts):
    """A path in the kit's KLayout folder, or a one-line stop naming what is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit(f"PDK_ROOT is not set: export PDK_ROOT as the folder that holds the {KIT} kit.")
    if not os.path.isdir(os.path.join(root, KIT)):
        sys.exit(f"PDK_ROOT ({root}) holds no {KIT} folder: point PDK_ROOT at the folder that holds the {KIT} kit.")
    relative = os.path.join(KIT, "libs.tech/klayout", *parts)
    path = os.path.join(root, relative)
    if not os.path.exists(path):
        sys.exit(f"The {KIT} kit under PDK_ROOT ({root}) has no {relative}: install the kit's KLayout files.")
    return path


def load_kit():
    if db.Library.library_by_name("SG13_dev") is None:
        root = kit_path("python")
        sys.path += [root, os.path.join(root, "pycell4klayout-api/source/python")]
        import sg13g2_pycell_lib  # noqa: F401


def write(draw, path):
    """Draws one cell into a new layout and writes it with the cells below it."""
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    cell = draw(layout)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path, options)


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.wires = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x0, y0, x1, y1, net=None):
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer(layer)).insert(shape)
        if net and layer in SPACE:
            self.wires.append((layer, net, shape))
        return shape

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, net, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.DText(net, db.DTrans(x, y)))

    def via(self, x, y, lower, upper, net, pad=0.29):
        for k in range(lower, upper):
            self.box(VIAS[k - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095, net)
        for k in range(lower, upper + 1):
            half = pad / 2 if k in (lower, upper) else 0.21
            self.box(METALS[k - 1], x - half, y - half, x + half, y + half, net)

    def metal4_stack(self, x, y):
        """Via3 and Via4 on one Metal4 pad, the Metal3 and Metal5 drawn by the caller."""
        self.square("Via4", x, y, 0.19)
        self.box("Metal4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.square("Via3", x, y, 0.19)

    def vwire(self, layer, x, y0, y1, net, width=0.2):
        return self.box(layer, x - width / 2, y0, x + width / 2, y1, net)

    def hwire(self, layer, y, x0, x1, net, width=0.29):
        return self.box(layer, x0, y - width / 2, x1, y + width / 2, net)

    def device(self, name, **params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def insert(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    def place(self, name, params, x, y):
        pcell = self.device(name, **params)
        self.insert(pcell, x, y)
        return pcell

    def boxes(self, pcell, layer, x, y):
        index = self.layer(layer)
        found = {(s.dbbox().left, s.dbbox().bottom, s.dbbox().right, s.dbbox().top)
                 for s in pcell.shapes(index).each()}
        return sorted(db.DBox(*b).moved(x, y) for b in found)

    def mos(self, kind, w, l, ng, x, edge, nets, gate, side=1, gate_x=None):
        """Transistor against `edge` with its gate bar beyond it: above for side 1, below for -1."""
        params = {"w": w, "l": l, "ng": str(ng)}
        probe = self.device(kind, **params)
        height = probe.dbbox_per_layer(self.layer("Activ")).height()
        y = edge - height if side > 0 else edge
        pcell = self.place(kind, params, x, y)
        active = db.DBox()
        for part in self.boxes(pcell, "Activ", x, y):
            active += part
        strips = sorted({(b.left + b.right) / 2 for b in self.boxes(pcell, "Metal1", x, y)})
        fingers = sorted({(b.left, b.right) for b in self.boxes(pcell, "GatPoly", x, y)})

        # gate bar
        bar = edge + side * 0.33
        centres = [(a + b) / 2 for a, b in fingers]
        for a, b in fingers:
            self.box("GatPoly", a, edge, b, edge + side * 0.48)
        self.box("GatPoly", centres[0] - 0.15, edge + side * 0.18, centres[-1] + 0.15, edge + side * 0.48)
        for c in centres:
            self.box("Cont", c - 0.08, bar - 0.08, c + 0.08, bar + 0.08)
        gx = active.left - 0.45 if gate_x is None else gate_x
        self.box("Metal1", min(gx, centres[0] - 0.13), bar - 0.13, max(gx, centres[-1] + 0.13), bar + 0.13)
        self.via(gx, bar, 1, 2, gate)
        taps = [(gate, gx, bar)]

        # drain and source strips, alternating
        # Pads 0.36 um tall keep the short strips of narrow devices above the Metal1 minimum area.
        if nets:
            for i, strip in enumerate(strips):
                self.box("Metal1", strip - 0.145, edge - side * 0.36, strip + 0.145, edge)
                self.via(strip, edge - side * 0.18, 1, 2, nets[i % 2])
                taps.append((nets[i % 2], strip, edge - side * 0.18))
        return active, taps, strips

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
                active, found, _ = self.mos(kind, w, l, ng, x + 0.6, edge, nets, gate)
            actives.append(active)
            taps += found
            x = active.right + 0.3
        return actives, taps

    def well(self, actives, top):
        """NWell over a group of PMOS actives, from just below them up to `top`."""
        box = db.DBox()
        for active in actives:
            box += active
        self.box("NWell", box.left - 0.31, box.bottom - 0.31, box.right + 0.31, top)

    def rise(self, net, x, y, height, width):
        """A net's Metal2 from its track at y up to a Metal3 pin on the top edge at `height`."""
        self.vwire("Metal2", x, y, height - 1.05, net)
        self.via(x, height - 1.05, 2, 3, net)
        self.pin(net, x, height - 1.2, height, width)

    def channel(self, taps, tracks, risers=None):
        reach = {}
        for net, x, y in taps:
            self.vwire("Metal2", x, y, tracks[net], net)
            self.via(x, tracks[net], 2, 3, net)
            reach.setdefault(net, []).append(x)
        for net, x in (risers or {}).items():
            if net in tracks:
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

    def outline(self, top):
        """prBoundary one micron clear of everything below `top`, with the cell moved onto the origin."""
        frame = self.cell.dbbox()
        self.box("prBoundary", frame.left - 1.0, frame.bottom - 1.0, frame.right + 1.0, top)
        self.cell.transform(db.DTrans(-(frame.left - 1.0), -(frame.bottom - 1.0)))

    def pin(self, net, x, y0, y1, width):
        shape = db.DBox(x - width / 2, y0, x + width / 2, y1)
        self.box("Metal3", shape.left, shape.bottom, shape.right, shape.top, net)
        self.cell.shapes(self.layer("Metal3.pin")).insert(shape)
        self.text("Metal3.text", net, shape.center().x, shape.center().y)
