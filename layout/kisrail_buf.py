import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# DEVICE SIZES
# One entry for each drawn PCell: model, w, l, ng. Split devices list each part.
SIZES = {
    "pair": ("pmosHV", "32u", "1u", 4),            # half of xmpinp or xmpinm
    "pair_dummy": ("pmosHV", "8u", "1u", 1),
    "tail": ("pmosHV", "48u", "2u", 8),
    "tail_cascode": ("pmosHV", "48u", "1u", 8),
    "ref_p": ("pmosHV", "12u", "2u", 4),
    "unit_p": ("pmosHV", "6u", "2u", 2),
    "diode_p": ("pmosHV", "2u", "4u", 1),
    "clamp_pair": ("pmosHV", "40u", "4u", 4),      # xmrp, xmrm
    "fast_pair": ("pmosHV", "32u", "1u", 4),
    "shift_n": ("nmosHV", "1u", "8u", 1),
    "clamp_tail": ("pmosHV", "36u", "2u", 6),
    "load": ("pmosHV", "8u", "4u", 2),
    "load_cascode": ("pmosHV", "18u", "1u", 6),
    "source": ("pmosHV", "108u", "2u", 12),
    "source_cascode": ("pmosHV", "108u", "1u", 12),
    "sink": ("nmosHV", "15u", "8u", 2),            # half of xmnsinkp or xmnsinkm
    "ref_n": ("nmosHV", "10u", "8u", 2),
    "unit_n": ("nmosHV", "5u", "8u", 1),
    "fold_cascode": ("nmosHV", "12u", "1u", 4),
    "stack_n": ("nmosHV", "10u", "1u", 2),
    "weak_n": ("nmosHV", "1u", "7u", 1),
    "driver": ("nmosHV", "48u", "1u", 8),
    "clamp_mirror": ("nmosHV", "20u", "10u", 2),   # xmrd, xmrx
    "small_n": ("nmosHV", "2u", "1u", 1),
    "fast_mirror": ("nmosHV", "4u", "1u", 1),
    "replica": ("nmosHV", "1.5u", "0.5u", 1),
    "clamp": ("nmosHV", "10u", "0.5u", 2),
    "divider": ("rppd", "2u", "76u"),
    "string": ("rhigh", "2u", "92u"),
    "rz": ("rppd", "2u", "7.5u"),
    "rlg": ("rhigh", "0.5u", "50u"),
    "miller": ("cmim", "30u", "30u"),
    "tap_top": ("cmim", "6u", "6u"),
    "tap_bottom": ("cmim", "10u", "10u"),
    "ref_miller": ("cmim", "20u", "20u"),
    "vr_hold": ("cmim", "20u", "20u"),
}

TRACK_PITCH = 0.8

sheet = draw.Sheet("kisrail_buf")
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
        self.right = self.stripes[-1].right + 0.1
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


TILE_GAP = 1.2
# Extra room before a tile whose stubs would meet another row's in a channel
SHIFT = {"rd": 1.5, "rs": 1.5, "co": 3.0, "csh": 3.5, "cl": 2.5}

# ROWS OF THE TRANSISTOR BLOCK
# Each row is placed left to right, from the bottom. The sinks straddle their reference, the
# pair is split ABBA with a dummy finger at each end, and the output stage and the clamp sit
# at the right, toward OUT.
N1 = [Mos("sinkp_a", "sink", "VSS", "FOLDP", "IREFN"), Mos("sinkm_a", "sink", "VSS", "FOLDM", "IREFN"),
      Mos("nref", "ref_n", "VSS", "IREFN", "IREFN"),
      Mos("sinkm_b", "sink", "VSS", "FOLDM", "IREFN"), Mos("sinkp_b", "sink", "VSS", "FOLDP", "IREFN"),
      Mos("nbpc", "unit_n", "VSS", "VBPC", "IREFN")]
