# Bootstrapped input switch, cell "bootstrap" of circuits/bootstrap.spice
import sys

from kit import Sheet, db, load_kit, write


def mim(sheet, x, y, size):
    """MIM capacitor with its lower left corner at (x, y); returns the Metal5 bottom plate."""
    sheet.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    return db.DBox(x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6)


def top_plate(sheet, x, y, reach, net):
    """TopMetal1 strap from a MIM top plate at `reach` to a Metal5 island at (x, y), down to Metal3."""
    sheet.box("TopMetal1", min(x - 0.63, reach), y - 0.82, max(x + 0.63, reach), y + 0.82)
    sheet.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    sheet.box("Metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    sheet.via(x, y, 3, 5, net)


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
        sheet.well(group, edge + 0.6)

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
    bottom = mim(sheet, zone["in"] + 2.2, strap - 0.8 - 20, 20)
    top_plate(sheet, zone["in"] + 0.6, high["ct"], bottom.left + 1.5, "ct")
    sheet.hwire("Metal3", high["ct"], zone["in"] + 0.455, min(x for net, x, y in btaps if net == "ct"), "ct")
    cb_x = max(x for net, x, y in ntaps if net == "cb") + 0.8
    sheet.hwire("Metal3", low["cb"], cb_x - 0.8, cb_x, "cb")
    sheet.via(cb_x, low["cb"], 3, 5, "cb")

    # hold capacitor below the risers
    hold = mim(sheet, 1.6, -5.4, 4)
    island = hold.right + 1.0
    top_plate(sheet, island, -4.0, hold.right - 1.0, "hold")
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
    sheet.outline(height)
    sheet.check()
    return sheet.cell


if __name__ == "__main__":
    write(draw, sys.argv[1])
