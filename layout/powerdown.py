# Power-down switches of an integrator, cell "powerdown" of circuits/powerdown.spice
import sys

from kit import Sheet, db, load_kit, write


def draw(layout):
    load_kit()
    sheet = Sheet(layout, "powerdown")

    # one row, the pd inverter and bias clamp, then the summing node and output switches
    nmos = [
        ("ptap1", "vss"),
        ("nmos", "0.5u", "0.13u", 1, "pd", ["pdb", "vss"]),
        ("nmos", "2u", "0.13u", 1, "pd", ["vss", "ibias"]),
        ("nmos", "0.5u", "0.13u", 1, "pd", ["sump", "vcmi"]),
        ("nmos", "0.5u", "0.13u", 1, "pd", ["vcmi", "sumn"]),
        ("nmos", "0.5u", "0.13u", 1, "pd", ["outp", "vcmo"]),
        ("nmos", "0.5u", "0.13u", 1, "pd", ["vcmo", "outn"]),
    ]
    pmos = [
        ("pmos", "1u", "0.13u", 1, "pdb", ["outp", "vcmo"]),
        ("pmos", "1u", "0.13u", 1, "pdb", ["vcmo", "outn"]),
        ("pmos", "1u", "0.13u", 1, "pd", ["pdb", "vdd"]),
        ("ntap1", "vdd"),
    ]
    nactives, ntaps = sheet.row(nmos, 1.0, 0.0)
    pactives, ptaps = sheet.row(pmos, nactives[-1].right + 0.3, 0.0)
    well = db.DBox()
    for active in pactives:
        well += active
    sheet.box("NWell", well.left - 0.31, well.bottom - 0.31, well.right + 0.31, 0.6)

    # channel above the row, the summing nodes and outputs on top
    order = ["vss", "vdd", "pd", "pdb", "ibias", "vcmi", "vcmo", "sump", "sumn", "outp", "outn"]
    tracks = {net: 0.9 + 0.5 * i for i, net in enumerate(order)}
    taps = ntaps + ptaps
    risers = pin_plan(taps, tracks)
    sheet.channel(taps, tracks, risers)

    # pins straight above their risers
    height = max(tracks.values()) + 1.6
    for net, x in risers.items():
        sheet.vwire("Metal2", x, tracks[net], height - 1.05, net)
        sheet.via(x, height - 1.05, 2, 3, net)
        sheet.pin(net, x, height - 1.2, height, 2.0 if net in ("vss", "vdd") else 0.6)

    sheet.outline(height)
    sheet.check()
    return sheet.cell


PINS = ["vss", "pd", "ibias", "sump", "vcmi", "sumn", "outp", "vcmo", "outn", "pdb", "vdd"]


def pin_plan(taps, tracks, gap=0.45, grid=0.01):
    """A riser for every pin, left to right in the order of PINS.

    A riser goes up from its net's track, so it keeps clear of the Metal2 of every net on a
    higher track, and stands on a terminal of its own net or clear of them."""
    plan = {}
    edge = None
    for net in PINS:
        half = 1.0 if net in ("vss", "vdd") else 0.3
        own = sorted(x for other, x, _ in taps if other == net)
        higher = [x for other, x, _ in taps if tracks[other] > tracks[net]]
        low = min(x for _, x, _ in taps) if edge is None else edge + gap + half
        steps = int((max(x for _, x, _ in taps) + 5.0 - low) / grid)
        spots = sorted([x for x in own if x >= low] + [round((low + i * grid) / grid) * grid for i in range(steps)])
        for x in spots:
            clear = all(abs(x - other) >= 0.46 for other in higher)
            if clear and (x in own or all(abs(x - other) >= 0.46 for other in own)):
                break
        else:
            raise RuntimeError(f"powerdown: no riser for {net}")
        plan[net] = x
        edge = x + half
    return plan


if __name__ == "__main__":
    write(draw, sys.argv[1])