N2 = [Mos("ncasp", "fold_cascode", "FOLDP", "STAGE1", "VBNC"), Mos("ncasm", "fold_cascode", "FOLDM", "CASM", "VBNC"),
      Mos("ncasm2", "fold_cascode", "CASM", "MIRROR", "VBNC2"), Mos("nbnc2", "stack_n", "VBNC", "VBNC2", "VBNC2"),
      Mos("nbnc", "weak_n", "VSS", "VBNC", "VBNC"), Mos("rd", "clamp_mirror", "VSS", "RD", "RD"),
      Mos("rx", "clamp_mirror", "VSS", "RX", "RD"), Mos("rs", "small_n", "VSS", "VR", "RX"),
      Mos("cd", "fast_mirror", "VSS", "CLD", "CLD"), Mos("co", "fast_mirror", "VSS", "CLG", "CLD"),
      Mos("csh", "shift_n", "VSS", "CLG", "IREFN"),
      Mos("cr", "replica", "VSS", "CLB", "CLB"), Mos("drv", "driver", "VSS", "OUT", "STAGE1"),
      Mos("cl", "clamp", "CLAMP", "OUT", "CLG")]
P1 = [Mos("tail", "tail", "VDD", "TAILC", "IREFP"), Mos("tailc", "tail_cascode", "TAILC", "TAIL", "VBPC"),
      Mos("pref", "ref_p", "VDD", "IREFP", "IREFP"), Mos("pbnc", "unit_p", "VDD", "VBNC2", "IREFP"),
      Mos("pbpc", "diode_p", "VDD", "VBPC", "VBPC"), Mos("rtail", "unit_p", "VDD", "RT", "IREFP"),
      Mos("rp", "clamp_pair", "RT", "RD", "TAP"), Mos("rm", "clamp_pair", "RT", "RX", "VREF"),
      Mos("rl", "ref_p", "VDD", "VR", "IREFP"), Mos("cp", "fast_pair", "CLT", "CLD", "OUT"),
      Mos("cm", "fast_pair", "CLT", "CLG", "VR"), Mos("cb", "unit_p", "VDD", "CLB", "IREFP")]
P2 = [Mos("loadm", "load", "VDD", "LOADM", "MIRROR"), Mos("loadp", "load", "VDD", "LOADP", "MIRROR"),
      Mos("pcasm", "load_cascode", "LOADM", "MIRROR", "VBPC"), Mos("pcasp", "load_cascode", "LOADP", "STAGE1", "VBPC"),
      Mos("src", "source", "VDD", "SRCC", "IREFP"), Mos("srcc", "source_cascode", "SRCC", "OUT", "VBPC"),
      Mos("ctail", "clamp_tail", "VDD", "CLT", "IREFP")]
P3 = [Mos("pair_dummy_1", "pair_dummy", "TAIL", "TAIL", "TAIL"), Mos("inp_a", "pair", "TAIL", "FOLDP", "IN"),
      Mos("inm_a", "pair", "TAIL", "FOLDM", "FB"), Mos("inm_b", "pair", "TAIL", "FOLDM", "FB"),
      Mos("inp_b", "pair", "TAIL", "FOLDP", "IN"), Mos("pair_dummy_2", "pair_dummy", "TAIL", "TAIL", "TAIL")]
ROWS = [("N1", N1), ("N2", N2), ("P1", P1), ("P2", P2), ("P3", P3)]

# STUB DIRECTIONS
# Every terminal leaves its tile on Metal2 for the channel above (up) or below (down).
DEFAULT_WAY = {"outer": "up", "inner": "up", "gate": "up"}
WAYS = {
    **{name: {"outer": "down"} for name in ("sinkp_a", "sinkm_a", "nref", "sinkm_b", "sinkp_b", "nbpc")},
    **{name: {"outer": "down"} for name in ("ncasp", "ncasm", "nbnc", "rd", "rx", "rs", "cd", "co", "cr", "drv")},
    **{name: {"inner": "down"} for name in ("pbnc", "rp", "rm", "cp", "cm", "ctail")},
    "csh": {"outer": "down", "gate": "down"},
    **{name: {"inner": "down"} for name in ("inp_a", "inm_a", "inm_b", "inp_b")},
}
STRIP_OF = {"C0": "VSS", "C1": "VSS", "C2": "VSS", "C3": "VDD", "C4": "VDD", "C5": "TAIL"}

# CHANNEL TRACKS
# Metal3 tracks from bottom to top. A net in several channels joins them by a Metal4 trunk.
TRACKS = {
    "C0": [],
    "C1": ["FOLDP", "FOLDM", "IREFN", "VBPC"],
    "C2": ["STAGE1", "VBNC", "CASM", "MIRROR", "VBNC2", "RD", "RX", "VR", "CLD", "CLG", "CLB", "OUT", "CLAMP"],
    "C3": ["TAILC", "TAIL", "VBPC", "IREFP", "RT", "CLT", "TAP", "VREF", "OUT", "VR", "CLB"],
    "C4": ["LOADM", "LOADP", "MIRROR", "VBPC", "STAGE1", "SRCC", "IREFP", "OUT", "FOLDP", "FOLDM"],
    "C5": ["TAIL", "IN", "FB"],
}
LEFT_TRUNKS = ["OUT", "FB", "VREF", "VR", "TAP", "RX", "CLAMP", "STAGE1", "ZC", "CLG", "CLB"]  # from the resistor columns
RIGHT_TRUNKS = ["FOLDP", "FOLDM", "VBPC", "MIRROR", "IREFP", "TAIL"]

