import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# DEVICE SIZES
# One entry for each drawn PCell: model, w, l, ng. Split devices list each part.
SIZES = {
    "pair": ("pmosHV", "72u", "1.4u", 8),          # half of xinp or xinm
    "pair_dummy": ("pmosHV", "9u", "1.4u", 1),
    "tail": ("pmosHV", "128u", "1u", 16),
    "ref_p": ("pmosHV", "16u", "1u", 2),           # xrefp, xrefpc, xgennsrc
    "gen_c": ("pmosHV", "2u", "5u", 1),
    "load": ("pmosHV", "5u", "4u", 1),
    "load_cascode": ("pmosHV", "10u", "1u", 2),
    "ped_mirror": ("pmosHV", "16u", "2u", 2),
    "ped_cascode": ("pmosHV", "20u", "1u", 2),
    "sink": ("nmosHV", "6u", "13.5u", 1),          # xrefn, xgencsink, a fifth of xsinkp or xsinkm
    "fold_cascode": ("nmosHV", "10u", "2u", 2),    # xcascp, xcascm, xrefnc
    "gen_n": ("nmosHV", "1.2u", "7u", 1),
    "pass": ("nmosHV", "48u", "1u", 8),
    "blocker": ("nmosHV", "10u", "0.5u", 2),
    "ped_sink": ("nmosHV", "80u", "8u", 2),        # half of xpedsnk or xpedsnkref
    "ped_sink_cascode": ("nmosHV", "20u", "1u", 2),
    "unit": ("rppd", "2u", "7.5u"),
    "ped_bias_p": ("rhigh", "0.5u", "44u"),
    "ped_bias_n": ("rhigh", "0.5u", "48u"),
    "ref_bias": ("rhigh", "0.5u", "22u"),
    "comp": ("cmim", "18u", "18u"),
}

TRACK_PITCH = 0.8

sheet = draw.Sheet("kisrail_core")
layout, top = sheet.layout, sheet.top
rect, label, hwire, vwire = sheet.rect, sheet.label, sheet.hwire, sheet.vwire
pcell, place, via = sheet.pcell, sheet.place, sheet.via


def metal1_of(cell):
    return sheet.shapes_of(cell, "Metal1")


# TRANSISTOR TILE
# Outer stripes join a bus above the device and inner stripes a bus below, on Metal1.
# The gate fingers join in a poly bar above the active area with its contact at the left end.
class Mos:
    def __init__(self, name, size, outer, inner, gate):
        self.name = name
        self.nets = {"outer": outer, "inner": inner, "gate": gate}
        model, w, l, ng = SIZES[size]
        self.cell = pcell(model, {"w": w, "l": l, "ng": ng})
        self.finger = float(w[:-1]) / ng
        self.stripes = metal1_of(self.cell)
        self.right = self.stripes[-1].right + (0.95 if name in GATE_RIGHT else 0.1)
        self.left = -0.95
        self.height = self.finger + 2.25

    def draw(self, x, y):
        self.x, self.y = x, y + 1.0
        x0, y0, finger = self.x, self.y, self.finger
        place(self.cell, x0, y0)
        stripes = [pya.DBox(s.left + x0, s.bottom + y0, s.right + x0, s.top + y0) for s in self.stripes]
        outer, inner = self.nets["outer"], self.nets["inner"]
        self.outer_y, self.inner_y = y0 + finger + 0.9, y0 - 0.8
        for number, stripe in enumerate(stripes):
            if number % 2 == 0:
                rect("Metal1", stripe.left, stripe.top, stripe.right, self.outer_y + 0.15, outer)
            else:
                rect("Metal1", stripe.left, self.inner_y - 0.15, stripe.right, stripe.bottom, inner)
        hwire("Metal1", stripes[0].left, stripes[-1].right, self.outer_y, outer)
        hwire("Metal1", stripes[1].left, stripes[-1 - (len(stripes) % 2)].right, self.inner_y, inner)
        self.outer_span = (stripes[0].left, stripes[-1].right)
        self.inner_span = (stripes[1].left, stripes[-1 - (len(stripes) % 2)].right)

        # gate bar and contact
        if self.name in GATE_RIGHT:
            rect("GatPoly", stripes[0].right + 0.1, y0 + finger + 0.1, stripes[-1].right + 0.7, y0 + finger + 0.45)
            self.gate_x = stripes[-1].right + 0.55
        else:
            rect("GatPoly", x0 - 0.7, y0 + finger + 0.1, stripes[-1].left - 0.1, y0 + finger + 0.45)
            self.gate_x = x0 - 0.55
        self.gate_y = y0 + finger + 0.28
        via("GatPoly", "Metal1", self.gate_x, self.gate_y, self.nets["gate"])
        rect("Metal1", self.gate_x - 0.21, self.gate_y - 0.16, self.gate_x + 0.21, self.gate_y + 0.16, self.nets["gate"])

    def pin(self, terminal, offset):
        """Where a stub leaves the terminal: offset from the bus's left end, or the gate contact."""
        if terminal == "gate":
            return self.gate_x, self.gate_y, "gate"
        left, right = self.outer_span if terminal == "outer" else self.inner_span
        x = left + offset if offset >= 0 else right + offset
        return x, self.outer_y if terminal == "outer" else self.inner_y, "bus"


