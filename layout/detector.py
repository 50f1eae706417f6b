"""wakeclk detector layout: followers, divider, comparator, latch and capacitors."""

import os
import sys

import gdstk

from geometry import (ACTIV, CONT, CONT_ENCLOSURE, CONT_GATE_SPACE, CONT_SIZE, CONT_SPACE,
                      EXTBLOCK, GATE_ENDCAP, GATPOLY, M1_SPACE, MIM, MX_SPACE, NWELL,
                      NWELL_ENCLOSURE, PSD, PSD_ACT_ENCLOSURE, PSD_GATE_ENCLOSURE, RES_GAP,
                      RES_HEAD_METAL, RES_IMPLANT, RES_SALBLOCK, SALBLOCK, TAP_PSD_ENCLOSURE, TEXT,
                      TOPMETAL1, TOPVIA1, VIA, VIA_PAD, VIA_SIZE, VMIM, Drawing, snap)

# Devices are drawn here with the geometry of the kit's nmos, pmos, rppd, ptap1,
# ntap1 and cmim PCells, as in layout/core.py. The gates come from the kit's
# standard-cell GDS. Rows of devices alternate with wiring channels: Metal2
# tracks run along a channel, Metal1 drops reach them from the rows on either
# side, and Metal3 risers join a net's tracks across channels.

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/detector.gds"
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
# Rules beside the shared ones (SG13G2 Open Source Layout Rules)
VIA_END = 0.05
TOPVIA_SIZE = 0.42
TOPVIA_METAL5 = 0.10
TOPVIA_TOPMETAL = 0.42
TOPMETAL_WIDTH = 1.64
MIM_METAL5 = 0.60
MIM_VIA_INSET = 0.36
MIM_VIA_SPACE = 0.84

# Wiring
DROP = VIA_SIZE + 2 * 0.035  # Metal1 on a strip or gate contact
TRACK = 0.30
TRACK_PITCH = TRACK + MX_SPACE
RISER = 0.30
RISER_SPACE = MX_SPACE


lib = gdstk.Library("detector", unit=1e-6, precision=1e-9)
top = lib.new_cell("detector")
kit = {cell.name: cell for cell in gdstk.read_gds(STDCELLS).cells}
INV = kit["sg13g2_inv_1"]
NAND = kit["sg13g2_nand2_1"]
NAND2 = kit["sg13g2_nand2_2"]
lib.add(INV, NAND, NAND2)
draw = Drawing(top)
box, metal, cut, pin = draw.box, draw.metal, draw.cut, draw.pin


