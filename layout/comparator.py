"""The SAR comparator in SG13G2, drawn from the kit's PCells: klayout -zz -r layout/comparator.py -rd output=GDS."""

import klayout.db as db

# GDS layers, SG13G2 Layout Rules, section 2 Layer Table
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
LABEL = 25

# routing grid (nm)
TRACK_PITCH = 500        # metal3 tracks, so that stubs from both sides of a channel can end on neighbouring tracks
CHANNEL_MARGIN = 600     # from a row to the nearest track
ROW_MARGIN = 900         # from the last track to the activ of the row above, which leaves room for gate heads
CONFLICT = 450           # metal2 stubs closer than this share a column
SPAN_GAP = 600           # between the via centres of two nets on one track
HALF_VIA = 95
ENDCAP = 145             # via half width and the 50 nm end enclosure
WIRE = 200
MINIMUM_SPAN = 500

# nets of one side and their mirror images
MIRROR = {"P": "Q", "XP": "XQ", "BP": "BQ", "MP": "MQ", "SP": "SQ", "NP": "NN", "OUTP": "OUTN", "INP": "INN"}
MIRROR |= {value: key for key, value in MIRROR.items()}
MIRROR_NAMES = {"XNNB": "XNPB", "XNNA": "XNPA", "XIPN": "XIQN", "XSP": "XSQ", "XLNP": "XLNQ", "XPNB": "XPPB", "XPNA": "XPPA",
                "XIPP": "XIQP", "XPP2": "XPQ2", "XPP1": "XPQ1", "XRXP": "XRXQ", "XRP": "XRQ", "XLPP": "XLPQ"}


class Device:
    """One finger of a MOS PCell, with the nets of its left strip, gate and right strip as drawn."""

    def __init__(self, name, kind, w, l, left, gate, right, sided=True):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.left, self.gate, self.right = left, gate, right
        self.sided = sided
        self.width = l + 680

    def mirrored(self):
        """The device drawn at the mirrored place. Shared nets stay, and the nets of a side go to the other side."""
        nets = MIRROR if self.sided else {}
        return Device(MIRROR_NAMES.get(self.name, self.name), self.kind, self.w, self.l, nets.get(self.right, self.right),
                      nets.get(self.gate, self.gate), nets.get(self.left, self.left), self.sided)


class Tap:
    def __init__(self, kind):
        self.kind, self.name = kind, kind
        self.width, self.w = 1000, 1000
        self.net = "VSS" if kind == "ptap1" else "VDD"


def nmos(name, w, l, left, gate, right, sided=True):
    return Device(name, "nmos", w, l, left, gate, right, sided)


def pmos(name, w, l, left, gate, right):
    return Device(name, "pmos", w, l, left, gate, right)


def mirrored_row(outer, left_half, centre_gap, gap):
    """Items left to right, the right half mirrored about x = 0; outer items stand at fixed x (left edge)."""
    right_half = [item.mirrored() for item in reversed(left_half)]
    return place(left_half, right_half, centre_gap, gap) + outer


def place(left_half, right_half, centre_gap, gap):
    placed, x = [], -centre_gap // 2
    for item in reversed(left_half):
        x -= item.width
        placed.insert(0, (item, x))
        x -= gap
    x = centre_gap // 2
    for item in right_half:
        placed.append((item, x))
        x += item.width + gap
    return placed


# Rows from the bottom: the input pair and tail, the latch NMOS and switches, the PMOS.
# The pair is ABBA with a dummy at each end, so its mirrored half keeps its nets. The strong tail, its switch and
# the mode inverter's PMOS are drawn as two halves, one on each side, and the weak tail faces the mode inverter's
# NMOS, so that every device has a mirror image but those two.
pair_left = [
    nmos("XTW", 500, 500, "VSS", "CLK", "TAIL", sided=False),
    nmos("XTS", 2000, 130, "VSS", "LNB", "TF", sided=False),
    nmos("XTF", 2000, 130, "TF", "CLK", "TAIL", sided=False),
    nmos("DUMMY1", 2000, 1000, "VSS", "VSS", "VSS", sided=False),
    nmos("XINP1", 2000, 1000, "TAIL", "INP", "P", sided=False),
    nmos("XINN1", 2000, 1000, "Q", "INN", "TAIL", sided=False),
]