class Rhigh:
    def __init__(self, name, size, left, right):
        self.name = name
        self.nets = {"left": left, "right": right}
        model, w, l = SIZES[size]
        self.cell = pcell(model, {"w": w, "l": l})
        self.length = float(l[:-1])
        self.left, self.right, self.height = -0.7, self.length + 0.7, 1.8

    def draw(self, x, y):
        # Turned a quarter so the body runs along the row, with the PCell's first head at the left.
        self.x, self.y = x, y + 0.9
        place(self.cell, x, self.y - 0.25, 3)
        self.heads = {"left": x - 0.28, "right": x + self.length + 0.28}

    def pin(self, terminal, offset):
        return self.heads[terminal], self.y - 0.5, "head"


TILE_GAP = 1.2

# The second row of the quad takes its gate contacts at the right, clear of the first row's.
GATE_RIGHT = {"pair_dummy_3", "inm_b", "inp_b", "pair_dummy_4"}

# ROWS OF THE TRANSISTOR BLOCK
# Each row is placed left to right. None leaves room for a vertical substrate tie, and a number
# leaves that much more space.
N1 = [Mos("pedsnk_a", "ped_sink", "VSS", "MID", "nedg"), None,
      Mos("pedsnkref_a", "ped_sink", "VSS", "nedref", "nedg"), None,
      Mos("pedsnkref_b", "ped_sink", "VSS", "nedref", "nedg"), None,
      Mos("pedsnk_b", "ped_sink", "VSS", "MID", "nedg"), None,
      Mos("pedsnkrefc", "ped_sink_cascode", "nedref", "nedg", "IREFN_PED")]
RH = [Rhigh("pedrp", "ped_bias_p", "IREFP_PED", "pedpg"), Rhigh("pedrn", "ped_bias_n", "IREFN_PED", "nedg")]
# The big-L sinks form a 4 x 3 grid with refn and gencsink in the middle row. Five units of
# sinkp and five of sinkm have the same centroid, 0.4 of a column beside refn, since two odd
# counts cannot both centre on one unit. MN and the pedestal blocker open the row next to node
# A's trunk, and the rows above start as far in, so the grid stays in columns.
PASS = [Mos("mn", "pass", "MID", "A", "G"), Mos("pedblk", "blocker", "pedblk", "A", "pedblk")]
LEAD = sum(tile.right - tile.left + TILE_GAP for tile in PASS)
N2 = [LEAD, Mos("sinkp_1", "sink", "VSS", "foldp", "IREFN_OTA"), Mos("sinkm_1", "sink", "VSS", "foldm", "IREFN_OTA"),
      Mos("sinkm_2", "sink", "VSS", "foldm", "IREFN_OTA"), Mos("sinkp_2", "sink", "VSS", "foldp", "IREFN_OTA"),
      Mos("cascp", "fold_cascode", "foldp", "mirror", "vn2"), Mos("cascm", "fold_cascode", "foldm", "G", "vn2")]
N3 = [LEAD, Mos("sinkm_3", "sink", "VSS", "foldm", "IREFN_OTA"), Mos("refn", "sink", "VSS", "nrefmid", "IREFN_OTA"),
      Mos("sinkp_3", "sink", "VSS", "foldp", "IREFN_OTA"), Mos("gencsink", "sink", "VSS", "vpc", "IREFN_OTA"),
      Mos("refnc", "fold_cascode", "nrefmid", "IREFN_OTA", "vn2"), Mos("genn", "gen_n", "VSS", "vn2", "vn2")]
