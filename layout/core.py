"""wakeclk core layout: pair, tail mirror, switches and gate-bias divider."""

import math
import os
import sys

import gdstk

from geometry import (ACTIV, CONT, CONT_ENCLOSURE, CONT_GATE_SPACE, CONT_SIZE, CONT_SPACE,
                      EXTBLOCK, GATE_ENDCAP, GATPOLY, M1_SPACE, MX_SPACE, NWELL, NWELL_ENCLOSURE,
                      NWELL_TAP_ENCLOSURE, PSD, PSD_ACT_ENCLOSURE, PSD_GATE_ENCLOSURE, RES_GAP,
                      RES_HEAD_METAL, RES_IMPLANT, RES_SALBLOCK, SALBLOCK, TAP_PSD_ENCLOSURE, TEXT,
                      VIA, VIA_PAD, VIA_SIZE, VIA_SPACE, Drawing, snap)

# Devices are drawn here rather than placed from the kit's PCells, so that the
# pair and the mirror can share diffusion, keep dummies at the row ends and take
# their routing tracks over the fingers. Finger, rppd and tap geometry follow
# what the kit's nmos, pmos, rppd and ptap1 PCells draw.

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
# Front-end rules beside the shared ones (SG13G2 Open Source Layout Rules)
ACT_SPACE = 0.21
POLY_CONT_ACT_SPACE = 0.14
PSD_GATE_SPACE = 0.30
EXT_PSD_SPACE = 0.31
LATCHUP_TAP_DISTANCE = 20.0

# Metal rules (Sections 5.16 to 5.25). A line wider than the WIDE value keeps
# the wider space over a parallel run above 1 um, and one past 10 um in width
# and run keeps HUGE_SPACE.
M1_WIDE = 0.30
M1_WIDE_SPACE = 0.22
MX_WIDE = 0.39
MX_WIDE_SPACE = 0.24
HUGE = 10.0
HUGE_SPACE = 0.60
TM2_WIDE = 5.0  # over a run above 50 um; the core draws no TopMetal2
TM2_WIDE_SPACE = 5.0

# Current density for 11 years at 105 C (SG13G2 Open Source Process
# Specification, Section 2.15, Maximum Current Densities): mA per um of width
# above 0.36 um (Metal1) or 0.3 um (Metal2 to Metal5), or mA per via
M1_MA_PER_UM = 1.0
MX_MA_PER_UM = 2.0
VIA_MA = 0.4

# Tail mirror: units of two fingers each, in a fixed and a regulated part
FIXED_UNITS = 17
REGULATED_UNITS = 17
TAIL_FINGER_W = 2.0

# Wiring is sized for every unit at the top of the IREF range (60 uA), and at
# full swing one side of the pair carries the whole tail current. The supply
# adds both references and the divider.
UNIT_MA = 0.060
TAIL_MA = (FIXED_UNITS + REGULATED_UNITS) * UNIT_MA
SIDE_PEAK_MA = TAIL_MA
SUPPLY_MA = TAIL_MA + 0.3


def space(width, layer):
    """Space kept beside a line of this width on Metal(layer)."""
    if width > HUGE:
        return HUGE_SPACE
    if layer == 1:
        return M1_WIDE_SPACE if width > M1_WIDE else M1_SPACE
    return MX_WIDE_SPACE if width > MX_WIDE else MX_SPACE


def wire_width(ma, layer, minimum):
    """Width that carries ma by the current-density rule."""
    density = M1_MA_PER_UM if layer == 1 else MX_MA_PER_UM
    return max(minimum, snap(ma / density, up=True))


def cuts(ma):
    return math.ceil(ma / VIA_MA)


lib = gdstk.Library(unit=1e-6, precision=1e-9)
top = lib.new_cell("core")
draw = Drawing(top)
box, metal, cut, pin = draw.box, draw.metal, draw.cut, draw.pin


