# DAC switch pair, cell "dacsw" of circuits/dacsw.spice
import sys

from kit import Sheet, load_kit, write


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
    sheet.well(pactives, 0.6)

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
        sheet.rise(net, x, tracks[net], height, 2.0 if net in ("vss", "vdd") else 0.6)

    # outline one micron clear of everything but the pins
    sheet.outline(height)
    sheet.check()
    return sheet.cell


if __name__ == "__main__":
    write(draw, sys.argv[1])
