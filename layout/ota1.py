"""Layout of ota1: the folded-cascode core with its two cascode boosters."""
import statistics
import sys

from kit import LAYERS, Sheet, db, load_kit, write

CELL = "ota1"

UNIT_GAP = 0.7
WELL_GAP = 2.6
TRACK = 0.3
TRACK_PITCH = 0.6
COLUMN_PITCH = 0.8
PIN_PITCH = 1.6
BAR = (-0.62, -0.30)
GATE_BAR = 0.36

# The chopper's clocks move every cycle. Their columns keep this much room on either side and
# their gate bands this much more above the row below, so that they couple alike into both
# halves of the amplifier. A few fF into one folding node alone read as 0.3 mV of offset.
CHOP = ("ch", "chb")
CHOP_CLEARANCE = 2.0

# The chopped nodes carry the signal at the chop frequency, and the outputs and summing nodes
# step at fs/2 too, so an fF more from any one neighbour into one side of a chopped pair is
# demodulated into offset. Their columns keep the same room from every other net.
QUIET = ("ia", "ib", "ta", "tb")


def clearance(net):
    """Room that a net's column keeps on either side, beyond the usual spacing."""
    return CHOP_CLEARANCE if net in CHOP + QUIET else 0.0


# device lists

def fet(kind, drain, gate, source, w, l, ng=1):
    nets = [source if i % 2 == 0 else drain for i in range(ng + 1)]
    return {"kind": kind, "w": w, "l": l, "ng": ng, "gate": gate, "nets": nets}


def rail(kind):
    return "vss" if kind == "nmos" else "vdd"


def dummy(kind, w, l, ng=1):
    return fet(kind, rail(kind), rail(kind), rail(kind), w * ng, l, ng)


def pair(kind, a, b, w, l, pattern):
    units = [dummy(kind, w, l)]
    for letter in pattern:
        units.append(fet(kind, *(a if letter == "A" else b), 2 * w, l, 2))
    return units + [dummy(kind, w, l)]


def park(net, gate):
    kind = "nmos" if gate == "pd" else "pmos"
    return {**fet(kind, net, gate, rail(kind), 0.5, 0.13), "park": True}


def tap(net):
    return {"kind": "tap", "net": net}


def cap(top, bottom, mirrored=False):
    return {"kind": "cmim", "top": top, "bottom": bottom, "mirrored": mirrored}


def gate_chopper(chb_on):
    """Drain, gate and source of the booster-to-cascode switches of one device type."""
    straight, crossed = ("chb", "ch") if chb_on == "nmos" else ("ch", "chb")
    devices = []
    for booster_a, booster_b, gate_a, gate_b in (("gxa", "gxb", "gcn", "gcp"), ("gya", "gyb", "gpn", "gpp")):
        devices += [(gate_a, straight, booster_a), (gate_b, straight, booster_b),
                    (gate_b, crossed, booster_a), (gate_a, crossed, booster_b)]
    return devices


