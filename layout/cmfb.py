# Switched-capacitor common-mode feedback, p half on the left, n half mirrored on the right
import sys

from kit import Sheet, load_kit, write

WIDTH = 36.0
HEIGHT = 39.0
CENTRE = WIDTH / 2

# Rows (um from the bottom)
PTAP = 22.0
PD = 23.35
PH2 = 24.0
PH1 = 24.8
NMOS = 26.0
LINK = 27.6
PAD = 28.4
PMOS = 29.0
PH1B = 32.6
PH2B = 33.4
PDB = 34.05
NTAP = 34.4
VCMO = 36.6
CMREF = 37.4

# Left half switches: offset of the active's left edge from the centre, gates, left and right nets
SWITCHES = [
    (-10.6, "ph1", "ph1b", "outp", "rbp"),
    (-8.56, "ph2", "ph2b", "rbp", "vcmo"),
    (-5.45, "ph2", "ph2b", "cmref", "rtp"),
    (-3.0, "ph1", "ph1b", "rtp", "cmc"),
]
MIRROR = {"outp": "outn", "rbp": "rbn", "rtp": "rtn"}

# Power-down switches, as above: the refresh capacitor shorted on each half, and cmc to vcmo
# at the centre, its vcmo side taken up to the vcmo bus on a riser of its own
SHORT = (-7.0, "rbp", "rtp")
PARK = (-1.25, "vcmo", "cmc")

# Vertical Metal3 per net, offset from the centre, left half
RISERS = {"outp": -11.3, "rbp": -9.2, "rtp": -3.9, "cmc": 0.0}