# RESISTOR COLUMNS
# The divider stands in one row of upright units over substrate, the string beside it, then Rz
# and the clamp's zero resistor.
DIVIDER_PITCH = 3.2
STRING_PITCH = 3.2
DIVIDER_LENGTH = 76.0
STRING_LENGTH = 92.0
STRING_X = 10 * DIVIDER_PITCH + 2.0
SMALL_X = STRING_X + 9 * STRING_PITCH + 2.0
ARRAY_RIGHT = SMALL_X + 2 * DIVIDER_PITCH + 1.5

# TRANSISTOR BLOCK GEOMETRY
X_BLOCK = ARRAY_RIGHT + 1.0 + 0.8 * len(LEFT_TRUNKS) + 4.5
TIE_GAP = 3.2
STRIP_LOW = 0.6  # tie strip from the channel's bottom
FIRST_TRACK = 2.45


def channel_height(name):
    return FIRST_TRACK + TRACK_PITCH * max(len(TRACKS[name]), 1) + 0.3


tracks_y, channel_base, row_base = {}, {}, {}
y = 0.0
for number, (row_name, tiles) in enumerate(ROWS):
    channel = f"C{number}"
    channel_base[channel] = y
    for position, net in enumerate(TRACKS[channel]):
        tracks_y[channel, net] = y + FIRST_TRACK + TRACK_PITCH * position
    y += channel_height(channel)
    row_base[row_name] = y
    x = X_BLOCK + 1.0
    first = None
    for tile in tiles:
        x += SHIFT.get(tile.name, 0.0)
        tile.draw(x - tile.left, y)
        first = x if first is None else first
        x += tile.right - tile.left + TILE_GAP
    height = max(tile.height for tile in tiles)
    rect("ThickGateOx", first - 0.8, y + 0.2, x, y + height - 0.1)
    y += height
channel_base["C5"] = y
for position, net in enumerate(TRACKS["C5"]):
    tracks_y["C5", net] = y + FIRST_TRACK + TRACK_PITCH * position
y += channel_height("C5")
block_top = y
block_right = max(tile.x + tile.right for _, tiles in ROWS for tile in tiles) + 1.0
ring_left, ring_right = X_BLOCK - 3.5, block_right + 2.5


