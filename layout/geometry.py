"""Layers, rules and drawing primitives shared by the block layout scripts."""

import math

import gdstk

GRID = 0.005

# Layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
MIM = (36, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

# Front-end rules (SG13G2 Open Source Layout Rules, Sections 5.1 to 5.15 and 7.2)
GATE_ENDCAP = 0.18
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_ENCLOSURE = 0.07
CONT_GATE_SPACE = 0.11
PSD_ACT_ENCLOSURE = 0.18
PSD_GATE_ENCLOSURE = 0.30
TAP_PSD_ENCLOSURE = 0.03
NWELL_ENCLOSURE = 0.31
NWELL_TAP_ENCLOSURE = 0.24

# Metal and via rules (Sections 5.16 to 5.25)
M1_SPACE = 0.18
MX_SPACE = 0.21
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_PAD = 0.38  # 0.1444 um2, just above the minimum area of Metal2 to Metal5

# rppd unit as the kit's PCell draws it: gap between bodies, head length,
# contact bar, head metal and the implant and salicide-block margins
RES_GAP = 0.40
RES_HEAD = 0.43
RES_BAR = (0.20, 0.36)
RES_HEAD_METAL = (0.13, 0.43)
RES_IMPLANT = 0.61
RES_SALBLOCK = 0.20


def snap(value, up=False):
    steps = value / GRID
    return (math.ceil(steps - 1e-6) if up else round(steps)) * GRID


class Drawing:
    """Rectangles, cuts and ports on one cell, every edge on the grid."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.box(METAL[level], x0, y0, x1, y1)

    def cut(self, layer, x, y, size):
        """A square cut centred on the grid point nearest (x, y)."""
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, level, name, x0, y0, x1, y1):
        """A port: Magic takes it from the pin layer, the kit's KLayout LVS from text."""
        self.metal(level, x0, y0, x1, y1)
        self.box(PIN[level], x0, y0, x1, y1)
        for layer, texttype in (PIN[level], TEXT[level]):
            self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer,
                                      texttype=texttype))

    def resistor(self, x, y, width, length):
        """An rppd body with its two heads; returns the heads' metal centres, bottom first."""
        self.box(POLYRES, x, y, x + width, y + length)
        heads = {}
        for bottom, edge in ((True, y), (False, y + length)):
            sign = -1 if bottom else 1
            self.box(GATPOLY, x, edge, x + width, edge + sign * RES_HEAD)
            self.box(CONT, x + CONT_ENCLOSURE, edge + sign * RES_BAR[0], x + width - CONT_ENCLOSURE,
                     edge + sign * RES_BAR[1])
            self.metal(1, x + 0.02, edge + sign * RES_HEAD_METAL[0], x + width - 0.02,
                       edge + sign * RES_HEAD_METAL[1])
            heads[bottom] = edge + sign * sum(RES_HEAD_METAL) / 2
        return heads