def rows():
    sinks = (("fa", "ibias", "vss"), ("fb", "ibias", "vss"))
    cascodes_n = (("outn", "gcn", "fn"), ("outp", "gcp", "fp"))
    cascodes_p = (("outn", "gpn", "sn"), ("outp", "gpp", "sp"))
    sources = (("ta", "cmc", "vdd"), ("tb", "cmc", "vdd"))
    inputs = (("fa", "ia", "tail"), ("fb", "ib", "tail"))

    capacitors = [cap("gcn", "vss"), cap("gpn", "vdd"), cap("gpp", "vdd", True), cap("gcp", "vss", True)]

    sinks_low = pair("nmos", *sinks, 1.3, 2, "ABBAABBAAB")
    sinks_high = pair("nmos", *sinks, 1.3, 2, "BAABBAABBA")

    cascode_row = pair("nmos", *cascodes_n, 3.2, 1, "ABBAABBAAB") + [
        fet("nmos", "vcasn", "vcasn", "xn", 3.2, 1),
        fet("nmos", "cmref", "vcasn", "rf", 3.2, 1),
    ]

    # choppers, each mirrored about the row's centre as the pair is
    gate_chopper_n = [fet("nmos", *device, 1, 0.13) for device in gate_chopper(chb_on="nmos")]
    gate_chopper_p = [fet("pmos", *device, 2, 0.13) for device in gate_chopper(chb_on="pmos")]
    half = len(gate_chopper_n) // 2
    chopper_n = gate_chopper_n[:half] + [
        fet("nmos", "fn", "chb", "fa", 4, 0.13, 2),
        fet("nmos", "fp", "ch", "fa", 4, 0.13, 2),
        fet("nmos", "ia", "chb", "inp", 10, 0.13, 4),
        fet("nmos", "ib", "ch", "inp", 10, 0.13, 4),
        fet("nmos", "ia", "ch", "inn", 10, 0.13, 4),
        fet("nmos", "ib", "chb", "inn", 10, 0.13, 4),
        fet("nmos", "fn", "ch", "fb", 4, 0.13, 2),
        fet("nmos", "fp", "chb", "fb", 4, 0.13, 2),
    ] + gate_chopper_n[half:]
    chopper_p = [
        tap("vdd"),
        fet("pmos", "sn", "ch", "ta", 8, 0.13, 4),
        fet("pmos", "sp", "chb", "ta", 8, 0.13, 4),
        fet("pmos", "sp", "ch", "tb", 8, 0.13, 4),
        fet("pmos", "sn", "chb", "tb", 8, 0.13, 4),
        tap("vdd"),
    ] + gate_chopper_p + [tap("vdd")]

    bias_n = [
        fet("nmos", "ibias", "ibias", "vss", 5.2, 2, 4),
        fet("nmos", "vbp", "ibias", "vss", 1.3, 2),
        fet("nmos", "vcasp", "ibias", "vss", 1.3, 2),
        fet("nmos", "rfa", "ibias", "vss", 2.6, 2, 2),
        fet("nmos", "rf", "vdd", "rfa", 0.4, 0.13),
        fet("nmos", "xn", "vcasn", "vss", 0.5, 2.5),
        fet("nmos", "n_tailp", "ibias", "vss", 1.3, 2),
        fet("nmos", "gxb", "n_shiftp", "n_tailp", 4, 2),
        fet("nmos", "n_loadp", "n_shiftr", "n_tailp", 4, 2),
        fet("nmos", "n_loadn", "n_shiftr", "n_tailn", 4, 2),
        fet("nmos", "gxa", "n_shiftn", "n_tailn", 4, 2),
        fet("nmos", "n_tailn", "ibias", "vss", 1.3, 2),
    ]

    # power-down: the NMOS cascode gates and the n-side booster's pairs to vss, the PMOS
    # cascode gates, the mirrors and the p-side booster's pairs to vdd
    # The parks take two rows of their own above the capacitors, through which their nets'
    # columns pass anyway, so that pd and pdb start above the capacitors and no row moves.
    # Each park sits with its own tap under its net's column (spread()), so that its drain
    # takes no long track beside another booster node.
    parks_n = [[tap("vss"), park(net, "pd")] for net in ("gcn", "n_shiftp", "n_shiftr", "n_shiftn", "gcp")]
    parks_p = [[tap("vdd"), park(net, "pdb")] for net in ("vbp", "gpn", "gpp", "p_shiftn", "p_shiftp", "p_shiftr")]

    booster_p_n = [
        fet("nmos", "vdd", "tb", "p_shiftp", 1, 1),
        fet("nmos", "vdd", "rta", "p_shiftr", 1, 1),
        fet("nmos", "vdd", "ta", "p_shiftn", 1, 1),
        fet("nmos", "p_shiftp", "ibias", "vss", 0.65, 2),
        fet("nmos", "p_shiftr", "ibias", "vss", 0.65, 2),
        fet("nmos", "p_shiftn", "ibias", "vss", 0.65, 2),
        fet("nmos", "gyb", "p_loadp", "vss", 0.5, 2),
        fet("nmos", "p_loadp", "p_loadp", "vss", 0.5, 2),
        fet("nmos", "p_loadn", "p_loadn", "vss", 0.5, 2),
        fet("nmos", "gya", "p_loadn", "vss", 0.5, 2),
    ]

    bias_p = [
        tap("vdd"),
        fet("pmos", "vbp", "vbp", "vdd", 1.6, 0.5),
        fet("pmos", "vcasn", "vbp", "vdd", 1.6, 0.5),
        fet("pmos", "rt", "vbp", "vdd", 1.6, 0.5),
        fet("pmos", "vcasp", "vcasp", "xp", 2, 0.5),
        fet("pmos", "xp", "vcasp", "vdd", 0.5, 1.5),
        fet("pmos", "rta", "cmref", "vdd", 1, 0.5),
        fet("pmos", "rs", "vss", "rta", 0.8, 0.13),
        fet("pmos", "cmref", "vcasp", "rs", 2, 0.5),
        tap("vdd"),
        fet("pmos", "n_shiftp", "vbp", "vdd", 0.8, 0.5),
        fet("pmos", "n_shiftr", "vbp", "vdd", 0.8, 0.5),
        fet("pmos", "n_shiftn", "vbp", "vdd", 0.8, 0.5),
        fet("pmos", "gxb", "n_loadp", "vdd", 1, 2),
        fet("pmos", "n_loadp", "n_loadp", "vdd", 1, 2),
        fet("pmos", "n_loadn", "n_loadn", "vdd", 1, 2),
        fet("pmos", "gxa", "n_loadn", "vdd", 1, 2),
        fet("pmos", "p_tailp", "vbp", "vdd", 1.6, 0.5),
        fet("pmos", "gyb", "p_shiftp", "p_tailp", 4, 1),
        fet("pmos", "p_loadp", "p_shiftr", "p_tailp", 4, 1),
        fet("pmos", "p_loadn", "p_shiftr", "p_tailn", 4, 1),
        fet("pmos", "gya", "p_shiftn", "p_tailn", 4, 1),
        fet("pmos", "p_tailn", "vbp", "vdd", 1.6, 0.5),
        tap("vdd"),
    ]

    # The n-side followers sit in wells of their own, tied to their sources.
    followers = [
        [tap(net), fet("pmos", net, gate, "vss", 6, 0.5)]
        for net, gate in (("n_shiftp", "fb"), ("n_shiftr", "rfa"), ("n_shiftn", "fa"))
    ]

    output_p = (
        [tap("vdd")]
        + pair("pmos", *cascodes_p, 2, 0.5, "ABBAABBAAB")
        + [tap("vdd")]
        + pair("pmos", *sources, 1, 0.5, "ABBAABBAAB")
        + [tap("vdd")]
    )

    tail = [
        tap("vdd"),
        dummy("pmos", 2, 0.4),
        fet("pmos", "rfa", "inp", "rt", 2, 0.4),
        fet("pmos", "rfa", "inn", "rt", 2, 0.4),
        dummy("pmos", 2, 0.4),
        dummy("pmos", 1.6, 0.5),
        fet("pmos", "tail", "vbp", "vdd", 32, 0.5, 20),
        dummy("pmos", 1.6, 0.5),
        tap("vdd"),
    ]

    # The input pair takes two rows in a cross-coupled order, kept on the left so that the
    # output columns rise beside it rather than across its gate tracks.
    input_low = [tap("vdd")] + pair("pmos", *inputs, 2, 0.4, "ABBAABBAAB") + [tap("vdd")]
    input_high = [tap("vdd")] + pair("pmos", *inputs, 2, 0.4, "BAABBAABBA") + [tap("vdd")]

    return [
        ("nmos", [sinks_low], "centre"),
        ("ptap", [], "centre"),
        ("nmos", [sinks_high], "centre"),
        ("nmos", [chopper_n], "centre"),
        ("ptap", [], "centre"),
        ("nmos", [cascode_row], "centre"),
        ("ptap", [], "centre"),
        ("nmos", [bias_n], "centre"),
        ("nmos", [booster_p_n], "centre"),
        ("cmim", [capacitors], "centre"),
        ("nmos", parks_n, "parks"),
        ("pmos", parks_p, "parks"),
        ("pmos", [bias_p] + followers, "centre"),
        ("pmos", [output_p], "centre"),
        ("pmos", [chopper_p], "centre"),
        ("pmos", [tail], "left"),
        ("pmos", [input_low], "left"),
        ("pmos", [input_high], "left"),
    ]


