import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# DEVICE SIZES
# Every PCell is one finger; the schematic's multi-finger devices are drawn finger by finger.
SIZES = {
    "source": ("pmosHV", "2u", "14u"),    # xmpsrc, a sixteenth of xmpref, half of xmpvcn
    "cascode": ("pmosHV", "2u", "4u"),    # xmpcas, a sixteenth of xmprefc
    "switch": ("pmosHV", "1u", "0.5u"),   # xmpout, xmpdump, a sixteenth of xmprefs
    "bpc": ("pmosHV", "1u", "20u"),
    "sink": ("nmosHV", "6u", "6u"),       # a sixteenth of xmnsink or xmnref, half of xmnbpc
    "refc": ("nmosHV", "5u", "1u"),       # an eighth of xmnrefc
    "vcn": ("nmosHV", "1u", "32u"),
}

sheet = draw.Sheet("kisrail_dac")
rect, label, hwire, vwire = sheet.rect, sheet.label, sheet.hwire, sheet.vwire
pcell, place, via = sheet.pcell, sheet.place, sheet.via


class Part:
    def __init__(self, size):
        model, w, l = SIZES[size]
        self.cell = pcell(model, {"w": w, "l": l, "ng": 1})
        self.width, self.length = float(w[:-1]), float(l[:-1])
        stripes = sheet.shapes_of(self.cell, "Metal1")
        self.stripe = {"left": stripes[0].center().x, "right": stripes[-1].center().x}
        self.gate = sheet.shapes_of(self.cell, "GatPoly")[0].center().x
        self.span = self.length + 0.68


PARTS = {size: Part(size) for size in SIZES}

# UNIT TILE
# Source, cascode and the two switches in a row. Links between stripes run on Metal1 under the
# row; every other terminal leaves on Metal2, gates up and stripes down.
X_CASCODE, X_OUT, X_DUMP = 15.6, 21.2, 23.6
TILE_PITCH = 26.0
SIDE_PITCH = PARTS["source"].span + 1.22
LINK = -0.55     # link line below the active area
GATE = 0.7       # gate contact above the active area


def unit(bit, number):
    drain, steer = f"drain_{number}", f"steer_{number}"
    parts = [(0.0, "source", "VDD", "IREFP", drain), (X_CASCODE, "cascode", drain, "VBPC", steer),
             (X_OUT, "switch", steer, f"T{bit}B", "OUT"), (X_DUMP, "switch", steer, f"T{bit}", "VSS")]
    links = [(drain, [(0, "right"), (1, "left")], None), (steer, [(1, "right"), (2, "left"), (3, "left")], None)]
    return parts, links


def reference(number):
    # One sixteenth of the replica stack: xmpref, xmprefc and xmprefs, with the joined
    # drain and steering nodes taken down to tracks.
    parts = [(0.0, "source", "VDD", "IREFP", "REFDRAIN"), (X_CASCODE, "cascode", "REFDRAIN", "VBPC", "REFSTEER"),
             (X_OUT, "switch", "REFSTEER", "VSS", "IREFP")]
    links = [("REFDRAIN", [(0, "right"), (1, "left")], 15.14), ("REFSTEER", [(1, "right"), (2, "left")], 20.74)]
    return parts, links


def dummy():
    parts = [(0.0, "source", "VDD", "VDD", "VDD"), (X_CASCODE, "cascode", "VDD", "VDD", "VDD")]
    return parts, [("VDD", [(0, "left"), (0, "right"), (1, "left"), (1, "right")], 0.15)]


def side():
    return [(0.0, "source", "VDD", "VDD", "VDD")], [("VDD", [(0, "left"), (0, "right")], 0.15)]


def pmos_bias():
    # xmpvcn as two source fingers about their shared drain, then the diode xmpbpc.
    parts = [(0.0, "source", "VDD", "IREFP", "VCN"), (X_CASCODE, "source", "VCN", "IREFP", "VDD"),
             (31.5, "bpc", "VDD", "VBPC", "VBPC")]
    links = [("VCN", [(0, "right"), (1, "left")], 15.14), ("VDD", [(1, "right"), (2, "left")], 30.9)]
    return parts, links


def nmos(kind):
    drain = {"sink": "OUT", "ref": "REFX", "bpc": "VBPC"}[kind]
    return [(0.0, "sink", "VSS", "IREFN", drain)], []