N4 = PASS + [Mos("sinkp_4", "sink", "VSS", "foldp", "IREFN_OTA"), Mos("sinkm_4", "sink", "VSS", "foldm", "IREFN_OTA"),
             Mos("sinkp_5", "sink", "VSS", "foldp", "IREFN_OTA"), Mos("sinkm_5", "sink", "VSS", "foldm", "IREFN_OTA")]
# Input pair: a common-centroid quad over two rows, with dummy fingers at both ends.
P1 = [Mos("pair_dummy_1", "pair_dummy", "VDD", "VDD", "VDD"), Mos("inp_a", "pair", "tail", "foldp", "A"),
      Mos("inm_a", "pair", "tail", "foldm", "REFIN"), Mos("pair_dummy_2", "pair_dummy", "VDD", "VDD", "VDD"),
      Mos("tail", "tail", "VDD", "tailmid", "prefg"), Mos("tailc", "tail", "tailmid", "tail", "IREFP_OTA")]
P2 = [Mos("pair_dummy_3", "pair_dummy", "VDD", "VDD", "VDD"), Mos("inm_b", "pair", "tail", "foldm", "REFIN"),
      Mos("inp_b", "pair", "tail", "foldp", "A"), Mos("pair_dummy_4", "pair_dummy", "VDD", "VDD", "VDD"), 2.0,
      Mos("refp", "ref_p", "VDD", "prefmid", "prefg"), Mos("refpc", "ref_p", "prefmid", "prefg", "IREFP_OTA"),
      Mos("gennsrc", "ref_p", "VDD", "vn2", "prefg"), Rhigh("refpr", "ref_bias", "prefg", "IREFP_OTA")]
P3 = [Mos("loadp", "load", "VDD", "loadpmid", "mirror"), Mos("loadm", "load", "VDD", "loadmmid", "mirror"),
      Mos("loadpc", "load_cascode", "loadpmid", "mirror", "vpc"), Mos("loadmc", "load_cascode", "loadmmid", "G", "vpc"),
      Mos("genc", "gen_c", "VDD", "vpc", "vpc"),
      Mos("pedref1", "ped_mirror", "VDD", "pedref1", "pedpg"), Mos("pedsrc1", "ped_mirror", "VDD", "pedsrc1", "pedpg"),
      Mos("pedref2", "ped_cascode", "pedref1", "pedpg", "IREFP_PED"), Mos("pedsrc2", "ped_cascode", "pedsrc1", "pedblk", "IREFP_PED")]
ROWS = [("N1", N1), ("RH", RH), ("N2", N2), ("N3", N3), ("N4", N4), ("P1", P1), ("P2", P2), ("P3", P3)]

# STUB DIRECTIONS
# Every terminal leaves its tile on Metal2 for the channel above (up) or below (down).
DEFAULT_WAY = {"outer": "up", "inner": "down", "gate": "up", "left": "down", "right": "down"}
WAYS = {
    "pedsnkrefc": {"outer": "down", "inner": "up"},
    "pedrp": {"left": "up", "right": "up"},
    "cascp": {"outer": "down"}, "cascm": {"outer": "down"},
    "refnc": {"outer": "down"}, "genn": {"inner": "up"},
    "sinkp_4": {"gate": "down"}, "sinkm_4": {"gate": "down"}, "sinkp_5": {"gate": "down"}, "sinkm_5": {"gate": "down"},
    "mn": {"inner": "up"}, "pedblk": {"inner": "up"},
    "pair_dummy_1": {"inner": "up"}, "pair_dummy_2": {"inner": "up"},
    "tail": {"inner": "up"}, "tailc": {"inner": "up"},
    "pair_dummy_3": {"outer": "down", "gate": "down"}, "inm_b": {"outer": "down", "gate": "down"},
    "inp_b": {"outer": "down", "gate": "down"}, "pair_dummy_4": {"outer": "down", "gate": "down"},
    "refp": {"outer": "down", "gate": "down"}, "refpc": {"outer": "down", "gate": "down"},
    "gennsrc": {"outer": "down", "gate": "down"},
    "loadp": {"gate": "down"}, "loadm": {"gate": "down"},
    "loadpc": {"outer": "down", "gate": "down"}, "loadmc": {"outer": "down", "gate": "down"},
    "genc": {"gate": "down"},
    "pedref1": {"gate": "down"}, "pedsrc1": {"gate": "down"},
    "pedref2": {"outer": "down", "gate": "down"}, "pedsrc2": {"outer": "down", "gate": "down"},
}
STRIP_OF = {"C0": "VSS", "C1": "VSS", "C3": "VSS", "C4": "VSS", "C5": "VSS", "C6": "VDD", "C7": "VDD", "C8": "VDD"}