# drawing helpers

class Canvas(Sheet):
    def cuts(self, layer, x, y, size, space, columns, rows):
        pitch = size + space
        for i in range(columns):
            for j in range(rows):
                self.square(layer, x + (i - (columns - 1) / 2) * pitch,
                            y + (j - (rows - 1) / 2) * pitch, size)

    def stack(self, x, y, top, size=1.0):
        """Via stack with pads from Metal1 up to the metal named by top."""
        levels = [("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4"), ("Metal5", None)]
        for metal, via in levels:
            self.square(metal, x, y, size)
            if metal == top:
                return
            self.cuts(via, x, y, 0.19, 0.22, 2, 2)


def pcell(layout, name, **params):
    values = {key: f"{value:g}u" if isinstance(value, float) else value
              for key, value in params.items()}
    return layout.create_cell(name, "SG13_dev", values)


def unique_boxes(layout, cell, layer):
    index = layout.layer(*LAYERS[layer])
    boxes = {(round(s.dbox.left, 3), round(s.dbox.bottom, 3),
              round(s.dbox.right, 3), round(s.dbox.top, 3))
             for s in cell.shapes(index).each() if s.is_box() or s.is_polygon()}
    return sorted(boxes)


# row building

def build_row(layout, kind, segments):
    """Instantiates a row's PCells with actives on y = 0, left to right from x = 0."""
    height = 1.0
    for segment in segments:
        for unit in segment:
            if unit["kind"] in ("nmos", "pmos"):
                height = max(height, unit["w"] / unit["ng"])

    placed = []
    wells = []
    x = 0.0
    for number, segment in enumerate(segments):
        if number:
            x = end + WELL_GAP
        start = x
        for unit in segment:
            item = {"unit": unit, "x": x, "strips": []}
            if unit["kind"] in ("nmos", "pmos"):
                cell = pcell(layout, unit["kind"], w=float(unit["w"]), l=float(unit["l"]),
                             ng=str(unit["ng"]))
                strips = [box for box in unique_boxes(layout, cell, "Metal1") if box[1] >= -0.01]
                assert len(strips) == unit["ng"] + 1, (unit, strips)
                item["strips"] = [((b[0] + b[2]) / 2, b[3], net)
                                  for b, net in zip(strips, unit["nets"])]
                item["fingers"] = [(b[0], b[2]) for b in unique_boxes(layout, cell, "GatPoly")]
                assert len(item["fingers"]) == unit["ng"]
            elif unit["kind"] == "tap":
                name = "ntap1" if kind == "pmos" else "ptap1"
                cell = pcell(layout, name, w=1.0, l=float(height))
                item["strips"] = [(0.5, height - 0.18, unit["net"])]
            else:
                cell = pcell(layout, "cmim", w=10.0, l=10.0)
                top_x, bottom_x = (7.18, 2.82) if unit["mirrored"] else (2.82, 7.18)
                item["strips"] = [(top_x, 12.1, unit["top"]), (bottom_x, 12.1, unit["bottom"])]
            active = cell.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
            if unit["kind"] == "cmim":
                active = db.DBox(0, 0, 10, 10)
            item["cell"] = cell
            item["width"] = active.width()
            placed.append(item)
            end = x + active.width()
            x = end + (3.0 if unit["kind"] == "cmim" else UNIT_GAP)
        wells.append((start, end))
    if kind == "cmim":
        height = 12.6
    return {"kind": kind, "units": placed, "wells": wells, "width": end, "height": height}