def nmos_dummy():
    return [(0.0, "sink", "VSS", "VSS", "VSS")], [("VSS", [(0, "left"), (0, "right")], 0.15)]


def nmos_bias():
    parts = [(2.88 * number, "refc", "REFX", "VCN", "IREFN") for number in range(8)]
    parts.append((2.88 * 8 + 0.4, "vcn", "VSS", "VCN", "VCN"))
    return parts, []


def tile(parts, links, x0, y0, drawing):
    """Pins of one tile as (x, y, net, way); the tile is drawn only when drawing is set."""
    pins = []
    link_spans = []
    for net, ends, pin_x in links:
        xs = [x0 + parts[index][0] + PARTS[parts[index][1]].stripe[end] for index, end in ends]
        link_spans.append((min(xs), max(xs)))
        if drawing:
            for x in xs:
                rect("Metal1", x - 0.08, y0 + LINK - 0.15, x + 0.08, y0, net)
            hwire("Metal1", min(xs) - 0.08, max(xs) + 0.08, y0 + LINK, net)
        if pin_x is not None:
            pins.append((x0 + pin_x, y0 + LINK, net, "down"))
            if drawing:
                via("Metal1", "Metal2", x0 + pin_x, y0 + LINK, net)
    linked = {(index, end) for _, ends, _ in links for index, end in ends}

    for index, (x_part, size, left, gate, right) in enumerate(parts):
        part = PARTS[size]
        x = x0 + x_part
        gate_x, gate_y = x + part.gate, y0 + part.width + GATE
        pins.append((gate_x, gate_y, gate, "up"))
        if drawing:
            place(part.cell, x, y0)
            rect("GatPoly", gate_x - 0.25, y0 + part.width, gate_x + 0.25, gate_y + 0.25)
            via("GatPoly", "Metal1", gate_x, gate_y, gate)
            rect("Metal1", gate_x - 0.21, gate_y - 0.16, gate_x + 0.21, gate_y + 0.16, gate)
            via("Metal1", "Metal2", gate_x, gate_y, gate)
        for end, net in (("left", left), ("right", right)):
            if (index, end) in linked:
                continue
            stripe_x = x + part.stripe[end]
            # A stripe under a link of another net takes its via in the active area.
            if any(low - 0.5 < stripe_x < high + 0.5 for low, high in link_spans):
                pin_y = y0 + part.width / 2
            else:
                pin_y = y0 + LINK
                if drawing:
                    rect("Metal1", stripe_x - 0.08, pin_y - 0.15, stripe_x + 0.08, y0, net)
            pins.append((stripe_x, pin_y, net, "down"))
            if drawing:
                via("Metal1", "Metal2", stripe_x, pin_y, net)
    return pins


# ARRAY
# Common centroid about the middle of the four unit rows: bit 4 outside, bit 0 and the
# dummy unit (D) at the centre, every bit symmetric through the centre.
BITS = ["44433444", "43201234", "4321D234", "44433444"]

count = {}


def numbered(bit):
    count[bit] = count.get(bit, 0) + 1
    return f"{bit}_{count[bit]}"


def pmos_row(tiles):
    """A row of the array with a source-sized dummy at each end."""
    row = [(-SIDE_PITCH, side())]
    row += [(TILE_PITCH * column, kind) for column, kind in enumerate(tiles)]
    row.append((TILE_PITCH * len(tiles), side()))
    return row


NMOS_PITCH = PARTS["sink"].span + 1.2
N1 = ["dummy"] + ["sink", "ref"] * 8 + ["bpc", "dummy"]
N2 = ["dummy"] + ["ref", "sink"] * 8 + ["bpc", "dummy"]


def nmos_row(kinds):
    return [(NMOS_PITCH * column, nmos_dummy() if kind == "dummy" else nmos(kind)) for column, kind in enumerate(kinds)]


ROWS = [
    ("N1", nmos_row(N1)),
    ("N2", nmos_row(N2)),
    ("N3", [(0.0, nmos_bias())]),
    ("Dbot", pmos_row([dummy() for _ in range(8)])),
    ("Rbot", pmos_row([reference(column) for column in range(8)])),
]
for row_number, bits in enumerate(BITS):
    ROWS.append((f"U{row_number}", pmos_row([dummy() if bit == "D" else unit(bit, numbered(bit)) for bit in bits])))