# CHANNEL TRACKS
# Metal3 tracks from bottom to top. A net in several channels joins them by a Metal4 trunk.
TRACKS = {
    "C0": ["MID", "nedref"],
    "C1": ["nedg", "IREFN_PED"],
    "C2": ["foldp", "foldm", "mirror", "G", "IREFP_PED", "pedpg"],
    "C3": ["foldp", "foldm", "nrefmid", "IREFN_OTA", "vn2", "vpc"],
    "C4": ["foldp", "foldm", "IREFN_OTA", "vn2"],
    "C5": ["foldp", "foldm", "MID", "A", "G", "pedblk"],
    "C6": ["A", "REFIN", "tail", "foldp", "foldm", "tailmid", "prefmid", "prefg", "IREFP_OTA", "vn2"],
    "C7": ["mirror", "loadpmid", "loadmmid", "G", "vpc", "pedpg", "pedref1", "pedsrc1", "IREFP_PED", "pedblk"],
    "C8": [],
}
LEFT_TRUNKS = ["MID", "REFIN", "A"]  # from the resistor array, the first nearest to it
RIGHT_TRUNKS = ["foldp", "foldm", "IREFN_OTA", "vn2", "vpc", "mirror", "G", "pedblk", "IREFP_PED", "pedpg"]

# RESISTOR ARRAY GEOMETRY
# Units stand upright in rows at a pitch of UNIT_PITCH. Rows 1 to 5 sit over one n-well tied to INP,
# rows 0 and 6 (Rout) over substrate, placed symmetrically about row 3 (Rin and Rref).
UNIT_PITCH = 3.2
ROW_Y = [0.0, 13.0, 24.0, 35.0, 46.0, 57.0, 70.0]
UNIT_LENGTH = 7.5
HEAD_LOW, HEAD_HIGH = -0.28, UNIT_LENGTH + 0.28  # centres of the Metal1 heads
ARRAY_RIGHT = 23.0

# TRANSISTOR BLOCK GEOMETRY
X_BLOCK = ARRAY_RIGHT + 1.0 + 0.8 * len(LEFT_TRUNKS) + 4.5
TIE_GAP = 3.2
STRIP_LOW = 0.6  # tie strip from the channel's bottom
FIRST_TRACK = 2.45


def channel_height(name):
    return FIRST_TRACK + TRACK_PITCH * max(len(TRACKS[name]), 1) + 0.3


tracks_y, channel_base, row_base, ties = {}, {}, {}, []
y = 0.0
for number, (row_name, tiles) in enumerate(ROWS):
    channel = f"C{number}"
    channel_base[channel] = y
    for position, net in enumerate(TRACKS[channel]):
        tracks_y[channel, net] = y + FIRST_TRACK + TRACK_PITCH * position
    y += channel_height(channel)
    row_base[row_name] = y
    x = X_BLOCK + 1.0
    first = mos_end = None
    for tile in tiles:
        if tile is None:
            ties.append((x + 0.6, y))
            x += TIE_GAP
            continue
        if isinstance(tile, float):
            x += tile
            continue
        tile.draw(x - tile.left, y)
        first = x if first is None else first
        x += tile.right - tile.left + TILE_GAP
        mos_end = x if isinstance(tile, Mos) else mos_end
    height = max(tile.height for tile in tiles if isinstance(tile, (Mos, Rhigh)))
    # Thick oxide ends at the last transistor, so a resistor at the end of a row stays outside it.
    if row_name != "RH":
        rect("ThickGateOx", first - 0.8, y + 0.2, mos_end, y + height - 0.1)
    y += height
channel_base["C8"] = y
y += channel_height("C8")
block_right = max(tile.x + tile.right for _, tiles in ROWS for tile in tiles if isinstance(tile, (Mos, Rhigh))) + 1.0
ring_left, ring_right = X_BLOCK - 3.5, block_right + 2.5
well_bottom = row_base["P1"] - 0.4
well_top = channel_base["C8"] + STRIP_LOW + 1.0 + 1.0