def draw(layout):
    load_kit()
    sheet = Sheet(layout, "cmfb")

    nmos = sheet.device("nmos", w="1u", l="0.13u", ng="1")
    pmos = sheet.device("pmos", w="2u", l="0.13u", ng="1")
    small_nmos = sheet.device("nmos", w="0.5u", l="0.13u", ng="1")
    small_pmos = sheet.device("pmos", w="1u", l="0.13u", ng="1")

    # both halves
    switches = []
    for offset, gate, gate_bar, left, right in SWITCHES:
        switches.append((CENTRE + offset, gate, gate_bar, left, right))
        switches.append((CENTRE - offset - 0.81, gate, gate_bar,
                         MIRROR.get(right, right), MIRROR.get(left, left)))
    offset, left, right = SHORT
    switches.append((CENTRE + offset, "pd", "pdb", left, right))
    switches.append((CENTRE - offset - 0.81, "pd", "pdb", MIRROR[right], MIRROR[left]))
    offset, left, right = PARK
    switches.append((CENTRE + offset, "pd", "pdb", left, right))
    risers = {}
    for net, offset in RISERS.items():
        risers[net] = CENTRE + offset
        risers[MIRROR.get(net, net)] = CENTRE - offset

    # transmission gates
    # The power-down switches are half as wide, their PMOS top-aligned with the others.
    buses = {"ph1": PH1, "ph2": PH2, "pd": PD, "ph1b": PH1B, "ph2b": PH2B, "pdb": PDB}
    nodes = {}
    vcmo_riser = None
    for x, gate, gate_bar, left, right in switches:
        small = gate == "pd"
        sheet.insert(small_nmos if small else nmos, x, NMOS)
        sheet.insert(small_pmos if small else pmos, x, PMOS + (1.0 if small else 0.0))
        gx = x + 0.405

        sheet.box("GatPoly", gx - 0.065, NMOS - 0.5, gx + 0.065, NMOS)
        sheet.box("GatPoly", gx - 0.16, NMOS - 0.72, gx + 0.16, NMOS - 0.4)
        sheet.square("Cont", gx, NMOS - 0.56, 0.16)
        bus = buses[gate]
        sheet.box("Metal1", gx - 0.13, bus - 0.15, gx + 0.13, NMOS - 0.43)
        sheet.square("Via1", gx, bus, 0.19)

        sheet.box("GatPoly", gx - 0.065, PMOS + 2.0, gx + 0.065, PMOS + 2.5)
        sheet.box("GatPoly", gx - 0.16, PMOS + 2.4, gx + 0.16, PMOS + 2.72)
        sheet.square("Cont", gx, PMOS + 2.56, 0.16)
        bus = buses[gate_bar]
        sheet.box("Metal1", gx - 0.13, PMOS + 2.43, gx + 0.13, bus + 0.15)
        sheet.square("Via1", gx, bus, 0.19)

        for dx, net in ((0.15, left), (0.66, right)):
            if small:
                sheet.box("Metal1", x + dx - 0.13, NMOS + 0.3, x + dx + 0.13, PMOS + 1.1)
            else:
                sheet.box("Metal1", x + dx - 0.13, NMOS + 0.9, x + dx + 0.13, PMOS + 0.1)
            if small and net == "vcmo":
                vcmo_riser = x + dx
                continue
            nodes.setdefault(net, []).append(x + dx)

    # gate buses
    for y, reach in ((PH1, 13.85), (PH2, 13.85), (PH1B, 10.85), (PH2B, 10.85)):
        sheet.box("Metal2", CENTRE - reach, y - 0.2, CENTRE + reach, y + 0.2)
    reach = -SHORT[0] - 0.405 + 0.2
    for y in (PD, PDB):
        sheet.box("Metal2", CENTRE - reach, y - 0.2, CENTRE + reach, y + 0.2)

    # switch nodes joined between the rows
    for net, xs in nodes.items():
        if net in ("vcmo", "cmref"):
            for x in xs:
                sheet.square("Via1", x, PAD, 0.19)
                sheet.box("Metal2", x - 0.2, PAD - 0.2, x + 0.2, PAD + 0.2)
                sheet.square("Via2", x, PAD, 0.19)
            continue
        for x in xs:
            sheet.square("Via1", x, LINK, 0.19)
        span = xs + [risers[net]]
        sheet.box("Metal2", min(span) - 0.145, LINK - 0.15, max(span) + 0.145, LINK + 0.15)
        sheet.square("Via2", risers[net], LINK, 0.19)

    # capacitors, sense below and refresh above
    sense = sheet.device("cmim", w="10u", l="10u")
    refresh = sheet.device("cmim", w="5.8u", l="5.8u")
    for x in (CENTRE - 11.35, CENTRE + 1.35):
        sheet.insert(sense, x, 1.6)
    for x in (CENTRE - 9.25, CENTRE + 3.45):
        sheet.insert(refresh, x, 13.4)

    # bottom plates through Metal5 tabs on the top edge of each plate
    plates = [("outp", 12.2, HEIGHT), ("outn", 12.2, HEIGHT),
              ("rbp", 19.8, LINK + 0.2), ("rbn", 19.8, LINK + 0.2)]
    for net, top, end in plates:
        x = risers[net]
        sheet.box("Metal5", x - 0.25, top - 0.3, x + 0.25, top + 0.8)
        sheet.metal4_stack(x, top + 0.55)
        sheet.box("Metal3", x - 0.25, top + 0.3, x + 0.25, end)

    # top plates, with cmc bridging both sense capacitors
    for net in ("rtp", "rtn"):
        x = risers[net]
        sheet.box("TopMetal1", x - 0.82, 17.0, x + 0.82, 21.04)
        sheet.square("TopVia1", x, 20.41, 0.42)
        sheet.box("Metal5", x - 0.31, 20.1, x + 0.31, 21.6)
        sheet.metal4_stack(x, 21.3)
        sheet.box("Metal3", x - 0.25, 21.05, x + 0.25, LINK + 0.2)
    sheet.box("TopMetal1", CENTRE - 2.5, 6.0, CENTRE + 2.5, 12.3)
    sheet.box("TopMetal1", CENTRE - 0.82, 6.0, CENTRE + 0.82, 13.44)
    sheet.square("TopVia1", CENTRE, 12.81, 0.42)
    sheet.box("Metal5", CENTRE - 0.31, 12.5, CENTRE + 0.31, 14.0)
    sheet.metal4_stack(CENTRE, 13.7)
    sheet.box("Metal3", CENTRE - 0.25, 13.45, CENTRE + 0.25, HEIGHT)

    # taps and well
    ptap = sheet.device("ptap1", w="33.8u", l="1u")
    sheet.insert(ptap, CENTRE - 16.9, PTAP)
    ntap = sheet.device("ntap1", w="24u", l="1u")
    sheet.insert(ntap, CENTRE - 12.0, NTAP)
    sheet.box("NWell", CENTRE - 12.5, PMOS - 0.5, CENTRE + 12.5, NTAP + 1.5)

    def pin(net, x, bottom, half):
        sheet.box("Metal3", x - half, bottom, x + half, HEIGHT)
        sheet.box("Metal3.pin", x - half, HEIGHT - 1.0, x + half, HEIGHT)
        sheet.text("Metal3.text", net, x, HEIGHT - 0.5)

    # pins on the top edge
    for net in ("outp", "outn", "cmc"):
        pin(net, risers[net], HEIGHT - 1.0, 0.25)
    for net, y, offset in (("vcmo", VCMO, 7.9), ("cmref", CMREF, 5.3)):
        sheet.box("Metal2", CENTRE - offset - 0.2, y - 0.2, CENTRE + offset + 0.2, y + 0.2)
        for x in (CENTRE - offset, CENTRE + offset):
            sheet.square("Via2", x, y, 0.19)
            pin(net, x, PAD - 0.2, 0.25)
    for net, x, y in (("ph1", -13.6, PH1), ("ph2", 13.6, PH2), ("ph1b", -2.0, PH1B), ("ph2b", 2.0, PH2B)):
        sheet.square("Via2", CENTRE + x, y, 0.19)
        pin(net, CENTRE + x, y - 0.2, 0.25)

    # pd and pdb over the gates of the refresh shorts, and the parked cmc's vcmo riser
    shorts = SHORT[0] + 0.405
    for net, x, y in (("pd", shorts, PD), ("pdb", -shorts, PDB)):
        sheet.square("Via2", CENTRE + x, y, 0.19)
        pin(net, CENTRE + x, y - 0.2, 0.25)
    sheet.square("Via1", vcmo_riser, PAD, 0.19)
    sheet.box("Metal2", vcmo_riser - 0.2, PAD - 0.2, vcmo_riser + 0.2, PAD + 0.2)
    sheet.square("Via2", vcmo_riser, PAD, 0.19)
    sheet.box("Metal3", vcmo_riser - 0.25, PAD - 0.2, vcmo_riser + 0.25, VCMO + 0.25)
    sheet.square("Via2", vcmo_riser, VCMO, 0.19)
    for net, offset, y in (("vdd", 9.6, NTAP + 0.5), ("vss", 16.0, PTAP + 0.5)):
        for x in (CENTRE - offset, CENTRE + offset):
            for dx in (-0.5, 0.5):
                sheet.square("Via1", x + dx, y, 0.19)
                sheet.square("Via2", x + dx, y, 0.19)
            sheet.box("Metal2", x - 0.8, y - 0.25, x + 0.8, y + 0.25)
            if net == "vss":
                sheet.box("Metal1", x - 0.8, y - 0.3, x + 0.8, y + 0.3)
            pin(net, x, y - 0.3, 1.0)

    sheet.box("prBoundary", 0, 0, WIDTH, HEIGHT)
    return sheet.cell


if __name__ == "__main__":
    write(draw, sys.argv[1])