def contact_column(x, y0, y1):
    span = y1 - y0 - 2 * CONT_ENCLOSURE
    count = max(1, int((span + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-6))
    pitch = (span - CONT_SIZE) / (count - 1) if count > 1 else 0
    for i in range(count):
        yc = y0 + CONT_ENCLOSURE + CONT_SIZE / 2 + i * pitch if count > 1 else (y0 + y1) / 2
        cut(CONT, x, yc, CONT_SIZE)


def pad(level, x, y, size=VIA_PAD):
    metal(level, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Metal3 risers. Each is kept apart from those already drawn, so a riser that
# is asked for at a taken place moves right until it is clear.

risers = []  # (x, y0, y1, half width)


def clear(x, y0, y1, half):
    return all(y1 < b0 - RISER_SPACE or y0 > b1 + RISER_SPACE
               or abs(x - bx) >= half + bhalf + RISER_SPACE - 1e-6
               for bx, b0, b1, bhalf in risers)


def riser(x, y0, y1, fixed=False, half=RISER / 2):
    y0, y1 = sorted((y0, y1))
    x = snap(x)
    while not fixed and not clear(x, y0, y1, half):
        x = snap(x + 0.05)
    risers.append((x, y0, y1, half))
    metal(3, x - RISER / 2, y0, x + RISER / 2, y1)
    return x


# Device rows: islands of fingers sharing a diffusion, gate contacts on one side

STRIP = 2 * CONT_GATE_SPACE + CONT_SIZE
END_STRIP = 2 * CONT_ENCLOSURE + CONT_SIZE
GATE_PAD = CONT_SIZE + 2 * CONT_ENCLOSURE
GATE_CONTACT = 0.02 - M1_SPACE - DROP / 2  # from the diffusion edge, outwards
ISLAND_GAP = 0.30
TAP_WIDTH = 0.50
TAP_GAP = 0.70
WELL_TAP_GAP = 0.60

drops = []  # (x, y, net, upwards): Metal1 from (x, y) to the net's track


def island_width(strips, length):
    count = len(strips)
    return (2 * CONT_ENCLOSURE + count * CONT_SIZE + 2 * (count - 1) * CONT_GATE_SPACE
            + (count - 1) * length)


def places(x0, items, pmos):
    """Left edge of each item of a row from x0, and the row's right edge."""
    starts = []
    x, previous = x0, None
    for item in items:
        kind = item[0]
        if kind == "space":
            starts.append(x)
            x += item[1]
            continue
        if previous is not None:
            x += ISLAND_GAP if kind == previous == "mos" else (WELL_TAP_GAP if pmos else TAP_GAP)
        previous = kind
        starts.append(x)
        x += TAP_WIDTH if kind == "tap" else island_width(item[3], item[2])
    return starts, x


class Row:
    """Islands at x0 and onwards, their gate side at y_edge.

    An item is ("mos", width, length, strip nets, gate nets), ("tap", width) or
    ("space", width).
    With gates_down, the diffusion sits on y_edge and the gate contacts below
    it, and the strips leave upwards; otherwise the other way round.
    """

    def __init__(self, x0, y_edge, items, gates_down=True, pmos=False):
        self.pmos = pmos
        self.x0 = x0
        self.low = self.high = y_edge
        sign = 1 if gates_down else -1
        starts, self.x1 = places(x0, items, pmos)
        for item, x in zip(items, starts):
            kind = item[0]
            if kind == "space":
                continue
            if kind == "tap":
                width = item[1]
                y0, y1 = sorted((y_edge, y_edge + sign * width))
                self.tap(x, y0, y1)
                drops.append((x + TAP_WIDTH / 2, y1 - 0.02 if gates_down else y0 + 0.02,
                              "vdd" if pmos else "vss", gates_down))
            else:
                _, width, length, strips, gates = item
                y0, y1 = sorted((y_edge, y_edge + sign * width))
                end = self.island(x, y0, y1, length, strips, gates, gates_down)
                assert abs(end - x - island_width(strips, length)) < 1e-9
            self.low, self.high = min(self.low, y0), max(self.high, y1)

    def tap(self, x, y0, y1):
        box(ACTIV, x, y0, x + TAP_WIDTH, y1)
        if not self.pmos:
            box(PSD, x - TAP_PSD_ENCLOSURE, y0 - TAP_PSD_ENCLOSURE,
                x + TAP_WIDTH + TAP_PSD_ENCLOSURE, y1 + TAP_PSD_ENCLOSURE)
        contact_column(x + TAP_WIDTH / 2, y0, y1)
        metal(1, x + TAP_WIDTH / 2 - DROP / 2, y0 + 0.02, x + TAP_WIDTH / 2 + DROP / 2, y1 - 0.02)

    def island(self, x, y0, y1, length, strips, gates, gates_down):
        start = x
        centres = []
        for i, net in enumerate(strips):
            first, last = i == 0, i == len(strips) - 1
            centre = x + (CONT_ENCLOSURE if first else CONT_GATE_SPACE) + CONT_SIZE / 2
            centres.append(centre)
            x = centre + CONT_SIZE / 2 + (CONT_ENCLOSURE if last else CONT_GATE_SPACE)
            if not last:
                self.gate(x + length / 2, y0, y1, length, gates[i], gates_down)
                x += length
        box(ACTIV, start, y0, x, y1)
        if self.pmos:
            box(PSD, start - PSD_ACT_ENCLOSURE, y0 - PSD_GATE_ENCLOSURE, x + PSD_ACT_ENCLOSURE,
                y1 + PSD_GATE_ENCLOSURE)
        for centre, net in zip(centres, strips):
            contact_column(centre, y0, y1)
            metal(1, centre - DROP / 2, y0 + 0.02, centre + DROP / 2, y1 - 0.02)
            drops.append((centre, y1 - 0.02 if gates_down else y0 + 0.02, net, gates_down))
        return x

    def gate(self, xc, y0, y1, length, net, gates_down):
        yc = y0 + GATE_CONTACT if gates_down else y1 - GATE_CONTACT
        box(GATPOLY, xc - length / 2, min(yc, y0 - GATE_ENDCAP), xc + length / 2,
            max(yc, y1 + GATE_ENDCAP))
        width = max(GATE_PAD, length)
        box(GATPOLY, xc - width / 2, yc - GATE_PAD / 2, xc + width / 2, yc + GATE_PAD / 2)
        cut(CONT, xc, yc, CONT_SIZE)
        metal(1, xc - DROP / 2, yc - DROP / 2, xc + DROP / 2, yc + DROP / 2)
        drops.append((xc, yc, net, not gates_down))
        self.low, self.high = min(self.low, yc - DROP / 2), max(self.high, yc + DROP / 2)


# Channels: one Metal2 track for each net that meets the channel

class Channel:
    """Tracks from y0 upwards: those for drops from below, then those for drops
    from above, each in its given order. A net met from both sides gets a
    track on each, so that no Metal1 drop passes another's end."""

    def __init__(self, y0, below, above, order):
        for nets, listed in zip((below, above), order):
            missing = set(nets) - set(listed)
            assert not missing, f"no track order for {sorted(missing)}"
        self.keys = ([(net, True) for net in order[0] if net in below]
                     + [(net, False) for net in order[1] if net in above])
        self.y = {key: y0 + TRACK / 2 + i * TRACK_PITCH for i, key in enumerate(self.keys)}
        self.y0 = y0
        self.y1 = y0 + len(self.keys) * TRACK_PITCH - MX_SPACE
        self.reach = {key: [] for key in self.keys}

    def tracks(self, net):
        return [key for key in self.keys if key[0] == net]

    def via(self, key, x):
        self.reach[key].append(x)

    def draw(self):
        for key, xs in self.reach.items():
            if xs:
                y = self.y[key]
                x0, x1 = min(xs) - VIA_SIZE / 2 - VIA_END, max(xs) + VIA_SIZE / 2 + VIA_END
                short = max(0.0, VIA_PAD ** 2 / TRACK - (x1 - x0)) / 2
                metal(2, x0 - short, y - TRACK / 2, x1 + short, y + TRACK / 2)


def via1(x, y):
    cut(VIA[1], x, y, VIA_SIZE)


def via2(x, y):
    cut(VIA[2], x, y, VIA_SIZE)


def route_drops(row_drops, channel, upwards):
    for x, y, net, up in row_drops:
        if up != upwards:
            continue
        key = (net, upwards)
        ty = channel.y[key]
        end = ty + (VIA_SIZE / 2 + VIA_END) * (1 if upwards else -1)
        metal(1, x - DROP / 2, y, x + DROP / 2, end)
        via1(x, ty)
        channel.via(key, x)


def take_drops():
    taken = list(drops)
    drops.clear()
    return taken


# Floorplan, bottom to top: ports, divider and filter resistors, channel 1,
# NMOS followers and sinks, channel 2, NMOS switches and comparator (gates
# up), channel 3, PMOS row, channel 4, gates, channel 5. The capacitors sit
# on Metal5 and TopMetal1 over all of it.

X0 = 2.0  # left of the rows; the vss riser runs outside it
Y_PINS = 0.0
PIN_H = 0.8

# Divider: a dummy, xrd1 to xrd24 and a dummy, joined head to head, then the
# filter resistor. Node k of the divider is at the top heads for odd k.

RES_W = 0.5
RES_L = 15.75
FILTER_L = 20.0

Y_RES = snap(Y_PINS + PIN_H + 1.2 + RES_IMPLANT)
res_x = [X0 + RES_SALBLOCK + i * (RES_W + RES_GAP) for i in range(27)]
units = len(res_x) - 1
res_x1 = res_x[units - 1] + RES_W
filter_x = res_x[units]
for layer in (EXTBLOCK, PSD):
    box(layer, res_x[0] - RES_SALBLOCK, Y_RES - RES_IMPLANT, res_x1 + RES_SALBLOCK,
        Y_RES + RES_L + RES_IMPLANT)
    box(layer, filter_x - RES_SALBLOCK, Y_RES - RES_IMPLANT, filter_x + RES_W + RES_SALBLOCK,
        Y_RES + FILTER_L + RES_IMPLANT)
box(SALBLOCK, res_x[0] - RES_SALBLOCK, Y_RES, res_x1 + RES_SALBLOCK, Y_RES + RES_L)
box(SALBLOCK, filter_x - RES_SALBLOCK, Y_RES, filter_x + RES_W + RES_SALBLOCK, Y_RES + FILTER_L)


def resistor(xr, length):
    return draw.resistor(xr, Y_RES, RES_W, length)


for xr in res_x[:units]:
    head_y = resistor(xr, RES_L)
filter_head = resistor(filter_x, FILTER_L)

# column i + 1 is xrd(i + 1); xrd(k) and xrd(k + 1) share node k
for k in range(1, 24):
    bottom = k % 2 == 0
    left, right = res_x[k], res_x[k + 1]
    metal(1, left + RES_W / 2, head_y[bottom] - 0.15, right + RES_W / 2, head_y[bottom] + 0.15)

# tap places: (column, bottom head)
res_taps = {"replica": (1, True), "reference": (4, True), "steer": (12, True),
            "target": (17, False), "limit": (19, False), "divider_top": (24, True)}
def res_centre(column):
    return res_x[column] + RES_W / 2


def head_stack(x, y):
    via1(x, y)
    pad(2, x, y)
    via2(x, y)
    pad(3, x, y)


# Row A: the followers and the replica common-centroid, R P N R R N P R, with
# the 5 uA sinks to their right, all between dummies

FOLLOWER_W, FOLLOWER_L = 2.0, 0.3
SINK_W, SINK_L = 0.4, 0.5
dummy_a = ("mos", FOLLOWER_W, FOLLOWER_L, ["vss", "vss"], ["vss"])
row_a_items = [
    ("tap", FOLLOWER_W),
    dummy_a,
    ("mos", FOLLOWER_W, FOLLOWER_L, ["replica", "replica_supply"], ["vb"]),
    ("mos", FOLLOWER_W, FOLLOWER_L, ["follower_supply", "hold", "follower_supply"], ["gp", "gn"]),
    ("mos", FOLLOWER_W, FOLLOWER_L, ["replica_supply", "replica", "replica_supply"], ["vb", "vb"]),
    ("mos", FOLLOWER_W, FOLLOWER_L, ["follower_supply", "hold", "follower_supply"], ["gn", "gp"]),
    ("mos", FOLLOWER_W, FOLLOWER_L, ["replica_supply", "replica"], ["vb"]),
    dummy_a,
    ("mos", SINK_W, SINK_L, ["vss", "vss", "bleed", "vss", "replica_sink", "vss", "arm_sink"],
     ["vss"] + ["nbias_f"] * 5),
    ("mos", SINK_W, SINK_L, ["vss", "vss"], ["vss"]),
    ("tap", FOLLOWER_W),
]

# Row P: supply switches, tail, input pair ABBA between dummies, latch pair.
# The pair is two islands, so that side_hold and side_ref each own two end strips.

SWITCH_L = 0.13
PAIR_W, PAIR_L = 3.0, 0.2
LATCH = ("mos", 2.0, SWITCH_L, ["side_hold", "out_hold"], ["out_ref"])
dummy_p = ("mos", PAIR_W, PAIR_L, ["vdd", "vdd"], ["vdd"])
row_p_items = [
    ("tap", 2.0),
    ("mos", 2.0, SWITCH_L, ["follower_supply", "vdd", "replica_supply"], ["enb", "enb"]),
    ("mos", 1.0, SWITCH_L, ["divider_top", "vb"], ["enb"]),
    ("mos", 0.5, SWITCH_L, ["arm_ramp", "vdd"], ["en"]),
    ("mos", 2.0, SWITCH_L, ["vdd", "tail", "vdd", "tail", "vdd"], ["clock_b"] * 4),
    dummy_p,
    ("mos", PAIR_W, PAIR_L, ["side_hold", "tail", "side_ref", "tail", "side_hold"],
     ["hold", "reference", "reference", "hold"]),
    ("mos", PAIR_W, PAIR_L, ["side_ref", "tail", "side_hold", "tail", "side_ref"],
     ["reference", "hold", "hold", "reference"]),
    dummy_p,
    LATCH,
    ("mos", 2.0, SWITCH_L, ["out_ref", "side_ref"], ["out_hold"]),
    ("tap", 2.0),
]

# The comparator's column. Its NMOS half, its risers and the sense inverters
# are placed from the left edge of the PMOS latch pair, so that they stay in
# line when the rows before it change.
COMPARATOR_X = snap(places(X0, row_p_items, True)[0][row_p_items.index(LATCH)])
NMOS_LEAD = 2.49  # row B's first reset island starts this far left of it

# Row B: switches, clamps and the comparator's NMOS half, gates up. The
# comparator sits under its PMOS half and the sense inverters, because every
# fF on out_hold and out_ref slows the regeneration within a ckdiv half period.

row_b_switches = [
    ("tap", 1.0),
    ("mos", 1.0, SWITCH_L, ["bleed", "hold", "vss", "reference"], ["en", "enb", "enb"]),
    ("mos", 1.0, SWITCH_L, ["replica", "replica_sink"], ["en"]),
    ("mos", 0.5, SWITCH_L, ["arm_ramp", "arm_sink"], ["en"]),
]
row_b_items = row_b_switches + [
    ("space", COMPARATOR_X - NMOS_LEAD - places(X0, row_b_switches, False)[1] - ISLAND_GAP),
    ("mos", 0.6, SWITCH_L, ["side_hold", "vss", "out_hold"], ["clock_b", "clock_b"]),
    ("mos", 2.0, 0.26, ["out_hold", "vss", "out_ref"], ["out_ref", "out_hold"]),
    ("mos", 0.6, SWITCH_L, ["out_ref", "vss", "side_ref"], ["clock_b", "clock_b"]),
    ("tap", 1.0),
]

# Gates: (cell, x offset, output, inputs by pin)
CELL_GAP = 0.96
gates = [
    (INV, {"Y": "armed", "A": "arm_ramp"}),
    (NAND2, {"Y": "clock_b", "A": "ckdiv", "B": "armed"}),
    (NAND, {"Y": "det", "A": "set_b", "B": "det_b"}),
    (NAND, {"Y": "det_b", "A": "en", "B": "det"}),
    (INV, {"Y": "sense_spare", "A": "out_hold"}),
    (INV, {"Y": "set_b", "A": "out_ref"}),
]
PIN_AT = {  # pin: (x, y) in the cell, where its via goes
    "sg13g2_inv_1": {"A": (0.4675, 1.685), "Y": (0.97, 2.90)},
    "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.90)},
    "sg13g2_nand2_2": {"A": (1.92, 2.025), "B": (0.96, 1.6675), "Y": (0.98, 2.83)},
}
# the sense inverters sit over the comparator's outputs
SENSE_X = COMPARATOR_X - 2.60
CELL_HEIGHT = 3.78

# Track order in each channel, for drops from below and from above. The
# comparator's outputs keep other tracks between them, because coupling
# between out_hold and out_ref slows the regeneration, and the clocks keep
# away from hold and reference.
ORDER = {
    1: ([], ["nbias_f", "vss", "vb", "gp", "gn"]),
    2: (["follower_supply", "replica_supply", "hold", "replica", "bleed", "replica_sink",
         "arm_sink", "vss"],
        ["bleed", "replica_sink", "arm_sink", "replica", "reference", "hold", "vss", "out_hold",
         "side_hold", "arm_ramp", "side_ref", "out_ref"]),
    3: (["out_hold", "en", "clock_b", "enb", "out_ref"],
        ["vdd", "out_hold", "en", "hold", "reference", "enb", "clock_b", "out_ref"]),
    4: (["out_hold", "follower_supply", "side_hold", "vdd", "tail", "divider_top", "side_ref",
         "replica_supply", "vb", "arm_ramp", "out_ref"],
        ["en", "out_hold", "armed", "ckdiv", "arm_ramp", "set_b", "det_b", "det", "out_ref"]),
    5: (["armed", "clock_b", "set_b", "det", "det_b"], []),
}

# Build, bottom to top. A channel keeps 0.8 um from its first and last track
# centres to the rows beside it, so that a drop's via landing keeps its Metal1
# space to the strips and gate contacts there.

MARGIN = 0.8 - TRACK / 2
GATE_REACH = -GATE_CONTACT + GATE_PAD / 2


def row_nets(items):
    gate_nets, strip_nets = [], []
    for item in items:
        if item[0] == "mos":
            strip_nets += item[3]
            gate_nets += item[4]
    return gate_nets, strip_nets


channels = {}

# channel 1: row A's gates from above; the filter reaches nbias_f on its own
divider_top_y = Y_RES + RES_L + RES_HEAD_METAL[1]
row_a_gates, row_a_strips = row_nets(row_a_items)
channels[1] = Channel(snap(divider_top_y + RES_IMPLANT + MARGIN), [], row_a_gates + ["nbias_f"],
                      ORDER[1])
row_a_y = snap(channels[1].y1 + MARGIN + GATE_REACH)
row_a = Row(X0, row_a_y, row_a_items)
a_drops = take_drops()
route_drops(a_drops, channels[1], False)

# channel 2: row A's strips from below, row B's strips from above
row_b_gates, row_b_strips = row_nets(row_b_items)
channels[2] = Channel(snap(row_a.high + MARGIN), row_a_strips + ["vss"], row_b_strips + ["vss"],
                      ORDER[2])
route_drops(a_drops, channels[2], True)
row_b_y = snap(channels[2].y1 + MARGIN + 2.0)
row_b = Row(X0, row_b_y, row_b_items, gates_down=False)
b_drops = take_drops()
route_drops(b_drops, channels[2], False)

# channel 3: gates of rows B and P
row_p_gates, row_p_strips = row_nets(row_p_items)
channels[3] = Channel(snap(row_b.high + MARGIN), row_b_gates, row_p_gates, ORDER[3])
route_drops(b_drops, channels[3], True)
row_p_y = snap(channels[3].y1 + MARGIN + GATE_REACH)
row_p = Row(X0, row_p_y, row_p_items, pmos=True)
p_drops = take_drops()
route_drops(p_drops, channels[3], False)
box(NWELL, X0 - NWELL_ENCLOSURE, row_p_y - NWELL_ENCLOSURE, row_p.x1 + NWELL_ENCLOSURE,
    row_p_y + PAIR_W + NWELL_ENCLOSURE)

# channel 4: row P's strips, and the gates' inputs from above on Metal3
gate_inputs = [net for _, pins in gates for name, net in pins.items() if name != "Y"]
gate_outputs = [pins["Y"] for _, pins in gates if pins["Y"] != "sense_spare"]
channels[4] = Channel(snap(row_p.high + MARGIN), row_p_strips + ["vdd"], gate_inputs, ORDER[4])
route_drops(p_drops, channels[4], True)

# Row S: the kit's gates, spaced so that risers pass between them. The rails
# and the N-well are joined across the gaps.
row_s_y = snap(channels[4].y1 + MARGIN + 0.22)
x = X0
stubs = []  # (net, x, y, output)
for cell, pins in gates:
    if pins["Y"] == "sense_spare":
        assert SENSE_X >= x
        x = SENSE_X
    top.add(gdstk.Reference(cell, (x, row_s_y)))
    for name, net in pins.items():
        if net == "sense_spare":
            continue
        px, py = PIN_AT[cell.name][name]
        stubs.append((net, snap(x + px), snap(row_s_y + py), name == "Y"))
    x += cell.bounding_box()[1][0] - 0.24 + CELL_GAP
row_s_x1 = x - CELL_GAP
box(NWELL, X0 - 0.24, row_s_y + 1.75, row_s_x1 + 0.24, row_s_y + 4.17)
channels[5] = Channel(snap(row_s_y + CELL_HEIGHT + 0.22 + MARGIN), gate_outputs, [], ORDER[5])

for net, px, py, output in stubs:
    channel = channels[5] if output else channels[4]
    key = (net, output)
    ty = channel.y[key]
    via1(px, py)
    pad(2, px, py)
    via2(px, py)
    via2(px, ty)
    channel.via(key, px)
    y0, y1 = sorted((py, ty))
    risers.append((px, y0 - VIA_PAD / 2, y1 + VIA_PAD / 2, VIA_PAD / 2))
    metal(3, px - RISER / 2, y0 - VIA_SIZE / 2 - VIA_END, px + RISER / 2, y1 + VIA_SIZE / 2 + VIA_END)
    pad(3, px, py)

Y_TOP = channels[5].y1 + 0.6
X1 = max(row_a.x1, row_b.x1, row_p.x1, row_s_x1, filter_x + RES_W + RES_SALBLOCK) + 1.2
VSS_X, VDD_X = 0.6, snap(X1 - 0.6)

# supply risers at the edges, the rails out to them
SUPPLY_RISER = 0.8
for xs in (VSS_X, VDD_X):
    risers.append((xs, Y_PINS, Y_TOP, SUPPLY_RISER / 2))
    metal(3, xs - SUPPLY_RISER / 2, Y_PINS, xs + SUPPLY_RISER / 2, Y_TOP)
for net, xs in (("vss", VSS_X), ("vdd", VDD_X)):
    for channel in channels.values():
        for key in channel.tracks(net):
            via2(xs, channel.y[key])
            channel.via(key, xs)
    pin(3, net, xs - SUPPLY_RISER / 2, Y_PINS, xs + SUPPLY_RISER / 2, Y_PINS + PIN_H)
for xs, y in ((VSS_X, row_s_y), (VDD_X, row_s_y + CELL_HEIGHT)):
    metal(1, min(xs, X0) - 0.2, y - 0.15, max(xs, row_s_x1) + 0.2, y + 0.15)
    via1(xs, y)
    pad(2, xs, y)
    via2(xs, y)

# Resistor heads: the divider's dummies to vss over Metal1 and a riser, and
# the filter's top head to its track
for column in (0, units - 1):
    xc = res_centre(column)
    metal(1, res_x[column] + 0.02, head_y[True], res_x[column] + RES_W - 0.02, head_y[False])
    head_stack(xc, head_y[False])
    ty = channels[1].y[("vss", False)]
    via2(xc, ty)
    channels[1].via(("vss", False), xc)
    riser(xc, head_y[False] - VIA_PAD / 2, ty + VIA_PAD / 2, fixed=True)
xf = res_centre(units)
ty = channels[1].y[("nbias_f", False)]
y0, y1 = sorted((filter_head[False], ty))
metal(1, xf - DROP / 2, y0 - 0.15, xf + DROP / 2, y1 + 0.15)
via1(xf, ty)
channels[1].via(("nbias_f", False), xf)

# Capacitors on Metal5 and TopMetal1, in a column over the left of the block:
# (net, side) with the bottom plates on vss
CAPS = [("hold", 14.0), ("arm_ramp", 12.0), ("reference", 10.0), ("nbias_f", 10.0)]
CAP_GAP = 1.0
cap_x0 = 0.2 + MIM_METAL5
cap_islands = {}
y = Y_TOP - 0.2 - MIM_METAL5
for net, side in CAPS:
    x0, y1 = cap_x0, y
    x1, y0 = x0 + side, y1 - side
    box(MIM, x0, y0, x1, y1)
    metal(5, x0 - MIM_METAL5, y0 - MIM_METAL5, x1 + MIM_METAL5, y1 + MIM_METAL5)
    count = int((side - 2 * MIM_VIA_INSET + MIM_VIA_SPACE) / (TOPVIA_SIZE + MIM_VIA_SPACE) + 1e-6)
    used = count * (TOPVIA_SIZE + MIM_VIA_SPACE) - MIM_VIA_SPACE
    start = (side - used) / 2
    for i in range(count):
        for j in range(count):
            vx = x0 + start + TOPVIA_SIZE / 2 + i * (TOPVIA_SIZE + MIM_VIA_SPACE)
            vy = y0 + start + TOPVIA_SIZE / 2 + j * (TOPVIA_SIZE + MIM_VIA_SPACE)
            cut(VMIM, vx, vy, TOPVIA_SIZE)
    inset = start - TOPVIA_TOPMETAL
    box(TOPMETAL1, x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    ix = x1 + MIM_METAL5 + CAP_GAP + 0.5
    iy = (y0 + y1) / 2
    box(TOPMETAL1, x1 - inset, iy - TOPMETAL_WIDTH / 2, ix + TOPVIA_SIZE / 2 + TOPVIA_TOPMETAL,
        iy + TOPMETAL_WIDTH / 2)
    cut(TOPVIA1, ix, iy, TOPVIA_SIZE)
    pad(5, ix, iy, TOPVIA_SIZE + 2 * TOPVIA_METAL5 + 0.2)
    cut(VIA[4], ix, iy, VIA_SIZE)
    cap_islands[net] = (ix, iy)
    if net in ("reference", "nbias_f"):
        top.add(gdstk.Label(net, (ix, iy), layer=TEXT[5][0], texttype=TEXT[5][1]))
    for vy in (y0 + 1.0, y1 - 1.0):
        cut(VIA[4], VSS_X, vy, VIA_SIZE)
        pad(4, VSS_X, vy)
        cut(VIA[3], VSS_X, vy, VIA_SIZE)
    y = y0 - 2 * MIM_METAL5 - CAP_GAP

# Ports on Metal3 at the bottom edge
PORTS = ["gp", "gn", "vb", "ckdiv", "en", "enb", "nbias", "det", "hold", "target", "limit",
         "steer", "armed"]

# Risers: every net that meets more than one place. Resistor taps fix their
# riser's place; the others start at the mean of their places, but for ckdiv.
# Its riser runs up the right side, clear of the rows, because along the
# others it put several fF on reference and the comparator then sampled a
# reference kicked up by the same clock edge.
attach = {}  # net: ([y], [x])


def add(net, y, x):
    ys, xs = attach.setdefault(net, ([], []))
    ys.append(y)
    xs.append(x)


for channel in channels.values():
    for (net, _), xs in channel.reach.items():
        if xs and net not in ("vss", "vdd"):
            add(net, channel.y[(net, _)], sum(xs) / len(xs))
for net in PORTS:
    add(net, Y_PINS, None)
for net, (ix, iy) in cap_islands.items():
    add(net, iy, None)
fixed = {net: (res_centre(column), head_y[bottom]) for net, (column, bottom) in res_taps.items()}
fixed["nbias"] = (xf, filter_head[True])

# The comparator's risers are spread over it in a fixed order, and hold runs
# to their right. A riser beside its partner, or hold between them, gave the
# StrongARM tens of mV of offset towards a trip (doc/notes/detector-layout-comparator-wiring.md).
# The comparator's nets carry labels, so that their extracted names are the
# schematic's and a bench can probe the decision on the drawn block.
PROBED = ("side_hold", "out_hold", "out_ref", "side_ref", "set_b")
COMPARATOR_RISERS = {net: COMPARATOR_X + offset for net, offset in
                     (("side_hold", -1.37), ("out_hold", -0.09), ("out_ref", 1.21),
                      ("side_ref", 2.51), ("hold", 4.46))}

order = sorted(attach, key=lambda net: (net not in fixed, net))
for net in order:
    ys, xs = attach[net]
    if net in fixed:
        xr, yr = fixed[net]
        ys = ys + [yr]
        head_stack(xr, yr)
        risers.append((xr, yr - VIA_PAD / 2, yr + VIA_PAD / 2, VIA_PAD / 2))
    else:
        known = [x for x in xs if x is not None]
        xr = sum(known) / len(known) if known else X0
        if net == "ckdiv":
            xr = VDD_X - 2.0
        xr = COMPARATOR_RISERS.get(net, xr)
    if len(ys) < 2:
        continue
    y0, y1 = min(ys) - VIA_PAD / 2, max(ys) + VIA_PAD / 2
    if Y_PINS in ys:
        y0 = Y_PINS
    xr = riser(xr, y0, y1, fixed=net in fixed)
    if net in PROBED:
        top.add(gdstk.Label(net, (xr, (y0 + y1) / 2), layer=TEXT[3][0], texttype=TEXT[3][1]))
    for channel in channels.values():
        for key in channel.tracks(net):
            if channel.reach[key]:
                via2(xr, channel.y[key])
                channel.via(key, xr)
    if net in PORTS:
        pin(3, net, xr - RISER / 2, Y_PINS, xr + RISER / 2, Y_PINS + PIN_H)
    if net in cap_islands:
        ix, iy = cap_islands[net]
        cut(VIA[3], xr, iy, VIA_SIZE)
        metal(4, min(ix, xr) - VIA_PAD / 2, iy - VIA_PAD / 2, max(ix, xr) + VIA_PAD / 2,
              iy + VIA_PAD / 2)

for channel in channels.values():
    channel.draw()

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
lib.write_gds(OUT)
(x0, y0), (x1, y1) = top.bounding_box()
print(f"detector: {x1 - x0:.2f} x {y1 - y0:.2f} um")