# TIES AND WELLS
def ptap(x, y, width, height):
    place(pcell("ptap1", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"}), x, y)
    rect("Metal1", x + 0.08, y + 0.08, x + width - 0.08, y + height - 0.08, "VSS")


def ntap(x, y, width, height, net):
    place(pcell("ntap1", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"}), x, y)
    rect("Metal1", x + 0.08, y + 0.08, x + width - 0.08, y + height - 0.08, net)


# Strips that meet a side column are kept 0.4 um off it and joined on Metal1, since abutting
# PCells put their contacts closer than Cnt.b allows.
JOINT = 0.4
strip_y = {}
for channel, net in STRIP_OF.items():
    y0 = channel_base[channel] + STRIP_LOW
    strip_y[channel] = y0 + 0.5
    if net == "VSS":
        ptap(ring_left + 1.0 + JOINT, y0, ring_right - ring_left - 1.0 - 2 * JOINT, 1.0)
        rect("Metal1", ring_left, y0 + 0.08, ring_right + 1.0, y0 + 0.92, "VSS")
    else:
        ntap(X_BLOCK - 1.3, y0, block_right - X_BLOCK + 1.3, 1.0, net)
ring_top = channel_base["C3"] + STRIP_LOW - JOINT
ptap(ring_left, 0.0, 1.0, ring_top)
ptap(ring_right, 0.0, 1.0, ring_top)
for channel in ("C0", "C1", "C2"):
    rect("Metal1", ring_left + 0.08, strip_y[channel] - 0.42, ring_left + 0.92, strip_y[channel] + 0.42, "VSS")
    rect("Metal1", ring_right + 0.08, strip_y[channel] - 0.42, ring_right + 0.92, strip_y[channel] + 0.42, "VSS")

# The VDD strips join at the left inside their well; the pair's well on TAIL stands apart above.
bottom, top_of_joint = strip_y["C3"] + 0.5 + JOINT, strip_y["C4"] - 0.5 - JOINT
ntap(X_BLOCK - 1.3, bottom, 1.0, top_of_joint - bottom, "VDD")
rect("Metal1", X_BLOCK - 1.22, strip_y["C3"], X_BLOCK - 0.38, strip_y["C4"], "VDD")
rect("NWell", X_BLOCK - 1.9, row_base["P1"] - 0.4, block_right + 0.6, strip_y["C4"] + 1.5)
rect("NWell", X_BLOCK - 1.9, row_base["P3"] - 0.4, block_right + 0.6, strip_y["C5"] + 1.5)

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


def stub(x, y_pin, channel, net):
    via("Metal1", "Metal2", x, y_pin, net)
    if STRIP_OF.get(channel) == net:
        target = strip_y[channel]
        land("Metal1", "Metal2", x, target, net)
    else:
        if (channel, net) not in tracks_y:
            raise RuntimeError(f"{net} has no track in {channel}")
        target = tracks_y[channel, net]
        land("Metal2", "Metal3", x, target, net)
        track_x.setdefault((channel, net), []).append(x)
    vwire("Metal2", x, y_pin, target, net)


for number, (row_name, tiles) in enumerate(ROWS):
    for tile in tiles:
        for terminal, net in tile.nets.items():
            channel = f"C{number + (way_of(tile, terminal) == 'up')}"
            x, y_pin, _ = tile.pin(terminal, 0.08 if terminal == "outer" else -0.08)
            stub(x, y_pin, channel, net)

# The pair's well strip joins its TAIL track at the block's right end.
x_join = block_right - 1.0
via("Metal1", "Metal2", x_join, strip_y["C5"], "TAIL")
land("Metal2", "Metal3", x_join, tracks_y["C5", "TAIL"], "TAIL")
vwire("Metal2", x_join, strip_y["C5"], tracks_y["C5", "TAIL"], "TAIL")
track_x.setdefault(("C5", "TAIL"), []).append(x_join)


# RESISTOR COLUMNS
# Upright units: the low head below the body, the high head above it.
def head(x_unit, width, length, end, y0):
    return x_unit + width / 2, y0 + (-0.28 if end == "low" else length + 0.28)


array_y = channel_base["C1"]
divider_cell = pcell("rppd", {"w": SIZES["divider"][1], "l": SIZES["divider"][2]})
string_cell = pcell("rhigh", {"w": SIZES["string"][1], "l": SIZES["string"][2]})
rz_cell = pcell("rppd", {"w": SIZES["rz"][1], "l": SIZES["rz"][2]})
rlg_cell = pcell("rhigh", {"w": SIZES["rlg"][1], "l": SIZES["rlg"][2]})


def divider_head(position, end):
    return head(position * DIVIDER_PITCH, 2.0, DIVIDER_LENGTH, end, array_y)


def string_head(position, end):
    return head(STRING_X + position * STRING_PITCH, 2.0, STRING_LENGTH, end, array_y)


def bridge_divider(a, b, net):
    """Adjacent heads of 2 um units, joined clear of the contacts that straps put on the heads."""
    (x1, y1), (x2, _) = a, b
    rect("Metal1", min(x1, x2) + 0.7, y1 - 0.15, max(x1, x2) - 0.7, y1 + 0.15, net)


def bridge_m2(a, b, y_line, net):
    for x, y_head in (a, b):
        rect("Metal1", x - 0.25, y_head - 0.2, x + 0.25, y_head + 0.2, net)
        via("Metal1", "Metal2", x, y_head, net)
        vwire("Metal2", x, y_head, y_line, net)
    hwire("Metal2", min(a[0], b[0]) - 0.15, max(a[0], b[0]) + 0.15, y_line, net)


for position in range(10):
    place(divider_cell, position * DIVIDER_PITCH, array_y)
for position in range(9):
    place(string_cell, STRING_X + position * STRING_PITCH, array_y)

# Divider A A A B B A A A between dummies: positions 1 to 3 and 6 to 8 above FB, 5 and 4 below.
bridge_divider(divider_head(1, "high"), divider_head(2, "high"), "DIV1")
bridge_divider(divider_head(2, "low"), divider_head(3, "low"), "DIV2")
bridge_m2(divider_head(3, "high"), divider_head(6, "high"), array_y + DIVIDER_LENGTH + 1.4, "DIV3")
bridge_divider(divider_head(6, "low"), divider_head(7, "low"), "DIV4")
bridge_divider(divider_head(7, "high"), divider_head(8, "high"), "DIV5")
bridge_m2(divider_head(8, "low"), divider_head(5, "low"), array_y - 1.4, "FB")
bridge_divider(divider_head(5, "high"), divider_head(4, "high"), "DIV6")

# String: seven units above TAP, two below, in series by alternate ends.
STRING_NODES = ["TAP1", "TAP2", "TAP3", "TAP4", "TAP5", "TAP6", "TAP", "TAP7"]
for position, node in enumerate(STRING_NODES):
    end = "high" if position % 2 == 0 else "low"
    bridge_divider(string_head(position, end), string_head(position + 1, end), node)

# Dummies and their body strips
for position in (0, 9):
    for end in ("low", "high"):
        x, y_head = divider_head(position, end)
        rect("Metal1", x - 0.25, y_head - 0.2, x + 0.25, y_head + 0.2, "VSS")
    x, y_low = divider_head(position, "low")
    _, y_high = divider_head(position, "high")
    vwire("Metal1", x, y_low, y_high, "VSS", 0.4)
strip_low, strip_high = array_y - 4.2, array_y + STRING_LENGTH + 3.2
for y_strip in (strip_low, strip_high):
    ptap(-1.0, y_strip, ARRAY_RIGHT + 1.0, 1.0)
vwire("Metal1", -0.6, strip_low + 0.5, strip_high + 0.5, "VSS", 0.4)
hwire("Metal1", ARRAY_RIGHT - 0.5, ring_left + 0.5, strip_low + 0.5, "VSS", 0.84)
for position in (0, 9):
    x, y_low = divider_head(position, "low")
    _, y_high = divider_head(position, "high")
    vwire("Metal1", x, strip_low + 0.5, y_low, "VSS", 0.4)
    vwire("Metal1", x, y_high, strip_high + 0.5, "VSS", 0.4)

# The string's foot joins the strip above it.
x, y_head = string_head(8, "high")
rect("Metal1", x - 0.25, y_head - 0.2, x + 0.25, y_head + 0.2, "VSS")
vwire("Metal1", x, y_head, strip_high + 0.5, "VSS", 0.4)

# Rz and the clamp's zero resistor
small_y = array_y + 10.0
place(rz_cell, SMALL_X, small_y)
place(rz_cell, SMALL_X, small_y + 12.0)
place(rlg_cell, SMALL_X + DIVIDER_PITCH, small_y)
rz1_low, rz1_high = head(SMALL_X, 2.0, 7.5, "low", small_y), head(SMALL_X, 2.0, 7.5, "high", small_y)
rz2_low, rz2_high = head(SMALL_X, 2.0, 7.5, "low", small_y + 12.0), head(SMALL_X, 2.0, 7.5, "high", small_y + 12.0)
rect("Metal1", rz1_high[0] - 0.25, rz1_high[1] - 0.2, rz1_high[0] + 0.25, rz2_low[1] + 0.2, "RZ1")
rlg_low = head(SMALL_X + DIVIDER_PITCH, 0.5, 50.0, "low", small_y)
rlg_high = head(SMALL_X + DIVIDER_PITCH, 0.5, 50.0, "high", small_y)

# EXITS TO THE LEFT TRUNKS
# Each exit leaves a head on Metal2 and runs right on Metal3 to its trunk, on a line of its own
# clear of the channel tracks.
left_trunk_x = {net: ARRAY_RIGHT + 1.0 + 0.8 * number for number, net in enumerate(LEFT_TRUNKS)}
taken = sorted(tracks_y.values())


def clear_line(y_want):
    y_line = y_want
    while any(abs(y_line - other) < 0.7 for other in taken):
        y_line -= 0.1
    taken.append(y_line)
    return y_line


exits = {}
EXIT_LINES = (
    ("FB", divider_head(5, "low"), array_y - 2.2),
    ("VREF", divider_head(4, "low"), array_y - 3.0),
    ("OUT", divider_head(1, "low"), array_y - 3.8),
    ("VR", string_head(0, "low"), array_y - 4.6),
    ("TAP", string_head(7, "high"), array_y + STRING_LENGTH + 2.2),
    ("STAGE1", rz1_low, small_y - 1.4),
    ("ZC", rz2_high, small_y + 21.0),
    ("CLG", rlg_low, small_y - 3.0),
    ("CLB", rlg_high, small_y + 52.0),
)
lines = {}
for net, (x, y_head), y_want in EXIT_LINES:
    y_line = lines[net, y_want] if (net, y_want) in lines else clear_line(y_want)
    lines[net, y_want] = y_line
    rect("Metal1", x - 0.25, y_head - 0.2, x + 0.25, y_head + 0.2, net)
    via("Metal1", "Metal2", x, y_head, net)
    vwire("Metal2", x, y_head, y_line, net)
    via("Metal2", "Metal3", x, y_line, net)
    x_end = left_trunk_x[net]
    hwire("Metal3", x - 0.15, x_end + 0.15, y_line, net)
    exits.setdefault(net, []).append(y_line)

# CAPACITORS
# On Metal5 and TopMetal1 over the NMOS rows. Each plate runs left on its own layer to its
# trunk; the top plate comes first in the schematic.
cap_x, cap_y = X_BLOCK + 6.0, row_base["N1"] + 1.0
CAPS = [("miller", "ZC", "OUT", cap_x, cap_y),
        ("tap_bottom", "TAP", "CLAMP", cap_x, cap_y + 33.0),
        ("tap_top", "VR", "TAP", cap_x, cap_y + 46.0),
        ("ref_miller", "RX", "VR", cap_x, cap_y + 55.0),
        ("vr_hold", "VR", "CLAMP", cap_x, cap_y + 78.0)]
cap_points = {}
for size, top_net, bottom_net, x_cap, y_cap in CAPS:
    side = float(SIZES[size][1][:-1])
    place(pcell("cmim", {"w": SIZES[size][1], "l": SIZES[size][2]}), x_cap, y_cap)
    y_top = y_cap + side - 1.2
    y_bottom = y_cap + 0.4
    rect("TopMetal1", left_trunk_x[top_net] - 0.9, y_top - 0.9, x_cap + side / 2, y_top + 0.9, top_net)
    via("Metal4", "TopMetal1", left_trunk_x[top_net], y_top, top_net, 2, 2)
    rect("Metal5", left_trunk_x[bottom_net] - 0.4, y_bottom - 0.4, x_cap, y_bottom + 0.4, bottom_net)
    via("Metal4", "Metal5", left_trunk_x[bottom_net], y_bottom, bottom_net)
    cap_points.setdefault(top_net, []).append(y_top)
    cap_points.setdefault(bottom_net, []).append(y_bottom)

# TRUNKS
right_trunk_x = {net: ring_right + 2.5 + 0.8 * number for number, net in enumerate(RIGHT_TRUNKS)}
trunk_x = left_trunk_x | right_trunk_x
trunk_span = {net: list(exits.get(net, [])) + cap_points.get(net, []) for net in trunk_x}
for (channel, net), y_track in tracks_y.items():
    xs = track_x.get((channel, net), [])
    if net in trunk_x:
        xs = xs + [trunk_x[net]]
        trunk_span[net].append(y_track)
        via("Metal3", "Metal4", trunk_x[net], y_track, net)
    if len(xs) < 2:
        raise RuntimeError(f"track {net} in {channel} joins nothing")
    hwire("Metal3", min(xs) - 0.15, max(xs) + 0.15, y_track, net)
for net, lines in exits.items():
    for y_line in lines:
        via("Metal3", "Metal4", left_trunk_x[net], y_line, net)
for net, span in trunk_span.items():
    if len(span) < 2:
        raise RuntimeError(f"trunk {net} joins nothing")
    vwire("Metal4", trunk_x[net], min(span) - 0.15, max(span) + 0.15, net)

# LABELS
label("Metal1", "VSS", ring_left + 0.5, strip_y["C0"])
label("Metal1", "VDD", X_BLOCK, strip_y["C3"])
for channel, net in (("C1", "IREFN"), ("C3", "IREFP"), ("C3", "VREF"), ("C2", "OUT"), ("C2", "CLAMP"),
                     ("C5", "IN"), ("C5", "FB")):
    xs = track_x[channel, net]
    label("Metal3", net, (min(xs) + max(xs)) / 2, tracks_y[channel, net])

target = globals().get("output", "build/gds/kisrail_buf.gds")
sheet.write(target)