def pair_row():
    right = [item.mirrored() for item in reversed(pair_left)]
    right[-1] = nmos("XLBN", 500, 130, "LNB", "LN", "VSS")
    return place(pair_left, right, 500, 500) + ptaps


# Substrate ties stand in a column on each side of the block, under the edges of the mode capacitors.
TIE_X = 16000
ptaps = [(Tap("ptap1"), -TIE_X - 1000), (Tap("ptap1"), TIE_X)]

latch_left = [
    nmos("XSP", 2000, 130, "BP", "LN", "VSS"),
    nmos("XNNB", 740, 130, "VSS", "OUTP", "OUTN"),
    nmos("XNNA", 740, 130, "OUTN", "SP", "VSS"),
    nmos("XIPN", 500, 130, "VSS", "XP", "SP"),
    nmos("XLNP", 1000, 130, "P", "XQ", "XP"),
]

pmos_left = [
    pmos("XLBP", 500, 130, "LNB", "LN", "VDD"),
    pmos("XPP2", 500, 130, "BP", "CLK", "MP"),
    pmos("XPP1", 500, 130, "MP", "LN", "VDD"),
    pmos("XPNB", 1120, 130, "OUTN", "OUTP", "NN"),
    pmos("XPNA", 1120, 130, "NN", "SP", "VDD"),
    pmos("XRP", 2000, 130, "VDD", "CLK", "P"),
    pmos("XIPP", 1000, 130, "SP", "XP", "VDD"),
    pmos("XRXP", 1000, 130, "VDD", "CLK", "XP"),
    pmos("XLPP", 2000, 130, "VDD", "XQ", "XP"),
]


def pmos_row():
    row = mirrored_row([], pmos_left, 1600, 500)
    left = min(x for _, x in row)
    return row + [(Tap("ntap1"), left - 1800), (Tap("ntap1"), -left + 800)]


ROWS = [
    pair_row(),
    mirrored_row(ptaps, latch_left, 700, 500),
    pmos_row(),
]

# The mode capacitors' plates are reached at fixed places, mirrored about x = 0.
CAP_SIZE = 15000
CAP_GAP = 3000           # between the two MIM areas
CAP_LINKS = {"P": -2600, "BP": -7000}
CAP_LINKS |= {MIRROR[net]: -x for net, x in list(CAP_LINKS.items())}
CAP_BELOW = 3500         # from the last channel's top track to the lower edge of the MIM


class Terminal:
    def __init__(self, net, x, row, side):
        self.net, self.x, self.row, self.side = net, x, row, side