ROWS += [
    ("Rtop", pmos_row([reference(column + 8) for column in range(8)])),
    ("Dtop", pmos_row([dummy() for _ in range(8)])),
    ("Pbias", [(0.0, pmos_bias())]),
]
FIRST_PMOS = 3

# CHANNELS
# Channel n lies under row n. Up pins of the row below and down pins of the row above each
# have their own tracks, with the tie strip between them; the channel under the first PMOS
# row holds both a substrate strip and a well strip, with the well's edge between.
TRACK_PITCH = 0.8
ORDER = ["IREFP", "VBPC", "OUT", "VSS", "REFDRAIN", "REFSTEER", "IREFN", "REFX", "VCN",
         "T4B", "T4", "T3B", "T3", "T2B", "T2", "T1B", "T1", "T0B", "T0"]


def strip_nets(channel):
    below = "VSS" if channel <= FIRST_PMOS else "VDD"
    above = "VSS" if channel < FIRST_PMOS else "VDD"
    return below, above


relative = [tile(parts, links, x, 0.0, False) for _, row in ROWS for x, (parts, links) in row]
row_pins = []
position = 0
for _, row in ROWS:
    row_pins.append([pin for pins in relative[position:position + len(row)] for pin in pins])
    position += len(row)


def row_height(number):
    return max(PARTS[size].width for _, (parts, _) in ROWS[number][1] for _, size, *_ in parts) + 2.0


zones = {}
for channel in range(len(ROWS) + 1):
    below, above = strip_nets(channel)
    up = {net for _, _, net, way in (row_pins[channel - 1] if channel > 0 else []) if way == "up" and net != below}
    down = {net for _, _, net, way in (row_pins[channel] if channel < len(ROWS) else []) if way == "down" and net != above}
    zones[channel] = (sorted(up, key=ORDER.index), sorted(down, key=ORDER.index))

tracks_y, strip_y, row_base = {}, {}, []
y = 0.0
for channel in range(len(ROWS) + 1):
    up, down = zones[channel]
    below, above = strip_nets(channel)
    y += 0.7
    for number, net in enumerate(up):
        tracks_y[channel, "up", net] = y + TRACK_PITCH * number
    y += TRACK_PITCH * len(up)
    strip_y[channel, "up"] = y + 0.5
    if below != above:
        y += 3.2
    strip_y[channel, "down"] = y + 0.5
    y += 1.6
    for number, net in enumerate(down):
        tracks_y[channel, "down", net] = y + TRACK_PITCH * number
    y += TRACK_PITCH * len(down) + 0.4
    if channel < len(ROWS):
        row_base.append(y)
        y += row_height(channel)

# DEVICES
track_x = {}
for number, (name, row) in enumerate(ROWS):
    y0 = row_base[number] + 0.9
    for x, (parts, links) in row:
        for pin_x, pin_y, net, way in tile(parts, links, x, y0, True):
            channel, zone = (number + 1, "up") if way == "up" else (number, "down")
            strip = strip_nets(channel)[0 if zone == "up" else 1]
            if net == strip:
                target = strip_y[channel, zone]
                via("Metal1", "Metal2", pin_x, target, net)
            else:
                if (channel, zone, net) not in tracks_y:
                    raise RuntimeError(f"{name}: {net} has no track in channel {channel}")
                target = tracks_y[channel, zone, net]
                via("Metal2", "Metal3", pin_x, target, net)
                track_x.setdefault((channel, zone, net), []).append(pin_x)
            vwire("Metal2", pin_x, min(pin_y, target), max(pin_y, target), net)
    right = max(x + parts[-1][0] + PARTS[parts[-1][1]].span for x, (parts, _) in row)
    left = min(x for x, _ in row)
    top = max(PARTS[size].width for _, (parts, _) in row for _, size, *_ in parts)
    rect("ThickGateOx", left - 0.62, y0 - 0.62, right + 0.62, y0 + top + 0.62)

