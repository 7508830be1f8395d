# Power-down switches of an integrator, cell "powerdown" of circuits/powerdown.spice
import sys

from kit import Sheet, load_kit, write


def draw(layout):
    load_kit()
    sheet = Sheet(layout, "powerdown")

    # one row, the pd inverter and bias clamp, the output switches, then the summing node switches
    nmos = [
        ("ptap1", "vss"),
        ("nmos", "0.5u", "0.13u", 1, "pd", ["pdb", "vss"]),
        ("nmos", "2u", "0.13u", 1, "pd", ["vss", "ibias"]),
        ("nmos", "0.5u", "0.13u", 1, "pd", ["outp", "vcmo"]),
        ("nmos", "0.5u", "0.13u", 1, "pd", ["vcmo", "outn"]),
        ("nmos", "0.5u", "0.13u", 1, "pd", ["sump", "vcmi"]),
        ("nmos", "0.5u", "0.13u", 1, "pd", ["vcmi", "sumn"]),
    ]
    pmos = [
        ("pmos", "1u", "0.13u", 1, "pdb", ["outp", "vcmo"]),
        ("pmos", "1u", "0.13u", 1, "pdb", ["vcmo", "outn"]),
        ("pmos", "1u", "0.13u", 1, "pd", ["pdb", "vdd"]),
        ("ntap1", "vdd"),
    ]
    nactives, ntaps = sheet.row(nmos, 1.0, 0.0)
    pactives, ptaps = sheet.row(pmos, nactives[-1].right + 0.3, 0.0)
    sheet.well(pactives, 0.6)

    # channel above the row
    # The summing nodes share the top track, a track clear of the rest, sump running out to the
    # left edge and sumn to the right, so that each passes the same nets for about the same length.
    order = ["vdd", "pd", "pdb", "ibias", "vss", "vcmo", "outp", "outn", "vcmi", (), ("sump", "sumn")]
    tracks = {}
    for i, nets in enumerate(order):
        for net in nets if isinstance(nets, tuple) else (nets,):
            tracks[net] = 0.9 + 0.5 * i
    taps = ntaps + ptaps
    risers = pin_plan(taps, tracks)
    sheet.channel(taps, tracks, dict(risers))

    # pins straight above their risers
    height = max(tracks.values()) + 1.6
    for (net, width, _), (_, x) in zip(PINS, risers):
        sheet.rise(net, x, tracks[net], height, width)

    sheet.outline(height)
    sheet.check()
    return sheet.cell


# Pins from the left: name, width and room on either side. The summing nodes' pins take the
# two ends with room, so that their stubs in the input core's channel run beside no other net:
# an fF of static load more on one summing node than the other moved the chopped offset by
# about 0.03 mV.
PINS = [("sump", 0.6, 2.0), ("vss", 2.0, 0.0), ("pd", 0.6, 0.0), ("ibias", 0.6, 0.0), ("outp", 0.6, 0.0),
        ("vcmo", 0.6, 0.0), ("outn", 0.6, 0.0), ("vcmi", 0.6, 0.0), ("pdb", 0.6, 0.0), ("vdd", 2.0, 0.0),
        ("sumn", 0.6, 2.0)]


def pin_plan(taps, tracks, gap=0.45, grid=0.01):
    """A riser for every pin, left to right in the order of PINS, as (net, x) pairs.

    A riser goes up from its net's track, so it keeps clear of the Metal2 of every net on a
    higher track, and stands on a terminal of its own net or a via pad's spacing from them."""
    plan = []
    edge, room = None, 0.0
    left = min(x for _, x, _ in taps) - 1.5
    right = max(x for _, x, _ in taps) + 5.0
    for net, width, own_room in PINS:
        half = width / 2
        own = sorted(x for other, x, _ in taps if other == net)
        higher = [x for other, x, _ in taps if tracks[other] > tracks[net]]
        low = left if edge is None else edge + max(gap, room, own_room) + half
        steps = int((right - low) / grid)
        spots = sorted([x for x in own if x >= low] + [round((low + i * grid) / grid) * grid for i in range(steps)])
        for x in spots:
            clear = all(abs(x - other) >= 0.46 for other in higher)
            if clear and (x in own or all(abs(x - other) >= 0.5 for other in own)):
                break
        else:
            raise RuntimeError(f"powerdown: no riser for {net}")
        plan.append((net, x))
        edge, room = x + half, own_room
    return plan


if __name__ == "__main__":
    write(draw, sys.argv[1])