def contact_column(x, y0, y1):
    """Contacts centred on x, spread over y0..y1 inside the diffusion."""
    span = y1 - y0 - 2 * CONT_ENCLOSURE
    count = int((span + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-6)
    pitch = (span - CONT_SIZE) / (count - 1) if count > 1 else 0
    for i in range(count):
        yc = y0 + CONT_ENCLOSURE + CONT_SIZE / 2 + i * pitch if count > 1 else (y0 + y1) / 2
        cut(CONT, x, yc, CONT_SIZE)


def contact_row(x0, x1, y):
    count = int((x1 - x0 + CONT_SPACE) / (CONT_SIZE + CONT_SPACE))
    pitch = CONT_SIZE + CONT_SPACE
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        cut(CONT, start + i * pitch, y, CONT_SIZE)


def vias(level, x, y, columns=1, rows=1, below=True):
    """Via array from Metal(level) to Metal(level + 1), with landings.

    below=False leaves out the lower landing, where a strip or strap that is
    already wide enough would only gain a notch from it.
    """
    pitch = VIA_SIZE + VIA_SPACE
    width = columns * pitch - VIA_SPACE
    height = rows * pitch - VIA_SPACE
    for i in range(columns):
        for j in range(rows):
            cut(VIA[level], x - width / 2 + VIA_SIZE / 2 + i * pitch,
                y - height / 2 + VIA_SIZE / 2 + j * pitch, VIA_SIZE)
    margin = (VIA_PAD - VIA_SIZE) / 2
    for m in (level, level + 1) if below else (level + 1,):
        metal(m, x - width / 2 - margin, y - height / 2 - margin,
              x + width / 2 + margin, y + height / 2 + margin)


def stack(x, y, low, high, columns=1, rows=1):
    for level in range(low, high):
        vias(level, x, y, columns, rows)


# Finger rows

STRIP = 2 * CONT_GATE_SPACE + CONT_SIZE  # diffusion between two gates
END_STRIP = 2 * CONT_ENCLOSURE + CONT_SIZE  # diffusion at an island end
SD_METAL = VIA_SIZE + 2 * 0.035  # Metal1 on a strip, wide enough for one Via1
STRAP_METAL = SD_METAL


class Row:
    """Islands of fingers sharing one diffusion height and gate length.

    Each island is (strip nets, gate nets), one more strip than gates. Strips
    and gates are kept as (x, net) in order, for the routing below.
    """

    def __init__(self, x0, y0, width, length, islands, gap, pmos=False):
        self.y0, self.y1 = y0, y0 + width
        self.length = length
        self.strips, self.gates, self.spans = [], [], []
        x = x0
        for strip_nets, gate_nets in islands:
            start = x
            strips, gates = [], []
            for i, net in enumerate(strip_nets):
                first, last = i == 0, i == len(strip_nets) - 1
                inner = 0 if first else CONT_GATE_SPACE
                centre = x + (CONT_ENCLOSURE if first else inner) + CONT_SIZE / 2
                strips.append((centre, net))
                x = centre + CONT_SIZE / 2 + (CONT_ENCLOSURE if last else CONT_GATE_SPACE)
                if not last:
                    gates.append((x + length / 2, gate_nets[i]))
                    x += length
            box(ACTIV, start, self.y0, x, self.y1)
            for centre, _ in strips:
                contact_column(centre, self.y0, self.y1)
                metal(1, centre - SD_METAL / 2, self.y0 + 0.02, centre + SD_METAL / 2,
                      self.y1 - 0.02)
            self.strips.append(strips)
            self.gates.append(gates)
            self.spans.append((start, x))
            x += gap
        self.x1 = x - gap
        if pmos:
            box(PSD, x0 - PSD_ACT_ENCLOSURE, self.y0 - PSD_GATE_ENCLOSURE,
                self.x1 + PSD_ACT_ENCLOSURE, self.y1 + PSD_GATE_ENCLOSURE)
        for gates in self.gates:
            for centre, _ in gates:
                self.finger(centre, self.y0 - GATE_ENDCAP, self.y1 + GATE_ENDCAP)

    def finger(self, centre, y0, y1):
        box(GATPOLY, centre - self.length / 2, y0, centre + self.length / 2, y1)

    def strap(self, island, gates=None, yc=None):
        """Poly strap below an island's gates, contacted along a Metal1 strap.

        Returns the y of the Metal1 strap's centre.
        """
        gates = gates if gates is not None else self.gates[island]
        yc = yc if yc is not None else self.y0 + 0.02 - M1_SPACE - STRAP_METAL / 2
        half_poly = CONT_SIZE / 2 + CONT_ENCLOSURE
        x0 = gates[0][0] - half_poly
        x1 = gates[-1][0] + half_poly
        box(GATPOLY, x0, yc - half_poly, x1, yc + half_poly)
        for centre, _ in gates:
            self.finger(centre, min(yc, self.y0), max(yc, self.y1))
            cut(CONT, centre, yc, CONT_SIZE)
        metal(1, x0 + CONT_ENCLOSURE - 0.05, yc - STRAP_METAL / 2,
              x1 - CONT_ENCLOSURE + 0.05, yc + STRAP_METAL / 2)
        return yc

    def via_strips(self, net, y):
        for strips in self.strips:
            for centre, strip_net in strips:
                if strip_net == net:
                    vias(1, centre, y, below=False)

    def strip_metal(self, net, y0, y1):
        for strips in self.strips:
            for centre, strip_net in strips:
                if strip_net == net:
                    metal(1, centre - SD_METAL / 2, y0, centre + SD_METAL / 2, y1)

    def centre(self, island):
        start, end = self.spans[island]
        return (start + end) / 2

    def strip_x(self, net):
        return [centre for strips in self.strips for centre, strip_net in strips
                if strip_net == net]


def alternate(first, second, gates):
    return [first if i % 2 == 0 else second for i in range(gates + 1)]


def island_width(gates, length):
    return 2 * END_STRIP + (gates - 1) * STRIP + gates * length


def spread(first, second, first_count, second_count):
    """A sequence with each net spread evenly along it."""
    total = first_count + second_count
    return [first if (i + 1) * first_count // total > i * first_count // total else second
            for i in range(total)]


def chain(fingers):
    """Fingers (gate, (net, net)) into islands, sharing a strip where the nets allow."""
    islands = []
    for gate, (one, other) in fingers:
        if islands and islands[-1][0][-1] in (one, other):
            strips, gates = islands[-1]
            strips.append(other if strips[-1] == one else one)
            gates.append(gate)
        else:
            islands.append(([one, other], [gate]))
    return islands


def abut(islands):
    """Join neighbouring islands whose facing strips are the same net."""
    joined = [islands[0]]
    for strips, gates in islands[1:]:
        last_strips, last_gates = joined[-1]
        if last_strips[-1] == strips[0]:
            joined[-1] = (last_strips + strips[1:], last_gates + gates)
        else:
            joined.append((strips, gates))
    return joined


# Substrate ties: a ptap strip under a wide Metal1 rail

TAP_ACTIV = 0.50
RAIL = wire_width(SUPPLY_MA / 2, 1, 1.05)


def ptap_rail(x0, x1, yc):
    box(ACTIV, x0, yc - TAP_ACTIV / 2, x1, yc + TAP_ACTIV / 2)
    box(PSD, x0 - TAP_PSD_ENCLOSURE, yc - TAP_ACTIV / 2 - TAP_PSD_ENCLOSURE,
        x1 + TAP_PSD_ENCLOSURE, yc + TAP_ACTIV / 2 + TAP_PSD_ENCLOSURE)
    contact_row(x0 + CONT_ENCLOSURE, x1 - CONT_ENCLOSURE, yc)
    metal(1, x0, yc - RAIL / 2, x1, yc + RAIL / 2)


def ptap_column(xc, rails):
    """A column of ties through the rails at rails (y centres, rising)."""
    y0, y1 = rails[0] - TAP_ACTIV / 2, rails[-1] + TAP_ACTIV / 2
    box(ACTIV, xc - TAP_ACTIV / 2, y0, xc + TAP_ACTIV / 2, y1)
    box(PSD, xc - TAP_ACTIV / 2 - TAP_PSD_ENCLOSURE, y0 - TAP_PSD_ENCLOSURE,
        xc + TAP_ACTIV / 2 + TAP_PSD_ENCLOSURE, y1 + TAP_PSD_ENCLOSURE)
    clear = CONT_SIZE / 2 + CONT_SPACE - CONT_ENCLOSURE
    for low, high in zip(rails, rails[1:]):
        contact_column(xc, low + clear, high - clear)
    metal(1, xc - RAIL / 2, y0, xc + RAIL / 2, y1)


# Floorplan, top to bottom: tank pads, pair, tail mirror, switches and divider.
# x = 0 is the axis of the pair and the mirror.

FINGER_W = 2.0
PAIR_L = 0.13
TAIL_L = 0.5
SWITCH_L = 0.13
HALF = 11  # fingers in each half of a pair device
DUMMIES = 2
TRACK = 0.60
TRACK_INSET = 0.15

# A break between islands keeps the pair's gate pitch, at two fingers
ISLAND_GAP = 2 * STRIP + PAIR_L - 2 * END_STRIP
assert ISLAND_GAP >= ACT_SPACE

pair_width = (2 * island_width(DUMMIES, PAIR_L) + 2 * island_width(HALF, PAIR_L)
              + island_width(2 * HALF, PAIR_L) + 4 * ISLAND_GAP)
Y_PAIR = 0.0

# Row: pair, common-centroid A B B A of half devices, with dummies

dummy = (["vss"] * (DUMMIES + 1), ["vss"] * DUMMIES)
a_left = (alternate("dp", "tail", HALF), ["gp"] * HALF)
b_both = (alternate("dn", "tail", 2 * HALF), ["gn"] * 2 * HALF)
a_right = (alternate("tail", "dp", HALF), ["gp"] * HALF)
pair = Row(-pair_width / 2, Y_PAIR, FINGER_W, PAIR_L,
           [dummy, a_left, b_both, a_right, dummy], ISLAND_GAP)

pair_tail_y = Y_PAIR + TRACK_INSET + TRACK / 2
pair_drain_y = Y_PAIR + FINGER_W - TRACK_INSET - TRACK / 2
tail_track = wire_width(TAIL_MA / 2, 2, TRACK)
metal(2, pair.spans[1][0], pair_tail_y - tail_track / 2, pair.spans[3][1],
      pair_tail_y + tail_track / 2)
pair.via_strips("tail", pair_tail_y)
for island in (1, 2, 3):
    start, end = pair.spans[island]
    metal(2, start, pair_drain_y - TRACK / 2, end, pair_drain_y + TRACK / 2)
pair.via_strips("dp", pair_drain_y)
pair.via_strips("dn", pair_drain_y)

# pair gates: gn on its strap, gp one track lower
strap_y = {island: pair.strap(island) for island in range(5)}
GATE_TRACK = VIA_PAD
gn_y = strap_y[2]
metal(2, pair.spans[2][0], gn_y - GATE_TRACK / 2, pair.spans[2][1], gn_y + GATE_TRACK / 2)
gn_taps = [centre for i, (centre, _) in enumerate(pair.gates[2])
           if 2 in (i % 4, (2 * HALF - 1 - i) % 4)]
for centre in gn_taps:
    vias(1, centre, gn_y, below=False)
gp_y = gn_y - VIA_PAD - MX_SPACE
metal(2, pair.centre(1), gp_y - GATE_TRACK / 2, pair.centre(3), gp_y + GATE_TRACK / 2)
for island in (1, 3):
    xc = pair.centre(island)
    metal(1, xc - SD_METAL / 2, gp_y - VIA_PAD / 2, xc + SD_METAL / 2, gn_y)
    vias(1, xc, gp_y)

# pair dummies: one Metal1 block down to the rail below
pair_rail_y = gp_y - VIA_PAD / 2 - space(RAIL, 1) - RAIL / 2
for island in (0, 4):
    start, end = pair.spans[island]
    metal(1, start, pair_rail_y, end, pair.y1 - 0.02)

# Row: tail mirror. Each side of the axis holds half the fingers of each part,
# spread evenly from the dummy inwards and mirrored on the other side, with
# the references xref and xregref side by side at the centre.

half = spread("nbias", "nreg", FIXED_UNITS, REGULATED_UNITS)
left = chain([("vss", ("vss", "vss"))] + [(net, ("vss", "tail")) for net in half])
right = [(strips[::-1], gates[::-1]) for strips, gates in reversed(left)]
references = (["vss", "nbias", "vss", "nreg", "vss"], ["nbias", "nbias", "nreg", "nreg"])
tail_islands = abut(left + [references] + right)
tail_width = (sum(island_width(len(gates), TAIL_L) for _, gates in tail_islands)
              + (len(tail_islands) - 1) * ISLAND_GAP)

# The rail above keeps its Metal1 space to the drain strips and its pSD space
# to the gates, and clears the dummies' gate contacts.
Y_TAIL = snap(pair_rail_y - RAIL / 2 - space(RAIL, 1) - TAIL_FINGER_W - 0.03)
assert pair_rail_y - TAP_ACTIV / 2 - TAP_PSD_ENCLOSURE >= Y_TAIL + TAIL_FINGER_W + PSD_GATE_SPACE
mirror = Row(-tail_width / 2, Y_TAIL, TAIL_FINGER_W, TAIL_L, tail_islands, ISLAND_GAP)

mirror_tail_y = mirror.y1 - TRACK_INSET - TRACK / 2
metal(2, mirror.spans[0][0], mirror_tail_y - tail_track / 2, mirror.spans[-1][1],
      mirror_tail_y + tail_track / 2)
mirror.via_strips("tail", mirror_tail_y)

# mirror gates: the dummies tie to vss above, every other gate is contacted
# below, on the nbias track or one track lower on nreg
mirror_gates = [gate for gates in mirror.gates for gate in gates]
reference_gates = mirror_gates[len(half) + 1:len(half) + 5]
part_gates = [gate for gate in mirror_gates[1:-1] if gate not in reference_gates]
nbias_y = mirror.y0 + 0.02 - M1_SPACE - VIA_PAD / 2
nreg_y = nbias_y - VIA_PAD - MX_SPACE
for centre, net in part_gates:
    mirror.finger(centre, nbias_y - CONT_SIZE / 2 - CONT_ENCLOSURE, mirror.y0)
    cut(CONT, centre, nbias_y, CONT_SIZE)
    y = nreg_y if net == "nreg" else nbias_y
    metal(1, centre - STRAP_METAL / 2, y, centre + STRAP_METAL / 2, nbias_y + STRAP_METAL / 2)
    vias(1, centre, y)

# references: each pair of fingers on its own strap, with its drain strip
# brought down onto it
for gates, net in ((reference_gates[:2], "nbias"), (reference_gates[2:], "nreg")):
    mirror.strap(0, gates=gates, yc=nbias_y)
    y = nreg_y if net == "nreg" else nbias_y
    mirror.strip_metal(net, y, mirror.y0 + 0.1)
    (drain_x,) = mirror.strip_x(net)
    vias(1, drain_x, y)

mirror.strip_metal("vss", mirror.y0 + 0.02, pair_rail_y)
for centre, _ in (mirror_gates[0], mirror_gates[-1]):
    yc = mirror.y1 + POLY_CONT_ACT_SPACE + 0.02 + CONT_SIZE / 2
    mirror.finger(centre, mirror.y1, yc + CONT_SIZE / 2 + CONT_ENCLOSURE)
    cut(CONT, centre, yc, CONT_SIZE)
    reach = TAIL_L / 2 + CONT_GATE_SPACE + CONT_SIZE
    metal(1, centre - reach, yc - CONT_SIZE / 2 - 0.05, centre + reach, pair_rail_y)

# tail node: the pair's tail track down to the mirror's, at the axis, with
# twice the cuts that the rule asks for
TAIL_VIAS = (math.ceil(cuts(2 * TAIL_MA) / 2), 2)
tail_m3 = wire_width(TAIL_MA, 3, TAIL_VIAS[0] * (VIA_SIZE + VIA_SPACE) - VIA_SPACE
                     + VIA_PAD - VIA_SIZE)
pad_half = ((TAIL_VIAS[1] - 1) * (VIA_SIZE + VIA_SPACE) + VIA_PAD) / 2
pair_tail_pad = pair_tail_y - tail_track / 2 + pad_half
mirror_tail_pad = mirror_tail_y + tail_track / 2 - pad_half
vias(2, 0, pair_tail_pad, *TAIL_VIAS)
vias(2, 0, mirror_tail_pad, *TAIL_VIAS)
metal(3, -tail_m3 / 2, mirror_tail_pad - pad_half, tail_m3 / 2, pair_tail_pad + pad_half)

# The benches probe the tail by name, and an extraction that names nets from
# labels needs one on it. Text alone, so it is no port.
top.add(gdstk.Label("tail", (0, (mirror_tail_pad + pair_tail_pad) / 2), layer=TEXT[3][0],
                    texttype=TEXT[3][1]))

# Row: switches and divider. The rppd units sit 0.31 um (EXTBlock to pSD)
# below the rail's pSD, and the finger rows 1 um above their bodies.

RES_W = 1.0
RES_L = 4.0
# dummy, rt1, rt2, rb1 to rb7, dummy; each unit's nets bottom and top
DIVIDER = [("vss", "vss"), ("vtop", "nt1"), ("vb", "nt1"), ("vb", "nb1"), ("nb2", "nb1"),
           ("nb2", "nb3"), ("nb4", "nb3"), ("nb4", "nb5"), ("nb6", "nb5"), ("nb6", "vss"),
           ("vss", "vss")]

band_rail_y = nreg_y - VIA_PAD / 2 - space(RAIL, 1) - RAIL / 2
Y_RES = snap(min(band_rail_y - TAP_ACTIV / 2 - TAP_PSD_ENCLOSURE - EXT_PSD_SPACE - RES_IMPLANT
                 - RES_L - 0.05,
                 band_rail_y - RAIL / 2 - space(RAIL, 1) - RES_HEAD_METAL[1] - RES_L))
Y_SWITCH = Y_RES + 1.0
CLAMP_W = 1.0
SWITCH_GAP = 0.60
WELL_GAP = 1.00
TAP_W = 0.50

divider_width = len(DIVIDER) * RES_W + (len(DIVIDER) - 1) * RES_GAP
band_width = (island_width(2, SWITCH_L) + SWITCH_GAP + island_width(2, SWITCH_L) + WELL_GAP
              + 2 * island_width(4, SWITCH_L)
              + 2 * SWITCH_GAP + TAP_W + NWELL_TAP_ENCLOSURE + WELL_GAP + RES_SALBLOCK
              + divider_width)
x = -band_width / 2
clamp = Row(x, Y_SWITCH, CLAMP_W, SWITCH_L, [(["nreg", "vss", "nbias"], ["enb", "enb"])],
            ISLAND_GAP)
(nreg_x,) = clamp.strip_x("nreg")
(nbias_x,) = clamp.strip_x("nbias")
nreg_riser_x = nreg_x - 2.0
x = clamp.x1 + SWITCH_GAP
nswitch = Row(x, Y_SWITCH, FINGER_W, SWITCH_L, [(["iref", "nbias", "iref"], ["en", "en"])],
              ISLAND_GAP)
x = nswitch.x1 + WELL_GAP
pswitch = Row(x, Y_SWITCH, FINGER_W, SWITCH_L,
              [(alternate("iref", "nbias", 4), ["enb"] * 4),
               (alternate("vdd", "vtop", 4), ["enb"] * 4)], SWITCH_GAP, pmos=True)
tap_x0 = pswitch.x1 + SWITCH_GAP
box(ACTIV, tap_x0, Y_SWITCH, tap_x0 + TAP_W, Y_SWITCH + FINGER_W)
contact_column(tap_x0 + TAP_W / 2, Y_SWITCH, Y_SWITCH + FINGER_W)
metal(1, tap_x0 + TAP_W / 2 - SD_METAL / 2, Y_SWITCH + 0.02, tap_x0 + TAP_W / 2 + SD_METAL / 2,
      Y_SWITCH + FINGER_W - 0.02)
well_x1 = tap_x0 + TAP_W + NWELL_TAP_ENCLOSURE
box(NWELL, pswitch.spans[0][0] - NWELL_ENCLOSURE, Y_SWITCH - NWELL_ENCLOSURE, well_x1,
    Y_SWITCH + FINGER_W + NWELL_ENCLOSURE)

# divider units side by side, joined head to head
res_x0 = well_x1 + WELL_GAP + RES_SALBLOCK
res_x = [res_x0 + i * (RES_W + RES_GAP) for i in range(len(DIVIDER))]
res_x1 = res_x[-1] + RES_W
for layer in (EXTBLOCK, PSD):
    box(layer, res_x0 - RES_SALBLOCK, Y_RES - RES_IMPLANT, res_x1 + RES_SALBLOCK,
        Y_RES + RES_L + RES_IMPLANT)
box(SALBLOCK, res_x0 - RES_SALBLOCK, Y_RES, res_x1 + RES_SALBLOCK, Y_RES + RES_L)
head_y = {}
for xr in res_x:
    head_y = draw.resistor(xr, Y_RES, RES_W, RES_L)
for i in range(len(DIVIDER) - 1):
    for bottom, end in ((True, 0), (False, 1)):
        if DIVIDER[i][end] == DIVIDER[i + 1][end] and DIVIDER[i][end] != "vss":
            metal(1, res_x[i] + 0.5, head_y[bottom] - 0.15, res_x[i + 1] + 0.5,
                  head_y[bottom] + 0.15)

# switch tracks over the fingers
BAND_TRACK = VIA_PAD
band_tracks = {"iref": Y_SWITCH + 0.34, "nbias": Y_SWITCH + 1.0, "vtop": Y_SWITCH + 1.0,
               "vdd": Y_SWITCH + 1.66, "nreg": Y_SWITCH + 0.34}
clamp.strip_metal("nbias", Y_SWITCH + 0.02, band_tracks["nbias"] + VIA_PAD / 2)
clamp.via_strips("nbias", band_tracks["nbias"])
clamp.strip_metal("vss", Y_SWITCH + 0.02, band_rail_y)
y = band_tracks["nreg"]
vias(1, nreg_x, y, below=False)
metal(2, nreg_riser_x - BAND_TRACK / 2, y - BAND_TRACK / 2, nreg_x + BAND_TRACK / 2,
      y + BAND_TRACK / 2)
for row in (nswitch, pswitch):
    for net in ("iref", "nbias", "vdd", "vtop"):
        row.via_strips(net, band_tracks[net])
y = band_tracks["iref"]
metal(2, nswitch.spans[0][0], y - BAND_TRACK / 2, pswitch.spans[0][1], y + BAND_TRACK / 2)
y = band_tracks["nbias"]
metal(2, nbias_x - BAND_TRACK / 2, y - BAND_TRACK / 2, pswitch.spans[0][1], y + BAND_TRACK / 2)
vtop_x = res_x[1] + RES_W / 2
metal(2, pswitch.spans[1][0], y - BAND_TRACK / 2, vtop_x + BAND_TRACK / 2, y + BAND_TRACK / 2)
metal(2, vtop_x - BAND_TRACK / 2, head_y[True], vtop_x + BAND_TRACK / 2, y)
vias(1, vtop_x, head_y[True])
y = band_tracks["vdd"]
tap_xc = tap_x0 + TAP_W / 2
metal(2, pswitch.spans[1][0], y - BAND_TRACK / 2, tap_xc + VIA_PAD / 2, y + BAND_TRACK / 2)
vias(1, tap_xc, y)

# switch gates: en on its own strap, enb one track lower
switch_strap_y = clamp.strap(0)
nswitch.strap(0)
pswitch.strap(0)
pswitch.strap(1)
enb_y = switch_strap_y - VIA_PAD / 2 - MX_SPACE - VIA_PAD / 2
metal(2, clamp.centre(0), enb_y - BAND_TRACK / 2, pswitch.centre(1), enb_y + BAND_TRACK / 2)
for row, island in ((clamp, 0), (pswitch, 0), (pswitch, 1)):
    xc = row.centre(island)
    metal(1, xc - SD_METAL / 2, enb_y - VIA_PAD / 2, xc + SD_METAL / 2, switch_strap_y)
    vias(1, xc, enb_y)

# mirror gate tracks, out over the clamp's risers
track_x0 = min(mirror.spans[0][0], nreg_riser_x - VIA_PAD / 2)
track_x1 = mirror.spans[-1][1]
for y in (nbias_y, nreg_y):
    metal(2, track_x0, y - VIA_PAD / 2, track_x1, y + VIA_PAD / 2)

# divider ends: vb out to the right, dummies and the bottom unit to vss
vb_x = max(pair_width / 2, res_x1 + RES_SALBLOCK) + 1.0
vb_join = (res_x[2] + res_x[3] + RES_W) / 2
vias(1, vb_join, head_y[True])
metal(2, vb_join, head_y[True] - BAND_TRACK / 2, vb_x, head_y[True] + BAND_TRACK / 2)
bottom_rail_y = snap(min(Y_RES - RES_IMPLANT - EXT_PSD_SPACE - TAP_PSD_ENCLOSURE
                         - TAP_ACTIV / 2,
                         Y_RES - RES_HEAD_METAL[1] - space(RAIL, 1) - RAIL / 2,
                         enb_y - VIA_PAD / 2 - space(RAIL, 1) - RAIL / 2))
for i in (0, len(DIVIDER) - 1):
    metal(1, res_x[i] + 0.02, bottom_rail_y, res_x[i] + RES_W - 0.02, band_rail_y)
metal(1, res_x[-2] + 0.02, head_y[False], res_x[-2] + RES_W - 0.02, band_rail_y)

# Substrate ring and rails

top_rail_y = snap(pair.y1 + PSD_GATE_SPACE + TAP_PSD_ENCLOSURE + RAIL / 2)
ring_x = snap(tail_width / 2 + 0.8 + RAIL / 2)
# A tap rail above and below every row, and the rows are a few um tall, so
# every N+ area is far inside LATCHUP_TAP_DISTANCE of a tie.
rails = (bottom_rail_y, band_rail_y, pair_rail_y, top_rail_y)
for yc in rails:
    ptap_rail(-ring_x + TAP_ACTIV / 2, ring_x - TAP_ACTIV / 2, yc)
for xc in (-ring_x, ring_x):
    ptap_column(xc, rails)

# Tank nets up to Metal5 pads at the top edge

PAD_W = 1.6
PAD_X = {"gp": -5.0, "dp": -2.0, "dn": 2.0, "gn": 5.0}
DRAIN_M3 = wire_width(SIDE_PEAK_MA, 3, 1.0)
SIGNAL_M3 = 0.5
dp_bus_y = top_rail_y + RAIL / 2 + 1.0
stack_y = dp_bus_y + DRAIN_M3 / 2 + space(DRAIN_M3, 4) + VIA_PAD
Y_TOP = snap(stack_y + 3.0)
risers = {  # net: (x, start y)
    "gp": (PAD_X["gp"], gp_y),
    "gn": (min(gn_taps, key=lambda x: abs(x - PAD_X["gn"])), gn_y),
    "vb": (vb_x, head_y[True]),
}
for net, (xc, y0) in risers.items():
    vias(2, xc, y0)
    metal(3, xc - SIGNAL_M3 / 2, y0 - VIA_PAD / 2, xc + SIGNAL_M3 / 2, stack_y + VIA_PAD / 2)
    stack(xc, stack_y, 3, 5)
    pin(5, net, xc - PAD_W / 2, stack_y - VIA_PAD / 2, xc + PAD_W / 2, Y_TOP)

# dn leaves its track at the island's centre, so that neither half of the
# track carries more than half the side's current, and jogs over to its pad
# above the pair
dn_cuts = cuts(SIDE_PEAK_MA)
dn_x = PAD_X["dn"]
vias(2, 0, pair_drain_y, dn_cuts)
metal(3, -DRAIN_M3 / 2, pair_drain_y - VIA_PAD / 2, DRAIN_M3 / 2, top_rail_y + DRAIN_M3 / 2)
metal(3, -DRAIN_M3 / 2, top_rail_y - DRAIN_M3 / 2, dn_x + DRAIN_M3 / 2, top_rail_y + DRAIN_M3 / 2)
metal(3, dn_x - DRAIN_M3 / 2, top_rail_y, dn_x + DRAIN_M3 / 2, stack_y + VIA_PAD / 2)
stack(dn_x, stack_y, 3, 5, dn_cuts)
pin(5, "dn", dn_x - PAD_W / 2, stack_y - VIA_PAD / 2, dn_x + PAD_W / 2, Y_TOP)

# dp: each half device up to the Metal4 bus, which carries the side to its pad
drain_x = [pair.centre(1), pair.centre(3)]
half_cuts = math.ceil(cuts(SIDE_PEAK_MA / 2) / 2)
for xc in drain_x:
    vias(2, xc, pair_drain_y, cuts(SIDE_PEAK_MA / 2), 1)
    metal(3, xc - DRAIN_M3 / 2, pair_drain_y - VIA_PAD / 2, xc + DRAIN_M3 / 2,
          dp_bus_y + DRAIN_M3 / 2)
    vias(3, xc, dp_bus_y, half_cuts, 2)
metal(4, drain_x[0] - DRAIN_M3 / 2, dp_bus_y - DRAIN_M3 / 2, drain_x[1] + DRAIN_M3 / 2,
      dp_bus_y + DRAIN_M3 / 2)
vias(4, PAD_X["dp"], dp_bus_y, math.ceil(cuts(SIDE_PEAK_MA) / 2), 2)
pin(5, "dp", PAD_X["dp"] - PAD_W / 2, dp_bus_y - DRAIN_M3 / 2, PAD_X["dp"] + PAD_W / 2, Y_TOP)

# Other ports down to Metal3 pins at the bottom edge

Y_BOTTOM = snap(bottom_rail_y - RAIL / 2 - 1.5)
PIN_H = 0.8
vias(1, nswitch.centre(0), switch_strap_y, below=False)
sinks = {  # net: (x, start y)
    "nbias": (nbias_x, nbias_y),
    "nreg": (nreg_riser_x, nreg_y),
    "en": (nswitch.centre(0), switch_strap_y),
    "iref": ((nswitch.x1 + pswitch.spans[0][0]) / 2, band_tracks["iref"]),
    "enb": (pswitch.centre(0), enb_y),
    "vdd": (tap_xc, band_tracks["vdd"]),
}
vias(2, nbias_x, band_tracks["nbias"])
vias(2, nreg_riser_x, band_tracks["nreg"])
for net, (xc, y0) in sinks.items():
    vias(2, xc, y0)
    metal(3, xc - SIGNAL_M3 / 2, Y_BOTTOM, xc + SIGNAL_M3 / 2, y0 + VIA_PAD / 2)
    pin(3, net, xc - SIGNAL_M3 / 2, Y_BOTTOM, xc + SIGNAL_M3 / 2, Y_BOTTOM + PIN_H)
# vss leaves at the axis, so that each side of the ring carries half the supply
vss_x = 0.0
vss_m3 = wire_width(SUPPLY_MA, 3, 1.2)
stack(vss_x, bottom_rail_y, 1, 3, math.ceil(cuts(SUPPLY_MA) / 2), 2)
metal(3, vss_x - vss_m3 / 2, Y_BOTTOM, vss_x + vss_m3 / 2, bottom_rail_y)
pin(3, "vss", vss_x - vss_m3 / 2, Y_BOTTOM, vss_x + vss_m3 / 2, Y_BOTTOM + PIN_H)

# Move the lower-left corner to the origin and write

(x0, y0), _ = top.bounding_box()
for shape in top.polygons:
    shape.translate(-snap(x0), -snap(y0))
for label in top.labels:
    label.origin = (label.origin[0] - snap(x0), label.origin[1] - snap(y0))
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
lib.write_gds(OUT)
(x0, y0), (x1, y1) = top.bounding_box()
print(f"core: {x1 - x0:.2f} x {y1 - y0:.2f} um")