# TIE STRIPS AND RAILS
# The strips of each kind are joined by a Metal1 rail at the left.
RAIL_X = -SIDE_PITCH - 3.0
pmos_right = max(x + parts[-1][0] + PARTS[parts[-1][1]].span for _, row in ROWS[FIRST_PMOS:] for x, (parts, _) in row)
nmos_right = max(x + parts[-1][0] + PARTS[parts[-1][1]].span for _, row in ROWS[:FIRST_PMOS] for x, (parts, _) in row)
ties = []


def strip(model, net, y_middle, right):
    width = right - RAIL_X - 1.0
    cell = pcell(model, {"w": f"{width:.3f}u", "l": "1u"})
    place(cell, RAIL_X + 1.0, y_middle - 0.5)
    metal = sheet.shapes_of(cell, "Metal1")
    low, high = min(box.bottom for box in metal), max(box.top for box in metal)
    rect("Metal1", RAIL_X, y_middle - 0.5 + low, right - 0.08, y_middle - 0.5 + high, net)
    ties.append((model, net, width))


vss_strips, vdd_strips = [], []
for channel in range(len(ROWS) + 1):
    for zone, net in zip(("up", "down"), strip_nets(channel)):
        y_middle = strip_y[channel, zone]
        if zone == "down" and strip_y[channel, "up"] == y_middle:
            continue
        if net == "VSS":
            strip("ptap1", "VSS", y_middle, nmos_right + 1.0)
            vss_strips.append(y_middle)
        else:
            strip("ntap1", "VDD", y_middle, pmos_right + 1.0)
            vdd_strips.append(y_middle)
for net, strips in (("VSS", vss_strips), ("VDD", vdd_strips)):
    vwire("Metal1", RAIL_X + 0.5, min(strips) - 0.42, max(strips) + 0.42, net, 1.0)
    label("Metal1", net, RAIL_X + 0.5, (min(strips) + max(strips)) / 2)
rect("NWell", RAIL_X - 0.6, min(vdd_strips) - 1.0, pmos_right + 1.6, max(vdd_strips) + 1.0)

# TRACKS AND TRUNKS
# Every port, every net with tracks in more than one channel, and VSS, which reaches the
# substrate strips, has a Metal4 trunk at the right.
PORTS = ["OUT", "IREFP", "IREFN"] + [f"T{bit}{suffix}" for bit in range(5) for suffix in ("", "B")]
tracks_of = {}
for (channel, zone, net) in tracks_y:
    tracks_of.setdefault(net, []).append((channel, zone))
trunk_nets = [net for net in ORDER if len(tracks_of.get(net, [])) > 1 or net in PORTS + ["VSS"]]
TRUNK_X = max(pmos_right, nmos_right) + 3.0
trunk_x = {net: TRUNK_X + TRACK_PITCH * number for number, net in enumerate(trunk_nets)}
trunk_span = {}
for (channel, zone, net), y_track in tracks_y.items():
    xs = track_x[channel, zone, net]
    if net in trunk_x:
        xs = xs + [trunk_x[net]]
        via("Metal3", "Metal4", trunk_x[net], y_track, net)
        trunk_span.setdefault(net, []).append(y_track)
    if len(xs) < 2:
        raise RuntimeError(f"track {net} in channel {channel} joins nothing")
    hwire("Metal3", min(xs) - 0.15, max(xs) + 0.15, y_track, net)
for y_middle in vss_strips:
    rect("Metal1", nmos_right + 0.5, y_middle - 0.42, trunk_x["VSS"] + 0.3, y_middle + 0.42, "VSS")
    via("Metal1", "Metal4", trunk_x["VSS"], y_middle, "VSS")
    for layer in ("Metal2", "Metal3"):
        rect(layer, trunk_x["VSS"] - 0.25, y_middle - 0.25, trunk_x["VSS"] + 0.25, y_middle + 0.25, "VSS")
    trunk_span["VSS"].append(y_middle)
for net, span in trunk_span.items():
    vwire("Metal4", trunk_x[net], min(span) - 0.3, max(span) + 0.3, net)

# LABELS
for net in PORTS:
    channel, zone = min(tracks_of[net])
    xs = track_x[channel, zone, net]
    label("Metal3", net, min(xs), tracks_y[channel, zone, net])

sheet.write(globals().get("output", "build/gds/kisrail_dac.gds"))
print("ties:", ", ".join(f"{model} {net} {width:.3f}u" for model, net, width in ties))