# SUBSTRATE RING AND TIES
def ptap(x, y, width, height):
    place(pcell("ptap1", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"}), x, y)
    rect("Metal1", x + 0.08, y + 0.08, x + width - 0.08, y + height - 0.08, "VSS")


def ntap(x, y, width, height, net):
    place(pcell("ntap1", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"}), x, y)
    rect("Metal1", x + 0.08, y + 0.08, x + width - 0.08, y + height - 0.08, net)


# Tie strips that meet are kept 0.4 um apart and joined on Metal1, since abutting PCells put
# their contacts closer than Cnt.b allows.
JOINT = 0.4
ring_top = well_top + 2.0
ptap(ring_left, STRIP_LOW, 1.0, ring_top + 1.0 - STRIP_LOW)
ptap(ring_right, STRIP_LOW, 1.0, ring_top + 1.0 - STRIP_LOW)
ptap(ring_left + 1.0 + JOINT, ring_top, ring_right - ring_left - 1.0 - 2 * JOINT, 1.0)
rect("Metal1", ring_left, ring_top + 0.08, ring_right + 1.0, ring_top + 0.92, "VSS")
strip_y = {}
for channel, net in STRIP_OF.items():
    y0 = channel_base[channel] + STRIP_LOW
    strip_y[channel] = y0 + 0.5
    if net == "VSS":
        ptap(ring_left + 1.0 + JOINT, y0, ring_right - ring_left - 1.0 - 2 * JOINT, 1.0)
        rect("Metal1", ring_left, y0 + 0.08, ring_right + 1.0, y0 + 0.92, "VSS")
    else:
        ntap(X_BLOCK - 1.3, y0, block_right - X_BLOCK + 1.3, 1.0, "VDD")
for x0, y0 in ties:
    top_of_tie = channel_base["C1"] + STRIP_LOW - JOINT
    ptap(x0, y0, 1.0, top_of_tie - y0)
    rect("Metal1", x0 + 0.08, top_of_tie - 0.1, x0 + 0.92, top_of_tie + JOINT + 0.5, "VSS")
# VDD strips join at the left inside the well.
for lower, upper in (("C6", "C7"), ("C7", "C8")):
    bottom, top_of_joint = strip_y[lower] + 0.5 + JOINT, strip_y[upper] - 0.5 - JOINT
    ntap(X_BLOCK - 1.3, bottom, 1.0, top_of_joint - bottom, "VDD")
    rect("Metal1", X_BLOCK - 1.22, strip_y[lower], X_BLOCK - 0.38, strip_y[upper], "VDD")
rect("NWell", X_BLOCK - 1.9, well_bottom, block_right + 0.6, well_top)

# STUBS
landed = {}


def land(bottom, upper, x, y, net):
    """A via at (x, y), or a Metal2 jog to one of the same net too close beside it."""
    for other in landed.get((bottom, y, net), []):
        if 0 < abs(other - x) < 0.7:
            hwire("Metal2", min(x, other) - 0.15, max(x, other) + 0.15, y, net)
            return
    landed.setdefault((bottom, y, net), []).append(x)
    via(bottom, upper, x, y, net)


def way_of(tile, terminal):
    return WAYS.get(tile.name, {}).get(terminal, DEFAULT_WAY[terminal])


track_x = {}
for number, (row_name, tiles) in enumerate(ROWS):
    for tile in tiles:
        if not isinstance(tile, (Mos, Rhigh)):
            continue
        for terminal, net in tile.nets.items():
            channel = f"C{number + (way_of(tile, terminal) == 'up')}"
            x, y_pin, kind = tile.pin(terminal, 0.08 if terminal == "outer" else -0.08)
            if kind == "head":
                rect("Metal1", x - 0.25, y_pin - 0.2, x + 0.25, y_pin + 0.2, net)
            via("Metal1", "Metal2", x, y_pin, net)
            if STRIP_OF.get(channel) == net:
                target = strip_y[channel]
                land("Metal1", "Metal2", x, target, net)
            else:
                if (channel, net) not in tracks_y:
                    raise RuntimeError(f"{tile.name}.{terminal}: {net} has no track in {channel}")
                target = tracks_y[channel, net]
                land("Metal2", "Metal3", x, target, net)
                track_x.setdefault((channel, net), []).append(x)
            vwire("Metal2", x, y_pin, target, net)

# RESISTOR ARRAY
array_y = tracks_y["C6", "A"] - 33.65


def unit_x(row, column):
    return column * UNIT_PITCH + (UNIT_PITCH / 2 if row == 3 else 0.0)


def head(row, column, end):
    return unit_x(row, column) + 1.0, array_y + ROW_Y[row] + (HEAD_LOW if end == "low" else HEAD_HIGH)


def bridge(row, first, end, net):
    x1, y1 = head(row, first, end)
    x2, _ = head(row, first + 1, end)
    rect("Metal1", x1 + 0.9, y1 - 0.15, x2 - 0.9, y1 + 0.15, net)


def serpentine(row, first_end, net):
    """Units 1 to 5 of a row in series; the first bridge is at first_end."""
    ends = [first_end, "high" if first_end == "low" else "low"]
    for step, column in enumerate(range(1, 5)):
        bridge(row, column, ends[step % 2], f"{net}{column}")


unit = pcell("rppd", {"w": SIZES["unit"][1], "l": SIZES["unit"][2]})
for row, y0 in enumerate(ROW_Y):
    for column in range(6 if row == 3 else 7):
        place(unit, unit_x(row, column), array_y + y0)

# string order and exits
serpentine(0, "low", "rout_a")     # MID at unit 5 low, rout5 at unit 1 high
serpentine(2, "low", "rtest_a")    # INP at unit 5 low, rtest5 at unit 1 high
serpentine(4, "high", "rtest_b")   # rtest5 at unit 1 low, T at unit 5 high
serpentine(6, "high", "rout_b")    # rout5 at unit 1 low, VREF at unit 5 high
bridge(2, 5, "low", "INP")
bridge(3, 0, "low", "INP")
bridge(3, 2, "high", "rref1")
x1, y1 = head(3, 1, "high")
x4, _ = head(3, 4, "high")
via("Metal1", "Metal2", x1, y1, "rin1")
via("Metal1", "Metal2", x4, y1, "rin1")
hwire("Metal2", x1, x4, y1, "rin1")

# left links between rows
for net, lower, upper, x_link in (("rtest5", 2, 4, -3.2), ("rout5", 0, 6, -4.0)):
    xa, ya = head(lower, 1, "high")
    xb, yb = head(upper, 1, "low")
    via("Metal1", "Metal2", xa, ya, net)
    via("Metal1", "Metal2", xb, yb, net)
    hwire("Metal2", x_link - 0.15, xa, ya, net)
    hwire("Metal2", x_link - 0.15, xb, yb, net)
    vwire("Metal2", x_link, ya, yb, net)

# exits to the right
left_trunk_x = {net: ARRAY_RIGHT + 1.0 + 0.8 * number for number, net in enumerate(LEFT_TRUNKS)}
exits = {}
for net, row, column, end, line in (("REFSW", 3, 2, "low", 32.45), ("REFIN", 3, 3, "low", 33.05), ("A", 3, 4, "low", 33.65),
                                    ("MID", 0, 5, "low", -1.2), ("T", 4, 5, "high", 54.6), ("VREF", 6, 5, "high", 78.7)):
    x, y = head(row, column, end)
    y_line = array_y + line
    via("Metal1", "Metal2", x, y, net)
    vwire("Metal2", x, y, y_line, net)
    x_end = left_trunk_x.get(net, ARRAY_RIGHT + 0.5)
    hwire("Metal2", x - 0.15, x_end + 0.15, y_line, net)
    exits[net] = (x_end, y_line)
    if net in left_trunk_x:
        via("Metal2", "Metal3", x_end, y_line, net)
        rect("Metal3", x_end - 0.26, y_line - 0.15, x_end + 0.26, y_line + 0.15, net)
    else:
        label("Metal2", net, x_end - 0.3, y_line)

# n-well rows tied to INP, with their dummies
well_low, well_high = array_y + ROW_Y[1] - 1.6, array_y + ROW_Y[5] + UNIT_LENGTH + 1.6
rect("NWell", -3.0, well_low, ARRAY_RIGHT + 0.6, well_high)
for x_rail in (-2.4, ARRAY_RIGHT - 1.0):
    ntap(x_rail, well_low + 0.6, 1.0, well_high - well_low - 1.2, "INP")
label("Metal1", "INP", -1.9, well_low + 2.0)
for row in (1, 2, 3, 4, 5):
    last = 5 if row == 3 else 6
    for end in ("low", "high"):
        if row in (1, 5):
            _, y = head(row, 0, end)
            hwire("Metal1", -1.9, ARRAY_RIGHT - 0.5, y, "INP")
        else:
            x, y = head(row, 0, end)
            hwire("Metal1", -1.9, x, y, "INP")
            x, y = head(row, last, end)
            hwire("Metal1", x, ARRAY_RIGHT - 0.5, y, "INP")

# Rout rows over substrate, their dummies tied to strips of substrate ties
for row, strip in ((0, -3.2), (6, ROW_Y[6] + UNIT_LENGTH + 2.8)):
    y_strip = array_y + strip
    ptap(-3.0, y_strip, ring_left - JOINT + 3.0, 1.0)
    rect("Metal1", -2.92, y_strip + 0.08, ring_left + 0.92, y_strip + 0.92, "VSS")
    near, far = ("low", "high") if row == 0 else ("high", "low")
    for column, outside in ((0, -0.75), (6, 6 * UNIT_PITCH + 2.55)):
        x, y = head(row, column, near)
        vwire("Metal1", x, y, y_strip + 0.5, "VSS", 1.0)
        x, y = head(row, column, far)
        hwire("Metal1", outside, x, y, "VSS")
        vwire("Metal1", outside, y, y_strip + 0.5, "VSS")
array_top = array_y + ROW_Y[6] + UNIT_LENGTH + 2.8 + 1.0
if array_top > ring_top + 1.0 + JOINT + 1.0:
    ptap(ring_left, ring_top + 1.0 + JOINT, 1.0, array_top - ring_top - 1.0 - JOINT)
    rect("Metal1", ring_left + 0.08, ring_top + 0.5, ring_left + 0.92, array_top - 0.08, "VSS")

# TRUNKS
right_trunk_x = {net: ring_right + 2.5 + 0.8 * number for number, net in enumerate(RIGHT_TRUNKS)}
trunk_x = left_trunk_x | right_trunk_x
trunk_span = {net: [y] for net, (x, y) in exits.items() if net in left_trunk_x}
for (channel, net), y in tracks_y.items():
    xs = track_x.get((channel, net), [])
    if net in trunk_x:
        xs = xs + [trunk_x[net]]
        trunk_span.setdefault(net, []).append(y)
        via("Metal3", "Metal4", trunk_x[net], y, net)
    if len(xs) < 2:
        raise RuntimeError(f"track {net} in {channel} joins nothing")
    hwire("Metal3", min(xs) - 0.15, max(xs) + 0.15, y, net)
for net, x in left_trunk_x.items():
    via("Metal3", "Metal4", x, exits[net][1], net)

# COMPENSATION CAPACITOR
# Over the pedestal sink, on Metal5 and TopMetal1 only. The top plate is G, the bottom plate VSS.
mim_x, mim_y = block_right - 24.0, row_base["N1"] + 12.0
place(pcell("cmim", {"w": SIZES["comp"][1], "l": SIZES["comp"][2]}), mim_x, mim_y)
mim_middle = mim_y + 9.0
rect("TopMetal1", mim_x + 17.0, mim_middle - 1.0, trunk_x["G"] + 0.82, mim_middle + 1.0, "G")
via("Metal4", "TopMetal1", trunk_x["G"], mim_middle, "G", 2, 2)
trunk_span["G"].append(mim_middle)
rect("Metal5", mim_x + 7.5, strip_y["C0"], mim_x + 10.5, mim_y, "VSS")
via("Metal1", "Metal5", mim_x + 9.0, strip_y["C0"], "VSS", 2, 2)
for net, span in trunk_span.items():
    vwire("Metal4", trunk_x[net], min(span) - 0.15, max(span) + 0.15, net)

# LABELS
label("Metal1", "VSS", ring_left + 0.5, 3.0)
label("Metal1", "VDD", X_BLOCK, strip_y["C8"])
for channel, net in (("C0", "MID"), ("C6", "IREFP_OTA"), ("C3", "IREFN_OTA"), ("C2", "IREFP_PED"), ("C1", "IREFN_PED"),
                     ("C6", "A"), ("C6", "REFIN"), ("C5", "G"), ("C6", "tail")):
    xs = track_x[channel, net]
    label("Metal3", {"tail": "xota_tail"}.get(net, net), (min(xs) + max(xs)) / 2, tracks_y[channel, net])

target = globals().get("output", "build/gds/kisrail_core.gds")
sheet.write(target)
