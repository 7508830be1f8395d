# Bootstrapped input switch, cell "bootstrap" of circuits/bootstrap.spice
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "prBoundary": (189, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
SPACE = {"Metal2": 0.21, "Metal3": 0.21, "Via1": 0.22, "Via2": 0.22, "Via3": 0.22}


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

    def via(self, x, y, lower, upper, net, pad=0.29):
        for k in range(lower, upper):
            self.box(VIAS[k - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095, net)
        for k in range(lower, upper + 1):
            half = pad / 2 if k in (lower, upper) else 0.21
            self.box(METALS[k - 1], x - half, y - half, x + half, y + half, net)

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

    def mos(self, kind, w, l, ng, x, edge, nets, gate, side=1, gate_x=None):
        """Transistor against `edge` with its gate bar beyond it: above for side 1, below for -1."""
        params = {"w": w, "l": l, "ng": str(ng)}
        probe = self.layout.create_cell(kind, "SG13_dev", params)
        height = probe.dbbox_per_layer(self.layout.layer(*LAYERS["Activ"])).height()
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

    def channel(self, taps, tracks, risers):
        reach = {}
        for net, x, y in taps:
            self.vwire("Metal2", x, y, tracks[net], net)
            self.via(x, tracks[net], 2, 3, net)
            reach.setdefault(net, []).append(x)
        for net, x in risers.items():
            if net in tracks:
                self.via(x, tracks[net], 2, 3, net)
                reach.setdefault(net, []).append(x)
        for net, xs in reach.items():
            self.hwire("Metal3", tracks[net], min(xs) - 0.145, max(xs) + 0.145, net)

    def mim(self, x, y, size):
        """MIM capacitor with its lower left corner at (x, y); returns the Metal5 bottom plate."""
        self.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
        return db.DBox(x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6)

    def top_plate(self, x, y, reach, net):
        """TopMetal1 strap from a MIM top plate at `reach` to a Metal5 island at (x, y), down to Metal3."""
        self.box("TopMetal1", min(x - 0.63, reach), y - 0.82, max(x + 0.63, reach), y + 0.82)
        self.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box("Metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        self.via(x, y, 3, 5, net)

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
    sheet = Sheet(layout, "bootstrap")

    # risers and tracks
    zone = {"vss": 1.5, "hold": 3.3, "vdd": 3.9, "onb": 5.7, "on": 6.9, "in": 8.1}
    left = 9.3
    low = ["cb", "nd", "in", "on", "onb", "vss", "hold", "vdd", "np", "g8", "gate"]
    low = {net: 0.9 + 0.5 * i for i, net in enumerate(low)}
    edge = max(low.values()) + 2.5
    high = ["gate", "ct", "np", "g8", "on", "onb", "vdd", "hold"]
    high = {net: edge + 0.9 + 0.5 * i for i, net in enumerate(high)}

    # PMOS row, wells on ct and vdd
    boosted = [
        ("ntap1", "ct"),
        ("pmos", "2u", "0.13u", 2, "gate", ["ct", "vdd"]),
        ("pmos", "6u", "0.13u", 4, "g8", ["ct", "gate"]),
    ]
    supplied = [
        ("pmos", "1u", "0.13u", 1, "on", ["hold", "vdd"]),
        ("pmos", "0.3u", "0.13u", 1, "hold", ["vdd", "np"]),
        ("pmos", "0.3u", "0.13u", 1, "onb", ["np", "vdd"]),
        ("pmos", "0.3u", "0.13u", 1, "np", ["vdd", "g8"]),
        ("ntap1", "vdd"),
    ]
    bactives, btaps = sheet.row(boosted, left, edge)
    sactives, staps = sheet.row(supplied, bactives[-1].right + 2.6, edge)
    for group in (bactives, sactives):
        well = db.DBox()
        for active in group:
            well += active
        sheet.box("NWell", well.left - 0.31, well.bottom - 0.31, well.right + 0.31, edge + 0.6)

    # NMOS row
    nmos = [
        ("ptap1", "vss"),
        ("nmos", "0.3u", "0.5u", 1, "gate", ["in", "cb"]),
        ("nmos", "0.3u", "0.13u", 1, "gate", ["g8", "cb"]),
        ("nmos", "3u", "0.13u", 2, "vdd", ["np", "gate"]),
        ("nmos", "2u", "0.13u", 2, "hold", ["nd", "np"]),
        ("nmos", "2u", "0.13u", 2, "onb", ["vss", "nd"]),
        ("ptap1", "vss"),
        ("nmos", "0.15u", "1u", 1, "on", ["g8", "cb"]),
        ("nmos", "4u", "0.13u", 4, "hold", ["vss", "cb"]),
        ("nmos", "0.15u", "1u", 1, "on", ["vss", "hold"]),
        ("ptap1", "vss"),
    ]
    nactives, ntaps = sheet.row(nmos, left, 0.0)

    # np, g8 and gate rise between the wells, np straight on from the strip of XMdis below it
    np_x = max(x for net, x, y in ntaps if net == "np")
    zone.update({"np": np_x, "g8": np_x - 0.5, "gate": np_x - 1.0})
    sheet.channel(ntaps, low, zone)

    sheet.channel(btaps + staps, high, zone)

    # main switch, then its bulk tap and the gate riser to the right
    top = max(high.values())
    strap = top + 0.6
    ys = top + 1.9
    gate_x = zone["gate"]
    switch_x = gate_x - 0.45 - 0.5 - 0.78 - 0.5 - 4.38
    switch, gate_tap, strips = sheet.mos("nmos", "16u", "0.13u", 8, switch_x, ys, None, "gate",
                                         side=-1, gate_x=gate_x)
    bulk, bulk_tap = sheet.tap("ptap1", switch.right + 0.5, ys + 1.4, "vss")
    sheet.channel(bulk_tap, {"vss": strap}, {"vss": zone["vss"]})

    # in below the switch, out above it
    inside = ys - 1.0
    outside = ys + 2.6
    for i, x in enumerate(strips):
        if i % 2 == 0:
            sheet.via(x, ys + 0.145, 1, 2, "in")
            sheet.vwire("Metal2", x, inside, ys + 0.145, "in")
        else:
            sheet.via(x, ys + 2 - 0.145, 1, 2, "out")
            sheet.vwire("Metal2", x, ys + 2 - 0.145, outside, "out")
    sheet.hwire("Metal2", inside, zone["in"] - 0.1, strips[-1] + 0.1, "in", 0.3)
    sheet.hwire("Metal2", outside, strips[1] - 0.1, strips[-2] + 0.1, "out", 0.3)

    # boost capacitor over the logic, ct taken out on the left
    bottom = sheet.mim(zone["in"] + 2.2, strap - 0.8 - 20, 20)
    sheet.top_plate(zone["in"] + 0.6, high["ct"], bottom.left + 1.5, "ct")
    sheet.hwire("Metal3", high["ct"], zone["in"] + 0.455, min(x for net, x, y in btaps if net == "ct"), "ct")
    cb_x = max(x for net, x, y in ntaps if net == "cb") + 0.8
    sheet.hwire("Metal3", low["cb"], cb_x - 0.8, cb_x, "cb")
    sheet.via(cb_x, low["cb"], 3, 5, "cb")

    # hold capacitor below the risers
    hold = sheet.mim(1.6, -5.4, 4)
    island = hold.right + 1.0
    sheet.top_plate(island, -4.0, hold.right - 1.0, "hold")
    sheet.hwire("Metal3", -4.0, zone["hold"] - 0.145, island, "hold")
    sheet.via(zone["hold"], -4.0, 2, 3, "hold")
    sheet.via(zone["vss"], -1.6, 2, 5, "vss")

    # risers and pins
    height = outside + 1.2
    ends = {"vss": (-1.6, height - 0.6), "hold": (-4.0, high["hold"]), "g8": (low["g8"], high["g8"]),
            "np": (low["np"], high["np"]), "gate": (low["gate"], ys - 0.33)}
    for net in ("vdd", "onb", "on", "in"):
        ends[net] = (low[net], height - 0.6)
    for net, (y0, y1) in ends.items():
        sheet.vwire("Metal2", zone[net], y0, y1, net)
    for net in ("vss", "vdd", "onb", "on", "in"):
        sheet.via(zone[net], height - 0.6, 2, 3, net)
        sheet.pin(net, zone[net], height - 1.2, height, 2.0 if net in ("vss", "vdd") else 0.6)
    out_x = (strips[3] + strips[5]) / 2
    sheet.via(out_x, outside, 2, 3, "out")
    sheet.pin("out", out_x, outside, height, 0.6)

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