def spread(row, columns, x_rows, width):
    """Moves each tap and park pair of a row so that the park's drain stands under its column."""
    gap = WELL_GAP if row["kind"] == "pmos" else UNIT_GAP
    pairs = []
    for i in range(0, len(row["units"]), 2):
        tap_item, park_item = row["units"][i:i + 2]
        offset = tap_item["width"] + UNIT_GAP
        size = offset + park_item["width"]
        x, _, net = park_item["strips"][1]
        target = min(max(columns[net] - x_rows - offset - x, 0.0), width - size)
        pairs.append((target, size, offset, tap_item, park_item))
    pairs.sort(key=lambda pair: pair[0])

    # left to right at their targets, then back from the right edge where they ran over
    starts = []
    for target, *_ in pairs:
        starts.append(max(target, starts[-1] + pairs[len(starts) - 1][1] + gap) if starts else target)
    end = width
    for i in reversed(range(len(pairs))):
        starts[i] = min(starts[i], end - pairs[i][1])
        end = starts[i] - gap

    row["units"], row["wells"] = [], []
    for start, (_, size, offset, tap_item, park_item) in zip(starts, pairs):
        start = round(start / 0.005) * 0.005
        tap_item["x"], park_item["x"] = start, start + offset
        row["units"] += [tap_item, park_item]
        row["wells"].append((start, start + size))
    row["x"] = x_rows
    row["width"] = width