def terminals():
    """Every terminal as (channel, Terminal). Row r sends its gates down to channel r and the rest up to r + 1."""
    found = []
    for number, row in enumerate(ROWS):
        for item, x in row:
            if isinstance(item, Tap):
                found.append((number + 1, Terminal(item.net, x + 500, number, "tap")))
                continue
            found.append((number, Terminal(item.gate, x + 340 + item.l // 2, number, "gate")))
            found.append((number + 1, Terminal(item.left, x + 150, number, "left")))
            found.append((number + 1, Terminal(item.right, x + item.width - 150, number, "right")))
    return found


CAP_CHANNEL = len(ROWS) + 1


# Columns of other nets keep this far from those of the integration nodes and the latch, so that no net runs
# beside them for the height of a row.
SENSITIVE = {"P", "Q", "BP", "BQ", "XP", "XQ"}
SENSITIVE_CLEARANCE = 1500


def plan_links(found):
    """The metal4 columns of every net that lies in more than one channel, or reaches a capacitor plate.

    Mirrored nets take mirrored columns. Any other net takes one column on the centre line, or one on each side.
    """
    channels = {}
    for channel, terminal in found:
        channels.setdefault(terminal.net, set()).add(channel)
    for net in CAP_LINKS:
        channels.setdefault(net, set()).add(CAP_CHANNEL)
    links, taken = {}, []

    def free(net, x, span):
        for other, other_x, (low, high) in taken:
            clearance = SENSITIVE_CLEARANCE if SENSITIVE & {net, other} else CONFLICT
            if abs(x - other_x) < clearance and span[0] <= high and low <= span[1]:
                return False
        return True

    order = sorted(channels, key=lambda net: (net not in CAP_LINKS, net not in SENSITIVE, net not in MIRROR, net))
    for net in order:
        if len(channels[net]) < 2 or net in links:
            continue
        span = (min(channels[net]), max(channels[net]))
        partner = MIRROR.get(net, net)
        if net in CAP_LINKS:
            wanted = [CAP_LINKS[net]]
        else:
            places = sorted(terminal.x for channel, terminal in found if terminal.net == net)
            centre = places[len(places) // 2] if partner != net else abs(places[len(places) // 2])
            wanted = ([0] if partner == net else []) + [centre + sign * step for step in range(0, 40000, 50) for sign in (1, -1)]
        for x in wanted:
            xs = (x,) if partner == net and x == 0 else (x, -x)
            if x != 0 and all(free(net, one, span) for one in xs) or x == 0 and partner == net and free(net, 0, span):
                break
        else:
            raise RuntimeError(f"no metal4 column for {net}")
        if partner == net:
            links[net] = (xs, span)
            taken += [(net, one, span) for one in xs]
        else:
            links[net] = ((x,), span)
            taken.append((net, x, span))
            if partner in channels and len(channels[partner]) > 1:
                partner_span = (min(channels[partner]), max(channels[partner]))
                links[partner] = ((-x,), partner_span)
                taken.append((partner, -x, partner_span))
    return links


# Pairs whose tracks cross the centre line lie between tracks of the channel's quiet net, one shield below,
# between and above them, so that each sees the same neighbours and they do not couple to each other.
# Every channel that holds such a pair holds the quiet net too.
QUIET = "VSS"


def mirror_span(span):
    return (-span[1], -span[0])


def assign_tracks(channel, found, links):
    """Tracks of a channel, mirror-symmetric about x = 0.

    Returns {net: track}, {net: (lowest, highest) track that its stubs and columns reach}, {net: span},
    [(net, track, span)] of the shields, and the number of tracks.

    Wherever a stub from below and a stub from above share a column, the lower one's net takes the lower track.
    """
    here = [terminal for number, terminal in found if number == channel]
    spans = {}
    for terminal in here:
        low, high = spans.get(terminal.net, (terminal.x, terminal.x))
        spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
    for net, (xs, _) in links.items():
        if net in spans:
            spans[net] = (min(spans[net][0], *xs), max(spans[net][1], *xs))
    for net, (low, high) in spans.items():
        if high - low < MINIMUM_SPAN:
            middle = round((low + high) / 10) * 5
            spans[net] = (middle - MINIMUM_SPAN // 2, middle + MINIMUM_SPAN // 2)

    # symmetric spans, and units of one or more tracks
    symmetric = {}
    for net, span in spans.items():
        partner = MIRROR.get(net, net)
        other = mirror_span(spans[partner]) if partner in spans else span
        symmetric[net] = (min(span[0], other[0]), max(span[1], other[1]))
    units, seen = [], set()
    for net in sorted(symmetric):
        if net in seen:
            continue
        partner = MIRROR.get(net, net)
        members = [net] if partner == net or partner not in symmetric else [net, partner]
        seen.update(members)
        low, high = symmetric[net]
        crossing = len(members) == 2 and low - SPAN_GAP // 2 < 0 < high + SPAN_GAP // 2
        if crossing:
            members = sorted(members, key=lambda name: name not in ("P", "XP", "SP", "OUTP", "BP", "MP", "NP", "INP"))
            low, high = min(low, -high), max(high, -low)
            for name in members:
                symmetric[name] = (low, high)
        units.append({"members": members, "crossing": crossing})
    spans = symmetric

    from_below = [terminal for terminal in here if terminal.side != "gate"]
    from_above = [terminal for terminal in here if terminal.side == "gate"]
    under = {(low.net, high.net) for low in from_below for high in from_above
             if low.net != high.net and abs(low.x - high.x) < CONFLICT}
    unit_of = {name: number for number, unit in enumerate(units) for name in unit["members"]}
    below = {(unit_of[a], unit_of[b]) for a, b in under if unit_of[a] != unit_of[b]}
    # The stubs and columns of a crossing pair reach over both of its tracks, so no two of them may share a column.
    for unit in units:
        if unit["crossing"]:
            first, second = unit["members"]
            if (first, second) in under or (second, first) in under:
                raise RuntimeError(f"channel {channel}: the stubs of {first} and {second} share a column")

    # A crossing pair fed only from below takes the lowest tracks, and one fed only from above the highest, so that
    # the stubs of other nets never run beside theirs.
    sides = {name: {terminal.side == "gate" for terminal in here if terminal.net == name} for name in spans}
    for unit in units:
        fed = set().union(*(sides[name] for name in unit["members"]))
        unit["level"] = 1 if not unit["crossing"] or fed == {False, True} else (0 if fed == {False} else 2)

    tracks, reach, extra, remaining, track = {}, {}, [], set(range(len(units))), 0
    while remaining:
        ready = sorted((number for number in remaining if not any((other, number) in below for other in remaining if other != number)),
                       key=lambda number: (units[number]["level"], spans[units[number]["members"][0]][0], units[number]["members"]))
        if not ready:
            raise RuntimeError(f"channel {channel}: the stubs of {[units[number]['members'] for number in remaining]} block each other")
        if units[ready[0]]["level"] == 2 and any(units[number]["level"] < 2 for number in remaining):
            ready = [number for number in ready if units[number]["level"] < 2] or ready
        if units[ready[0]]["crossing"]:
            unit = units[ready[0]]
            low, high = spans[unit["members"][0]]
            quiet = (min(low, *links[QUIET][0]), max(high, *links[QUIET][0]))
            if extra and extra[-1][1] == track - 1:
                extra[-1] = (QUIET, track - 1, (min(quiet[0], extra[-1][2][0]), max(quiet[1], extra[-1][2][1])))
            else:
                extra.append((QUIET, track, quiet))
                track += 1
            for name in unit["members"]:
                tracks[name] = track
                extra.append((QUIET, track + 1, quiet))
                track += 2
            for name in unit["members"]:
                reach[name] = (tracks[unit["members"][0]], tracks[unit["members"][-1]])
            remaining.remove(ready[0])
            continue
        used = []
        for number in ready:
            unit = units[number]
            if unit["crossing"]:
                continue
            pieces = [spans[name] for name in unit["members"]]
            if all(high + SPAN_GAP <= other_low or low >= other_high + SPAN_GAP for low, high in pieces for other_low, other_high in used):
                for name in unit["members"]:
                    tracks[name] = track
                used += pieces
                remaining.remove(number)
        track += 1
    reach = {name: reach.get(name, (number, number)) for name, number in tracks.items()}
    return tracks, reach, spans, extra, track


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("comparator")
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(layer[0], LABEL)).insert(db.Text(text, x, y))

    def pcell(self, name, parameters, x, y):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", parameters)
            if self.variants[key] is None:
                raise RuntimeError(f"the kit has no PCell {name}")
        self.top.insert(db.CellInstArray(self.variants[key].cell_index(), db.Trans(x, y)))


def microns(nm):
    return f"{nm / 1000:g}u"


def draw():
    found = terminals()
    links = plan_links(found)
    plans = [assign_tracks(channel, found, links) for channel in range(len(ROWS) + 1)]

    # heights: channel, row, channel, ...
    tallest = [max(item.w for item, _ in row) for row in ROWS]
    row_y, track_y = [], []
    y = 0
    for channel, (*_, count) in enumerate(plans):
        first = y + CHANNEL_MARGIN
        track_y.append([first + TRACK_PITCH * k for k in range(count)])
        y = first + TRACK_PITCH * (count - 1) + ROW_MARGIN
        if channel < len(ROWS):
            row_y.append(y)
            y += tallest[channel]

    drawing = Drawing()

    # devices, gate heads and stub anchors
    anchors = {}
    for number, row in enumerate(ROWS):
        bottom = row_y[number]
        for item, x in row:
            if isinstance(item, Tap):
                drawing.pcell(item.kind, {"w": "1u", "l": "1u"}, x, bottom)
                anchors[(number, x + 500)] = bottom + 1000 - 145 - 30
                continue
            drawing.pcell(item.kind, {"w": microns(item.w), "l": microns(item.l), "ng": 1}, x, bottom)
            top = bottom + item.w
            for strip in (x + 150, x + item.width - 150):
                drawing.box(METAL1, strip - 105, top - 290, strip + 105, top)
                anchors[(number, strip)] = top - 145
            centre, pad = x + 340 + item.l // 2, max(item.l, 300)
            drawing.box(GATPOLY, centre - item.l // 2, bottom - 300, centre + item.l - item.l // 2, bottom - 180)
            drawing.box(GATPOLY, centre - pad // 2, bottom - 550, centre + pad - pad // 2, bottom - 250)
            drawing.square(CONT, centre, bottom - 400, 80)
            drawing.box(METAL1, centre - 145, bottom - 570, centre + 145, bottom - 230)
            anchors[(number, centre)] = bottom - 400

    # wells and implants of the PMOS row
    pmos_items = [(item, x) for item, x in ROWS[2] if isinstance(item, Device)]
    taps = [(item, x) for item, x in ROWS[2] if isinstance(item, Tap)]
    bottom = row_y[2]
    left = min(x for _, x in pmos_items + taps) - 600
    right = max(x + item.width for item, x in pmos_items + taps) + 600
    drawing.box(NWELL, left, bottom - 800, right, bottom + tallest[2] + 600)
    drawing.box(PSD, min(x for _, x in pmos_items) - 180, bottom - 300,
                max(x + item.width for item, x in pmos_items) + 180, bottom + tallest[2] + 300)

    # channels: metal2 stubs, metal3 tracks
    for channel, (tracks, reach, spans, extra, _) in enumerate(plans):
        for net, track, (low, high) in [(net, track, spans[net]) for net, track in tracks.items()] + extra:
            y = track_y[channel][track]
            drawing.box(METAL3, low - ENDCAP, y - WIRE // 2, high + ENDCAP, y + WIRE // 2)
        for number, terminal in found:
            if number != channel:
                continue
            y = track_y[channel][tracks[terminal.net]]
            lowest, highest = (track_y[channel][track] for track in reach[terminal.net])
            anchor = anchors[(terminal.row, terminal.x)]
            drawing.square(VIA1, terminal.x, anchor, HALF_VIA)
            drawing.box(METAL2, terminal.x - WIRE // 2, anchor - ENDCAP if anchor < y else anchor + ENDCAP,
                        terminal.x + WIRE - WIRE // 2, highest + ENDCAP if anchor < y else lowest - ENDCAP)
            drawing.square(VIA2, terminal.x, y, HALF_VIA)

    # metal4 columns between channels
    cap_bottom = track_y[-1][-1] + CAP_BELOW
    pad_y = {"P": cap_bottom - 600 - 1800, "BP": cap_bottom - 600}
    pad_y |= {MIRROR[net]: y for net, y in pad_y.items()}
    for net, (xs, (low, high)) in links.items():
        stops, ends = [], []
        for channel in range(low, min(high, len(ROWS)) + 1):
            tracks, reach, _, extra, _ = plans[channel]
            stops += [track_y[channel][track] for name, track in [*tracks.items(), *((name, track) for name, track, _ in extra)] if name == net]
            ends += [track_y[channel][track] for track in reach.get(net, ())]
        top = pad_y[net] if high == CAP_CHANNEL else max(stops + ends)
        for x in xs:
            for y in stops:
                drawing.square(VIA3, x, y, HALF_VIA)
            drawing.box(METAL4, x - WIRE // 2, min(stops + ends) - ENDCAP, x + WIRE // 2, top + ENDCAP)

    # mode capacitors, each with a metal5 tab for its lower plate and a TopMetal1 strap for its upper plate
    for side, top_net, bottom_net in ((-1, "P", "BP"), (1, "Q", "BQ")):
        x = -CAP_GAP // 2 - CAP_SIZE if side < 0 else CAP_GAP // 2
        drawing.pcell("cmim", {"w": microns(CAP_SIZE), "l": microns(CAP_SIZE)}, x, cap_bottom)

        tab = links[bottom_net][0][0]
        drawing.box(METAL5, tab - 400, pad_y[bottom_net] - 400, tab + 400, cap_bottom)
        drawing.square(VIA4, tab, pad_y[bottom_net], HALF_VIA)

        strap = links[top_net][0][0]
        pad = pad_y[top_net]
        drawing.box(METAL5, strap - 500, pad - 400, strap + 500, pad + 900)
        drawing.square(VIA4, strap, pad, HALF_VIA)
        drawing.square(TOPVIA1, strap, pad + 500, 210)
        drawing.box(TOPMETAL1, strap - 900, pad - 200, strap + 900, cap_bottom + 2000)

    # labels on the tracks, in the top cell
    labelled = set()
    for channel, (tracks, _, spans, _, _) in enumerate(plans):
        for net, track in sorted(tracks.items()):
            if net not in labelled:
                drawing.label(METAL3, net, spans[net][0], track_y[channel][track])
                labelled.add(net)
    return drawing


def main():
    target = globals().get("output", "build/layout/comparator.gds")
    drawing = draw()
    drawing.layout.write(target)


main()