def tap_row(width):
    return {"kind": "ptap", "units": [], "wells": [], "width": width, "height": 1.0}


def pack(spans):
    """Greedy interval packing; spans maps a net to its (left, right) centre line."""
    ends = []
    order = {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for track, end in enumerate(ends):
            if left > end + TRACK_PITCH + 1e-6:
                ends[track] = right
                order[net] = track
                break
        else:
            order[net] = len(ends)
            ends.append(right)
    return order, len(ends)


def draw(layout):
    load_kit()
    canvas = Canvas(layout, CELL)
    top = canvas.cell

    specs = rows()
    built = [None if kind == "ptap" else build_row(layout, kind, segments)
             for kind, segments, _ in specs]
    width = max(row["width"] for row in built if row)
    built = [row or tap_row(width) for row in built]

    # x plan: ring, vdd rail, rows, vdd rail, ring
    ring_left, ring_bottom, rail_left = 1.6, 1.6, 4.1
    x_rows = 6.6
    x_end = x_rows + width
    rail_right, ring_right = x_end + 2.5, x_end + 5.0
    cell_width = ring_right + 1.6

    for row, (_, _, align) in zip(built, specs):
        shift = (width - row["width"]) / 2 if align == "centre" else 0.0
        row["x"] = x_rows + round(shift / 0.005) * 0.005
    input_right = max(row["x"] + row["width"] for row, spec in zip(built, specs) if spec[2] == "left")

    # connection points per band: band 2r is below row r (gates), 2r + 1 above (drains and sources)
    # The parks' points leave the columns where the amplifier's own devices put them.
    def collect():
        bands = [dict() for _ in range(2 * len(built))]
        parked = set()
        for number, row in enumerate(built):
            for item in row["units"]:
                x0 = row["x"] + item["x"]
                points = [(2 * number + 1, net, x0 + x) for x, _, net in item["strips"]]
                if item["unit"]["kind"] in ("nmos", "pmos"):
                    fingers = item["fingers"]
                    item["bar"] = (x0 + fingers[0][0], x0 + fingers[-1][1])
                    centre = round((item["bar"][0] + item["bar"][1]) / 2 / 0.005) * 0.005
                    points.append((2 * number, item["unit"]["gate"], centre))
                for band, net, x in points:
                    bands[band].setdefault(net, []).append(x)
                    if item["unit"].get("park"):
                        parked.add((band, net, x))
        return bands, parked

    bands, parked = collect()

    # columns in Metal3 join one net's tracks across bands
    power = ("vdd", "vss")
    reach = {}
    for band, nets in enumerate(bands):
        for net, xs in nets.items():
            if net in power:
                continue
            low, high, points = reach.get(net, (band, band, []))
            reach[net] = (min(low, band), max(high, band), points + [x for x in xs if (band, net, x) not in parked])
    top_band = len(bands) + 10
    columns = {}
    taken = []

    def free(x, low, high, room=0.0):
        for left, right, other_low, other_high in taken:
            apart = (x + TRACK / 2 + 0.5 + room <= left + 1e-6
                     or x - TRACK / 2 - 0.5 - room >= right - 1e-6)
            if not apart and low <= other_high + 1 and high >= other_low - 1:
                return False
        return True

    # the via stacks of the capacitors block Metal3 across their row
    for number, row in enumerate(built):
        for item in row["units"]:
            if item["unit"]["kind"] == "cmim":
                for x, _, _ in item["strips"]:
                    x = row["x"] + item["x"] + x
                    taken.append((x - 0.5, x + 0.5, 2 * number, 2 * number + 1))

    stacks = [(left, right, low) for left, right, low, _ in taken]
    pins = pin_plan(reach, x_rows, x_end, input_right, stacks)
    for net, x in pins.items():
        columns[net] = x
        room = clearance(net)
        taken.append((x - TRACK / 2 - room, x + TRACK / 2 + room, reach[net][0], top_band))
    others = [net for net, (low, high, _) in reach.items() if net not in pins and high > low]
    for net in sorted(others, key=lambda n: (reach[n][0] - reach[n][1], n)):
        low, high, points = reach[net]
        preferred = x_rows + round((statistics.median(points) - x_rows) / COLUMN_PITCH) * COLUMN_PITCH
        room = clearance(net)
        for step in range(400):
            choices = [preferred + step * COLUMN_PITCH, preferred - step * COLUMN_PITCH]
            hits = [x for x in choices if x_rows <= x <= x_end and free(x, low, high, room)]
            if hits:
                columns[net] = round(hits[0] / 0.005) * 0.005
                taken.append((columns[net] - TRACK / 2 - room, columns[net] + TRACK / 2 + room,
                              low, high))
                break
        else:
            raise RuntimeError(f"no column for {net}")

    # parks under their columns, then the points again
    for row, (_, _, align) in zip(built, specs):
        if align == "parks":
            spread(row, columns, x_rows, width)
    bands, _ = collect()

    # tracks in Metal2 along each band
    tracks = []
    for band, nets in enumerate(bands):
        spans = {}
        for net, xs in nets.items():
            if net == "vss":
                spans[net] = (ring_left - 0.3, ring_right + 0.3)
            elif net == "vdd":
                spans[net] = (rail_left - 0.7, rail_right + 0.7)
            else:
                xs = xs + ([columns[net]] if net in columns else [])
                spans[net] = (min(xs), max(max(xs), min(xs) + 0.4))
        order, count = pack(spans)
        tracks.append((spans, order, count))

    # y plan: rows stacked from the bottom with their bands
    previous = None
    for number, row in enumerate(built):
        below = tracks[2 * number][2]
        above = tracks[2 * number + 1][2]
        row["low"] = -1.0 - TRACK_PITCH * (below - 1) - TRACK / 2 if below else -0.62
        row["high"] = row["height"] + 0.55 + TRACK_PITCH * (above - 1) + TRACK / 2 if above else row["height"] + 0.31
        if row["kind"] == "ptap":
            row["low"], row["high"] = -0.3, 1.3
        row["device_low"] = -0.93 if row["kind"] == "pmos" else -0.62
        row["device_high"] = row["height"] + 0.31
        if previous is None:
            row["y"] = ring_bottom + 1.5 - row["low"]
        else:
            room = CHOP_CLEARANCE if set(CHOP) & set(tracks[2 * number][0]) else 0.0
            row["y"] = max(previous["y"] + previous["high"] - row["low"] + 0.3 + room,
                           previous["y"] + previous["device_high"] - row["device_low"] + 2.0)
        row["y"] = round(row["y"] / 0.005) * 0.005
        previous = row
    y_top = previous["y"] + previous["high"]
    ring_top = y_top + 1.5
    cell_height = ring_top + 2.1

    def track_y(band, net):
        number = band // 2
        row = built[number]
        index = tracks[band][1][net]
        if band % 2 == 0:
            return row["y"] - 1.0 - TRACK_PITCH * index
        return row["y"] + row["height"] + 0.55 + TRACK_PITCH * index

    # devices, gate bars, wells
    for number, row in enumerate(built):
        y0 = row["y"]
        if row["kind"] == "ptap":
            strip = pcell(layout, "ptap1", w=float(ring_right - ring_left - 1.0), l=1.0)
            canvas.insert(strip, ring_left + 0.5, y0)
            canvas.box("Metal1", ring_left - 0.42, y0 + 0.18, ring_right + 0.42, y0 + 0.82)
            continue
        for item in row["units"]:
            x0 = row["x"] + item["x"]
            canvas.insert(item["cell"], x0, y0)
            kind = item["unit"]["kind"]
            if kind in ("nmos", "pmos"):
                draw_gate(canvas, item, x0, y0, track_y(2 * number, item["unit"]["gate"]))
            elif kind == "cmim":
                draw_cap_stacks(canvas, item, x0, y0)
            for x, top_y, net in item["strips"]:
                level = track_y(2 * number + 1, net)
                canvas.box("Metal1", x0 + x - 0.15, y0 + top_y - 0.05, x0 + x + 0.15, level + 0.15)
                canvas.square("Via1", x0 + x, level, 0.19)
        if row["kind"] == "pmos":
            for start, end in row["wells"]:
                canvas.box("NWell", row["x"] + start - 0.31, y0 - 0.93,
                           row["x"] + end + 0.31, y0 + row["height"] + 0.31)

    # tracks, power ties and columns
    for band, (spans, order, _) in enumerate(tracks):
        for net, (left, right) in spans.items():
            level = track_y(band, net)
            canvas.box("Metal2", left - TRACK / 2, level - TRACK / 2, right + TRACK / 2, level + TRACK / 2)
            if net == "vss":
                for x in (ring_left, ring_right):
                    canvas.cuts("Via1", x, level, 0.19, 0.22, 2, 1)
            elif net == "vdd":
                for x in (rail_left, rail_right):
                    canvas.cuts("Via2", x, level, 0.19, 0.22, 3, 1)
            elif net in columns:
                canvas.square("Via2", columns[net], level, 0.19)
    for net, x in columns.items():
        ys = [track_y(band, net) for band in range(len(bands)) if net in tracks[band][0]]
        high = cell_height if net in pins else max(ys) + TRACK / 2
        canvas.box("Metal3", x - TRACK / 2, min(ys) - TRACK / 2, x + TRACK / 2, high)

    # guard ring, tied to vss
    ring_height = ring_top + 1.0 - (ring_bottom - 0.5)
    for x in (ring_left - 0.5, ring_right - 0.5):
        canvas.insert(pcell(layout, "ptap1", w=1.0, l=float(ring_height)), x, ring_bottom - 0.5)
    for y in (ring_bottom - 0.5, ring_top):
        canvas.insert(pcell(layout, "ptap1", w=float(ring_right - ring_left - 1.0), l=1.0),
                     ring_left + 0.5, y)
    for x in (ring_left, ring_right):
        canvas.box("Metal1", x - 0.42, ring_bottom - 0.42, x + 0.42, ring_top + 0.92)
    for y in (ring_bottom, ring_top + 0.5):
        canvas.box("Metal1", ring_left - 0.42, y - 0.32, ring_right + 0.42, y + 0.32)

    # vdd rails and pins
    vdd_low = min(track_y(band, "vdd") for band in range(len(bands)) if "vdd" in tracks[band][0])
    for x in (rail_left, rail_right):
        canvas.box("Metal3", x - 1.0, vdd_low - 0.5, x + 1.0, cell_height)
        add_pin(canvas, "vdd", x, cell_height, 2.0)
    for x in (x_rows + 1.0, x_end - 1.0):
        canvas.cuts("Via1", x, ring_top + 0.5, 0.19, 0.22, 4, 1)
        canvas.box("Metal2", x - 1.0, ring_top + 0.2, x + 1.0, ring_top + 0.8)
        canvas.cuts("Via2", x, ring_top + 0.5, 0.19, 0.22, 4, 1)
        canvas.box("Metal3", x - 1.0, ring_top + 0.2, x + 1.0, cell_height)
        add_pin(canvas, "vss", x, cell_height, 2.0)
    for net, x in pins.items():
        canvas.box("Metal3", x - 0.3, cell_height - 1.5, x + 0.3, cell_height)
        add_pin(canvas, net, x, cell_height, 0.6)

    canvas.box("prBoundary", 0, 0, cell_width, cell_height)
    return top


def pin_plan(reach, x_rows, x_end, input_right, stacks):
    """Pins sit in order along the top edge, the outputs clear of the input rows.

    A pin's column runs down through every row, so it steps right past the capacitors' via
    stacks. The static power-down pins start above the capacitors, so they take slots that
    the stacks close to longer columns, pd at the pitch beside the summing nodes' pins as the
    static cmref is on their other side."""
    order = ["ibias", "cmref", "inp", "inn", "cmc", "outn", "outp", "ch", "chb"]
    preferred = {net: statistics.median(reach[net][2]) for net in order}
    for net in ("outn", "outp"):
        preferred[net] = max(preferred[net], input_right + 4.0)
    left, right = x_rows + 3.0, x_end - 3.0

    def clear(x):
        return all(x + TRACK / 2 + 0.5 <= a or x - TRACK / 2 - 0.5 >= b for a, b, _ in stacks)

    xs = []
    for net in order:
        x = min(max(preferred[net], left), right)
        if xs:
            x = max(x, xs[-1] + PIN_PITCH + (CHOP_CLEARANCE if net == CHOP[0] else 0.0))
        x = x_rows + round((x - x_rows) / COLUMN_PITCH) * COLUMN_PITCH
        while not clear(x):
            x += COLUMN_PITCH
        xs.append(x)
    if xs[-1] > right:
        raise RuntimeError(f"pins run {xs[-1] - right:.2f} um past the cell's right edge")
    pins = dict(zip(order, xs))

    above = max(low for _, _, low in stacks) + 1
    x = pins["inn"]
    for net in ("pd", "pdb"):
        if reach[net][0] <= above:
            raise RuntimeError(f"{net} reaches down to the capacitors")
        while clear(x) or any(abs(x - other) < PIN_PITCH - 1e-6 for other in pins.values()):
            x += COLUMN_PITCH
            if x > pins["cmc"]:
                raise RuntimeError(f"no slot for the {net} pin")
        pins[net] = x
    return {net: round(x / 0.005) * 0.005 for net, x in pins.items()}


def draw_gate(canvas, item, x0, y0, track):
    bottom, top = BAR
    left, right = item["bar"]

    # a single short finger's bar is widened to hold its contact with its enclosures
    if right - left < GATE_BAR:
        middle = (left + right) / 2
        left, right = middle - GATE_BAR / 2, middle + GATE_BAR / 2
    for finger_left, finger_right in item["fingers"]:
        canvas.box("GatPoly", x0 + finger_left, y0 + bottom, x0 + finger_right, y0 - 0.17)
    canvas.box("GatPoly", left, y0 + bottom, right, y0 + top)
    canvas.box("Metal1", left, y0 + bottom, right, y0 + top)
    count = max(1, int((right - left - 0.30) / 0.36) + 1)
    span = (count - 1) * 0.36
    start = (left + right) / 2 - span / 2
    for i in range(count):
        canvas.square("Cont", round((start + i * 0.36) / 0.005) * 0.005, y0 - 0.46, 0.16)
    centre = round((left + right) / 2 / 0.005) * 0.005
    canvas.box("Metal1", centre - 0.15, track - 0.15, centre + 0.15, y0 + bottom + 0.05)
    canvas.square("Via1", centre, track, 0.19)


def draw_cap_stacks(canvas, item, x0, y0):
    """Brings both plates of one MIM down to Metal1 pads above its top edge."""
    (top_x, _, _), (bottom_x, _, _) = item["strips"]
    top_x, bottom_x, pad_y = x0 + top_x, x0 + bottom_x, y0 + 11.95
    canvas.box("TopMetal1", top_x - 0.82, y0 + 9.9, top_x + 0.82, y0 + 12.6)
    canvas.box("Metal5", top_x - 0.82, y0 + 11.3, top_x + 0.82, y0 + 12.6)
    canvas.square("TopVia1", top_x, pad_y, 0.42)
    canvas.stack(top_x, pad_y, "Metal5")
    canvas.box("Metal5", bottom_x - 0.82, y0 + 10.5, bottom_x + 0.82, y0 + 12.6)
    canvas.stack(bottom_x, pad_y, "Metal5")


def add_pin(canvas, net, x, y_top, width):
    canvas.box("Metal3.pin", x - width / 2, y_top - 1.5, x + width / 2, y_top)
    canvas.text("Metal3.text", net, x, y_top - 0.75)


if __name__ == "__main__":
    write(draw, sys.argv[1])
