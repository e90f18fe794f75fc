#!/usr/bin/env python3
# ============================================================================
# ota.py  layout of the hold amplifier, flat cell ota
# ============================================================================
import os
import sys

import gdstk

# ============================================================================
# Device sizes
# ============================================================================
# W is the total width over nf fingers, as in netlist/ota.spice.
#    name       type       W    L       nf drain    gate     source   body
MOS = {
    "CM1.XM1": ("p",      12,   0.8,   3, "CTAIL", "VBP1",  "VDD",   "VDD"),
    "CM1.XM2": ("pl",     40,  0.35,   8, "VSS",   "XP",    "CTAIL", "CTAIL"),
    "CM1.XM3": ("pl",     40,  0.35,   8, "VSS",   "XN",    "CTAIL", "CTAIL"),
    "CM1.XM4": ("pl",     20,  0.35,   4, "CMFS",  "VREFX", "CTAIL", "CTAIL"),
    "CM1.XM5": ("pl",     20,  0.35,   4, "CMFS",  "VREFX", "CTAIL", "CTAIL"),
    "CM1.XM7": ("n",       8,     1,   1, "DS",    "CMFS",  "VSS",   "VSS"),
    "XMB":     ("n",     4.7,     1,   1, "IBIAS", "IBIAS", "VSS",   "VSS"),
    "XMB1":    ("n",       8,     1,   2, "VBP1",  "IBIAS", "VSS",   "VSS"),
    "XMB2":    ("n",       8,     1,   2, "VBPC",  "IBIAS", "VSS",   "VSS"),
    "XMB5":    ("p",       8,   0.8,   2, "DP1",   "VBP1",  "VDD",   "VDD"),
    "XMB6":    ("p",       8,   0.8,   2, "VBT",   "VBP1",  "VDD",   "VDD"),
    "XMB7":    ("p",       8,   0.8,   2, "VBNC",  "VBP1",  "VDD",   "VDD"),
    "XMB19":   ("p",       8,   0.8,   2, "VTC",   "VBP1",  "VDD",   "VDD"),
    "XMB13":   ("p",       8,   0.8,   2, "VREFX", "VBP1",  "VDD",   "VDD"),
    "XMB21":   ("p",       8,   0.8,   2, "VBT2",  "VBP1",  "VDD",   "VDD"),
    "XMB8":    ("n",      36,   0.5,   4, "DT",    "VBT",   "VSS",   "VSS"),
    "XMB8C":   ("nl",     40,   0.5,   4, "VBT",   "VTC",   "DT",    "VSS"),
    "XMB20":   ("nl",      8,   0.5,   1, "VTC",   "VTC",   "NTC",   "VSS"),
    "XMB9":    ("pl",     16,   0.5,   2, "VBPC",  "VBPC",  "NPC",   "VDD"),
    "XMB10":   ("nl",     10,  0.15,   2, "VBNC",  "VBNC",  "NNC",   "VSS"),
    "XMB14":   ("nl",     10,  0.35,   4, "VREFX", "VREFX", "NRX",   "VSS"),
    "XMB22":   ("n",      12,   0.5,   2, "DT2",   "VBT2",  "VSS",   "VSS"),
    "XMB23":   ("n",       5,     2,   2, "VBN2",  "VBN2",  "VSS",   "VSS"),
    "XMB24":   ("p",       8,   0.8,   2, "VBN2",  "VBP1",  "VDD",   "VDD"),
    "XMB4":    ("n",    15.6,   0.5,   2, "VBCM",  "VBT2",  "VSS",   "VSS"),
    "XMB12":   ("p",     9.2,   0.5,   2, "DCM",   "VBCM",  "VDD",   "VDD"),
    "XMB15":   ("p",     9.2,   0.5,   2, "DCM",   "VBCM",  "VDD",   "VDD"),
    "XM1":     ("nl",    128,  0.15,  32, "FA",    "INP",   "TAIL",  "TAIL"),
    "XM2":     ("nl",    128,  0.15,  32, "FB",    "INN",   "TAIL",  "TAIL"),
    "XM3":     ("n",     900,   0.5, 100, "TB",    "VBT",   "VSS",   "VSS"),
    "XM3C":    ("nl",    750,   0.5,  75, "TAIL",  "VTC",   "TB",    "VSS"),
    "XM4":     ("p",     350,   0.8,  35, "FA",    "VBP1",  "VDD",   "VDD"),
    "XM5":     ("p",     350,   0.8,  35, "FB",    "VBP1",  "VDD",   "VDD"),
    "XM6":     ("pl",    650,   0.5,  65, "XP",    "VBPC",  "FA",    "VDD"),
    "XM7":     ("pl",    650,   0.5,  65, "XN",    "VBPC",  "FB",    "VDD"),
    "XM8":     ("nl",    375,  0.15,  75, "XP",    "VBNC",  "SP",    "VSS"),
    "XM9":     ("nl",    375,  0.15,  75, "XN",    "VBNC",  "SN",    "VSS"),
    "XM10":    ("n",      50,     2,   5, "SP",    "VBN2",  "VSS",   "VSS"),
    "XM11":    ("n",      50,     2,   5, "SN",    "VBN2",  "VSS",   "VSS"),
    "XM12":    ("n",      50,     2,   5, "SP",    "VBN2",  "VSS",   "VSS"),
    "XM13":    ("n",      50,     2,   5, "SN",    "VBN2",  "VSS",   "VSS"),
    "XM22":    ("n",      48,     1,   6, "SP",    "CMFS",  "VSS",   "VSS"),
    "XM23":    ("n",      48,     1,   6, "SN",    "CMFS",  "VSS",   "VSS"),
    "XM14":    ("nl",     96,  0.15,  12, "XP",    "P1E",   "XN",    "WR1"),
    "XMW1":    ("nl",      1,  0.15,   1, "WR1",   "P1E",   "XP",    "WR1"),
    "XMW2":    ("nl",      1,  0.15,   1, "WR1",   "P1E",   "XN",    "WR1"),
    "XMW3":    ("p",       1,  0.15,   1, "VSS",   "P1E",   "WR1",   "VDD"),
    "XM15":    ("nl",    150,  0.35,  60, "OUTP",  "XP",    "S2",    "VSS"),
    "XM16":    ("nl",    150,  0.35,  60, "OUTN",  "XN",    "S2",    "VSS"),
    "XM21":    ("n",     420,   0.5,  42, "S2",    "VBT2",  "VSS",   "VSS"),
    "XM17":    ("p",     110,   0.5,  22, "OUTP",  "CMC",   "VDD",   "VDD"),
    "XM18":    ("p",     110,   0.5,  22, "OUTN",  "CMC",   "VDD",   "VDD"),
    "XM19":    ("p",     110,   0.5,  22, "OUTP",  "CMC",   "VDD",   "VDD"),
    "XM20":    ("p",     110,   0.5,  22, "OUTN",  "CMC",   "VDD",   "VDD"),
}

# res_high_po, w = 0.35 um; the third terminal is the substrate (VSS)
#    name         l    end a   end b
RES = {
    "CM1.XR1": ( 2.5, "CMFS", "DS"),
    "XRB1":    ( 9.5, "VDD",  "NPC"),
    "XRB2":    (  12, "NNC",  "VSS"),
    "XRB4":    (4.75, "DCM",  "VBCM"),
    "XRB5":    (  10, "DP1",  "VBP1"),
    "XRB7":    ( 1.2, "NTC",  "VSS"),
    "XRB8":    ( 4.6, "NRX",  "VSS"),
    "XRB9":    ( 5.5, "VBT2", "DT2"),
}

# cap_mim_m3_1, square; the top plate is the first net
#    name       side  top   bottom
MIM = {
    "XCC2P1": (22.2, "SP", "OUTP"),
    "XCC2P2": (22.2, "SP", "OUTP"),
    "XCC2P3": (22.2, "SP", "OUTP"),
    "XCC2P4": (22.2, "SP", "OUTP"),
    "XCC2P5": (22.2, "SP", "OUTP"),
    "XCC2P6": (22.2, "SP", "OUTP"),
    "XCC2N1": (22.2, "SN", "OUTN"),
    "XCC2N2": (22.2, "SN", "OUTN"),
    "XCC2N3": (22.2, "SN", "OUTN"),
    "XCC2N4": (22.2, "SN", "OUTN"),
    "XCC2N5": (22.2, "SN", "OUTN"),
    "XCC2N6": (22.2, "SN", "OUTN"),
    "XCC1P":  (11.0, "XP", "OUTP"),
    "XCC1N":  (11.0, "XN", "OUTN"),
}

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CMC", "VBCM", "IBIAS", "P1E"]

# ============================================================================
# Floorplan
# ============================================================================
# Rows from the bottom. Each row is centred on the axis x = 0, the P side
# (XP, FA, SP, OUTP) is on the left and the N side on the right. An entry
# is a device name, a mirrored device, one of several parts of a device
# (odd parts mirrored), devices interdigitated two fingers a letter on
# their common source with dummy fingers at both ends, or an isolated p-well
# around a list of these. CTAIL is the tail of ota_cm1.
#   type  ring     entries; pair and quad: names, pattern, dummies a side
ROWS = [
    ("n",     "VSS",   ["XMB23", "XMB22", "XMB4", "XMB8", "XMB8C", "XMB",
                        "XMB1", "XRB7", "XRB8", "CM1.XR1", "XRB4", "XRB1",
                        "XRB9", "XRB5", "XRB2", "XMB2", "XMB20", "XMB10",
                        "XMB14", "CM1.XM7"]),
    ("n",     "VSS",   [("part", "XM21", 0, 2), "XM3", ("part", "XM21", 1, 2)]),
    ("n",     "VSS",   ["XM22", "XM3C", ("mirror", "XM23")]),
    ("n",     "VSS",   ["XM10", "XM12",
                        ("iso", "TAIL",
                         [("pair", ["XM1", "XM2"], "ABBA", 2)]),
                        ("mirror", "XM13"), ("mirror", "XM11")]),
    ("n",     "VSS",   ["XM8", ("mirror", "XM9")]),
    ("n",     "VSS",   ["XM15",
                        ("iso", "WR1", [("mirror", "XMW1"), "XM14", "XMW2"]),
                        ("mirror", "XM16")]),
    ("p",     "VDD",   ["XM17", "XM19", "XMW3", ("mirror", "XM20"),
                        ("mirror", "XM18")]),
    ("p",     "VDD",   ["XM6", ("mirror", "XM7")]),
    ("p",     "VDD",   ["XM4", ("mirror", "XM5")]),
    ("p",     "VDD",   ["XMB5", "XMB6", "XMB7", "XMB19", "XMB13", "CM1.XM1",
                        "XMB21", "XMB24", "XMB12", "XMB15", "XMB9"]),
    ("p",     "CTAIL", [("quad", ["CM1.XM2", "CM1.XM3", "CM1.XM4",
                                  "CM1.XM5"], "ABCDBAABDCBA", 1)]),
]

# Vertical spines (metal 3). Centre nets sit on slots around the axis in
# this order, side nets on the P side and mirrored on the N side.
CENTRE = ["VSS", "VDD", "CTAIL", "INP", "INN", "TAIL", "S2", "TB", "VBT",
          "VTC", "VBT2", "VBN2", "CMFS", "VBNC", "VBPC", "VBP1", "CMC",
          "P1E", "IBIAS", "VBCM", "VREFX", "DS", "DT", "DT2",
          "NTC", "NPC", "NNC", "NRX", "DP1", "DCM", "WR1"]
SIDE = [("SP", "SN"), ("XP", "XN"), ("FA", "FB")]

# Nets of a pair take mirrored spines and one track level in every zone.
PAIRS = SIDE + [("OUTP", "OUTN"), ("INP", "INN")]
PARTNER = {right: left for left, right in PAIRS}

# The MIM columns stand beside the rows from this one up.
MIM_ROW = 2

# ============================================================================
# Layers and rules
# ============================================================================
L = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44), "m3label": (70, 5), "m3pin": (70, 16),
}

SD = 0.30          # contact column between gates
TRACK = 0.30       # metal 2 track width
PITCH = 0.50       # metal 2 track pitch
SPINE = 0.40       # metal 3 spine width
SLOT = 0.80        # metal 3 spine pitch
RING = 0.41        # tap ring width
GAP = 1.00         # diffusion to diffusion between devices
ROWGAP = 2.00      # ring to ring between rows
RESPITCH = 1.20    # resistor to resistor
HEAD = 2.16        # resistor head beyond the res marker
CHANNEL = 1.60     # MIM metal 3 to the first side spine
ISO_MARGIN = 0.5 + RING + 0.6 + 1.5   # diffusion to the island's outer edge


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 > 0 and y1 - y0 > 0:
            layer_number, datatype = L[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1),
                                          layer=layer_number,
                                          datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.rect("m3pin", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        layer_number, texttype = L["m3label"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)),
                                  layer=layer_number, texttype=texttype))


def spread(start, stop, size, pitch):
    """Centres of cuts of one size in [start, stop] at no less than pitch."""
    count = int((stop - start - size) / pitch + 1e-9) + 1
    if count < 1:
        return []
    used = (count - 1) * pitch
    first = (start + stop) / 2 - used / 2
    return [first + index * pitch for index in range(count)]


# ============================================================================
# Devices
# ============================================================================
class Finger:
    """Fingers in one diffusion: a net for each column and each gate."""

    def __init__(self, kind, width, length, columns, gates):
        self.kind = kind
        self.width = width
        self.length = length
        self.columns = columns
        self.gates = gates
        self.size = len(columns) * SD + len(gates) * length

    def column_x(self, x0, index):
        return x0 + index * (SD + self.length) + SD / 2

    def bars(self, x0):
        """Runs of neighbouring fingers on one gate net, as (x0, x1, net)."""
        runs = []
        for index, net in enumerate(self.gates):
            left = x0 + SD + index * (SD + self.length)
            right = left + self.length
            if runs and runs[-1][2] == net and runs[-1][3] == index - 1:
                runs[-1] = (runs[-1][0], right, net, index)
            else:
                runs.append((left, right, net, index))
        return [(left, right, net) for left, right, net, _ in runs]

    def risers(self, x0):
        """Metal 1 risers from the gate bars, as (x, net)."""
        places = []
        for left, right, net in self.bars(x0):
            left, right = bar_extent(left, right)
            if right - left < 4:
                places.append(((left + right) / 2, net))
            else:
                places += [(x, net) for x in
                           spread(left + 0.3, right - 0.3, 0.26, 4.0)]
        return places


def bar_extent(left, right):
    """A gate bar is at least wide enough for one poly contact."""
    centre = (left + right) / 2
    return min(left, centre - 0.225), max(right, centre + 0.225)


def draw_fingers(d, fingers, x0, y0):
    """Diffusion, gates, contacts and strips; returns strips and bar risers."""
    width, length = fingers.width, fingers.length
    y1 = y0 + width
    d.rect("diff", x0, y0, x0 + fingers.size, y1)
    implant = "nsdm" if fingers.kind[0] == "n" else "psdm"
    d.rect(implant, x0 - 0.125, y0 - 0.125, x0 + fingers.size + 0.125,
           y1 + 0.125)
    if fingers.kind.endswith("l"):
        d.rect("lvtn", x0 - 0.18, y0 - 0.31, x0 + fingers.size + 0.18,
               y1 + 0.2)

    strips = []
    licons = spread(y0 + 0.06, y1 - 0.06, 0.17, 0.34)
    li_bottom = licons[0] - 0.085 - 0.08
    li_top = licons[-1] + 0.085 + 0.08
    mcons = spread(li_bottom, li_top, 0.17, 0.36)
    for index, net in enumerate(fingers.columns):
        x = fingers.column_x(x0, index)
        for y in licons:
            d.square("licon", x, y, 0.17)
        d.rect("li", x - 0.085, li_bottom, x + 0.085, li_top)
        for y in mcons:
            d.square("mcon", x, y, 0.17)
        strips.append((x, net, mcons[-1] + 0.085 + 0.06))

    bar_y0 = y1 + 0.20
    bar_y1 = bar_y0 + 0.35
    risers = []
    for left, right, net in fingers.bars(x0):
        bar_left, bar_right = bar_extent(left, right)
        d.rect("poly", bar_left, bar_y0, bar_right, bar_y1)
        cuts = spread(bar_left + 0.05, bar_right - 0.05, 0.17, 0.34)
        for x in cuts:
            d.square("licon", x, (bar_y0 + bar_y1) / 2, 0.17)
        d.rect("li", cuts[0] - 0.165, bar_y0 + 0.09, cuts[-1] + 0.165,
               bar_y1 - 0.09)
    for x, net in fingers.risers(x0):
        d.square("mcon", x, (bar_y0 + bar_y1) / 2, 0.17)
        risers.append((x, net, bar_y0 + 0.09 - 0.06))
    d.rect("npc", x0 - 0.05, bar_y0 - 0.01, x0 + fingers.size + 0.05,
           bar_y1 + 0.01)
    for index in range(len(fingers.gates)):
        left = x0 + SD + index * (SD + length)
        d.rect("poly", left, y0 - 0.13, left + length, bar_y0 + 0.01)
    return strips, risers, (x0, y0 - 0.13, x0 + fingers.size, bar_y1)


def draw_tap_ring(d, box, kind, metal=True):
    """Tap ring of width RING around box; kind 'p' (psub) or 'n' (n-well).

    metal is True for metal 1 all round, False for none, or "sides"."""
    x0, y0, x1, y1 = box
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0 - RING, y0 - RING, x1 + RING, y0),
             (x0 - RING, y1, x1 + RING, y1 + RING),
             (x0 - RING, y0, x0, y1),
             (x1, y0, x1 + RING, y1)]
    for index, (a, b, c, e) in enumerate(sides):
        d.rect("tap", a, b, c, e)
        d.rect(implant, a - 0.125, b - 0.125, c + 0.125, e + 0.125)
        horizontal = index < 2
        if horizontal:
            ym = (b + e) / 2
            d.rect("li", a + 0.1, ym - 0.125, c - 0.1, ym + 0.125)
            for x in spread(a + 0.2, c - 0.2, 0.17, 0.6):
                d.square("licon", x, ym, 0.17)
                if metal is True:
                    d.square("mcon", x, ym, 0.17)
            if metal is True:
                d.rect("m1", a + 0.1, ym - 0.15, c - 0.1, ym + 0.15)
        else:
            xm = (a + c) / 2
            d.rect("li", xm - 0.125, b - RING / 2 - 0.125, xm + 0.125,
                   e + RING / 2 + 0.125)
            for y in spread(b + 0.3, e - 0.3, 0.17, 0.6):
                d.square("licon", xm, y, 0.17)
                if metal:
                    d.square("mcon", xm, y, 0.17)
            if metal:
                d.rect("m1", xm - 0.15, b - RING / 2 - 0.15, xm + 0.15,
                       e + RING / 2 + 0.15)
    return (y0 - RING / 2, y1 + RING / 2)


def draw_resistor(d, x, y0, length):
    """Vertical res_high_po, w = 0.35; returns both ends' metal 1 pads."""
    half = 0.175
    top = y0 + 2 * HEAD + length
    d.rect("poly", x - half, y0, x + half, top)
    d.rect("polyres", x - half, y0 + HEAD, x + half, y0 + HEAD + length)
    ends = []
    for start in (y0, top - HEAD):
        d.rect("licon", x - 0.095, start + 0.08, x + 0.095, start + 2.08)
        d.rect("li", x - 0.175, start + 0.0, x + 0.175, start + 2.16)
        cuts = spread(start + 0.08, start + 2.08, 0.17, 0.36)
        for y in cuts:
            d.square("mcon", x, y, 0.17)
        ends.append((cuts[0] - 0.145, cuts[-1] + 0.145))
    return ends


def draw_mim(d, x0, y0, side):
    """Top plate capm with metal 4 and via 3; the metal 3 plate is drawn apart."""
    d.rect("capm", x0, y0, x0 + side, y0 + side)
    d.rect("m4", x0, y0, x0 + side, y0 + side)
    for x in spread(x0 + 0.3, x0 + side - 0.3, 0.2, 2.0):
        for y in spread(y0 + 0.3, y0 + side - 0.3, 0.2, 2.0):
            d.square("via3", x, y, 0.2)


def via12(d, x, y):
    d.square("via", x, y, 0.15)
    d.rect("m1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    d.rect("m2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via23(d, x, y):
    d.square("via2", x, y, 0.2)
    d.rect("m2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)


def via34(d, x, y):
    d.square("via3", x, y, 0.2)


# ============================================================================
# Placement
# ============================================================================
def fingers_of(name, mirror=False):
    kind, width, length, count, drain, gate, source, _ = MOS[name]
    columns = [source if index % 2 == 0 else drain for index in range(count + 1)]
    if mirror:
        columns.reverse()
    return Finger(kind, width / count, length, columns, [gate] * count)


def interleave(names, pattern, dummies):
    """One diffusion on the common source, two fingers a letter of pattern.

    Dummy fingers at both ends have gate and drain on the source, so LVS
    drops them as shorted devices."""
    specs = [MOS[name] for name in names]
    widths = [spec[1] / (2 * pattern.count(chr(ord("A") + index)))
              for index, spec in enumerate(specs)]
    if max(widths) > 1.01 * min(widths):
        raise ValueError(f"{pattern} gives {names} unequal fingers")
    kind, _, length = specs[0][:3]
    source = specs[0][6]
    columns = [source] * (dummies + 1)
    gates = [source] * dummies
    for letter in pattern:
        _, _, _, _, drain, gate, _, _ = specs[ord(letter) - ord("A")]
        gates += [gate, gate]
        columns += [drain, source]
    columns += [source] * dummies
    gates += [source] * dummies
    return Finger(kind, widths[0], length, columns, gates)


def finger_entry(entry):
    if isinstance(entry, str):
        return fingers_of(entry)
    if entry[0] == "mirror":
        return fingers_of(entry[1], mirror=True)
    if entry[0] == "part":
        _, name, index, parts = entry
        kind, width, length, count, drain, gate, source, _ = MOS[name]
        share = count // parts + (index < count % parts)
        columns = [source if column % 2 == 0 else drain
                   for column in range(share + 1)]
        if index % 2:
            columns.reverse()
        return Finger(kind, width / count, length, columns, [gate] * share)
    # The finger count of each device is rounded up to fill whole patterns
    # and the finger width scaled to keep W, which LVS compares.
    names, pattern, dummies = entry[1], entry[2], entry[3]
    per_pattern = 2 * pattern.count("A")
    repeat = -(-MOS[names[0]][3] // per_pattern)
    return interleave(names, pattern * repeat, dummies)


def row_items(entries):
    """Finger arrays, resistors and islands of a row, left to right."""
    items = []
    for entry in entries:
        if isinstance(entry, str) and entry in RES:
            items.append(("res", entry))
        elif entry[0] == "iso":
            items.append(("iso", [finger_entry(inner) for inner in entry[2]],
                          entry[1]))
        else:
            items.append(("mos", finger_entry(entry)))
    return items


def item_width(item):
    if item[0] == "res":
        return RESPITCH
    if item[0] == "iso":
        return (sum(fingers.size for fingers in item[1])
                + GAP * (len(item[1]) - 1) + 2 * ISO_MARGIN)
    return item[1].size


def arrays(item, x):
    """Finger arrays of a device or an island and their left edges."""
    if item[0] == "mos":
        return [(item[1], x)]
    placed, x0 = [], x + ISO_MARGIN
    for fingers in item[1]:
        placed.append((fingers, x0))
        x0 += fingers.size + GAP
    return placed


def assign_tracks(terminals, spine_x):
    """Levels for the nets of a zone, both nets of a pair on one."""
    spans = {}
    for x, net in terminals:
        spans.setdefault(net, []).append(x)
    groups = {}
    for net, xs in spans.items():
        left, right = min(xs), max(xs)
        if net in spine_x:
            left = min(left, spine_x[net])
            right = max(right, spine_x[net])
        groups.setdefault(PARTNER.get(net, net), []).append(
            (left - 0.4, right + 0.4, net))

    # Partners that cross each other take neighbouring levels of their own.
    order = []
    for group in sorted(groups.values(), key=min):
        if len(group) == 2 and not (group[0][1] + 0.3 < group[1][0]
                                    or group[1][1] + 0.3 < group[0][0]):
            order += [[group[0]], [group[1]]]
        else:
            order.append(group)

    levels, assigned = [], {}
    for group in order:
        for level, used in enumerate(levels + [[]]):
            if all(right + 0.3 < a or b + 0.3 < left
                   for left, right, _ in group for a, b in used):
                break
        if level == len(levels):
            levels.append([])
        for left, right, net in group:
            levels[level].append((left, right))
            assigned[net] = (level, left, right)
    return assigned, len(levels)


def place_row(entries):
    """Items of a row and their left edges, centred on the axis."""
    items = row_items(entries)
    gaps = [0.0 if first[0] == second[0] == "res" else GAP
            for first, second in zip(items, items[1:])]
    total = sum(item_width(item) for item in items) + sum(gaps)
    x = -total / 2
    placed = []
    for item, gap in zip(items, gaps + [0.0]):
        placed.append((item, x))
        x += item_width(item) + gap
    return placed, total


def draw_row(d, kind, ring_net, placed, y, spine_x, connect):
    """A row of devices with its two track zones and ring; returns its box."""
    y_ring = y + RING

    # ---- terminals of the lower and upper zones ----
    lower, upper = [], []
    for item, x in placed:
        if item[0] == "res":
            lower.append((x + RESPITCH / 2, RES[item[1]][2]))
            upper.append((x + RESPITCH / 2, RES[item[1]][1]))
        else:
            for fingers, x0 in arrays(item, x):
                for index, net in enumerate(fingers.columns):
                    lower.append((fingers.column_x(x0, index), net))
                upper += fingers.risers(x0)
    low_tracks, low_count = assign_tracks(lower, spine_x)
    high_tracks, high_count = assign_tracks(upper, spine_x)

    # ---- heights ----
    zone_low = y_ring + 0.6
    body_y0 = zone_low + low_count * PITCH + 0.5
    iso_lift = ISO_MARGIN if any(i[0] == "iso" for i, _ in placed) else 0
    height = 0.0
    for item, x in placed:
        if item[0] == "res":
            height = max(height, 2 * HEAD + RES[item[1]][0] + 0.6)
        elif item[0] == "iso":
            width = max(fingers.width for fingers in item[1])
            height = max(height, width + 0.9 + 2 * ISO_MARGIN)
        else:
            height = max(height, iso_lift + item[1].width + 0.9)
    zone_high = body_y0 + height + 0.5
    ring_top = zone_high + high_count * PITCH + 0.3

    # Level 0 of either zone is the one nearest the devices.
    def low_y(net):
        return body_y0 - 1.0 - low_tracks[net][0] * PITCH

    def high_y(net):
        return zone_high + high_tracks[net][0] * PITCH

    # ---- devices ----
    for item, x in placed:
        if item[0] == "res":
            name = item[1]
            xc = x + RESPITCH / 2
            bottom, top = draw_resistor(d, xc, body_y0 + 0.3, RES[name][0])
            yt = low_y(RES[name][2])
            d.rect("m1", xc - 0.13, yt - 0.16, xc + 0.13, bottom[1])
            via12(d, xc, yt)
            yt = high_y(RES[name][1])
            d.rect("m1", xc - 0.13, top[0], xc + 0.13, yt + 0.16)
            via12(d, xc, yt)
            continue
        y0 = body_y0 + iso_lift
        boxes = []
        for fingers, x0 in arrays(item, x):
            strips, risers, box = draw_fingers(d, fingers, x0, y0)
            boxes.append(box)
            for xs, net, top in strips:
                yt = low_y(net)
                d.rect("m1", xs - 0.13, yt - 0.16, xs + 0.13, top)
                via12(d, xs, yt)
            for xr, net, bottom in risers:
                yt = high_y(net)
                d.rect("m1", xr - 0.13, bottom, xr + 0.13, yt + 0.16)
                via12(d, xr, yt)
        if item[0] == "iso":
            box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                   max(b[2] for b in boxes), max(b[3] for b in boxes))
            draw_island(d, arrays(item, x), y0, box, item[2],
                        spine_x["VDD"], connect)

    # ---- tracks ----
    for assigned, place in ((low_tracks, low_y), (high_tracks, high_y)):
        for net, (level, left, right) in assigned.items():
            yt = place(net)
            d.rect("m2", left + 0.1, yt - TRACK / 2, right - 0.1,
                   yt + TRACK / 2)
            if net in spine_x:
                via23(d, spine_x[net], yt)
                connect(net, yt)

    # ---- ring, wells and resistor implants ----
    left = placed[0][1] - 1.0
    right = placed[-1][1] + item_width(placed[-1][0]) + 1.0
    box = (min(left, spine_x[ring_net] - 1.0), y_ring,
           max(right, spine_x[ring_net] + 1.0), ring_top)
    for edge in draw_tap_ring(d, box, "n" if kind == "p" else "p"):
        via12(d, spine_x[ring_net], edge)
        via23(d, spine_x[ring_net], edge)
        connect(ring_net, edge)
    if kind == "p":
        d.rect("nwell", box[0] - RING - 0.18, box[1] - RING - 0.18,
               box[2] + RING + 0.18, box[3] + RING + 0.18)
    bank = [x for item, x in placed if item[0] == "res"]
    if bank:
        for layer in ("rpm", "psdm", "npc"):
            d.rect(layer, bank[0] + 0.2, body_y0 + 0.1,
                   bank[-1] + RESPITCH - 0.2, body_y0 + height - 0.1)
    return (box[0] - RING, box[1] - RING, box[2] + RING, box[3] + RING)


def draw_mim_columns(d, y_low, plate_inner, spine_x, connect):
    """Cc2 and Cc1 of each side stacked on one bottom plate, the output."""
    for sign, plate in ((-1, "OUTP"), (+1, "OUTN")):
        names = [name for name in MIM if MIM[name][2] == plate]
        side = max(MIM[name][0] for name in names)
        outer = plate_inner + 0.8 + 0.14 + side + 0.14
        cx0 = plate_inner + 0.8 + 0.14
        yc = y_low
        for name in names:
            size, top, _ = MIM[name]
            draw_mim(d, min(sign * cx0, sign * (cx0 + size)), yc + 0.14, size)
            strap_y = yc + 0.14 + size / 2
            xa, xb = sorted((sign * (cx0 + 0.5), spine_x[top]))
            d.rect("m4", xa - 0.3, strap_y - 0.4, xb + 0.3, strap_y + 0.4)
            via34(d, spine_x[top], strap_y)
            connect(top, strap_y - 0.3)
            connect(top, strap_y + 0.3)
            yc += size + 0.28 + 0.84
        plate_y1 = yc - 0.84
        xa, xb = sorted((sign * plate_inner, sign * outer))
        d.rect("m3", xa, y_low, xb, plate_y1)
        connect(plate, y_low + 0.2)
        connect(plate, plate_y1 - 0.2)


def layout():
    d = Drawing("ota")
    connections = {}

    def connect(net, y):
        connections.setdefault(net, []).append(y)

    # ---- spine slots ----
    spine_x = {}
    for index, net in enumerate(CENTRE):
        offset = (index + 1) // 2 * SLOT
        spine_x[net] = offset if index % 2 == 0 else -offset
    rows = [(kind, ring_net) + place_row(entries)
            for kind, ring_net, entries in ROWS]
    side_start = max(total for _, _, _, total in rows) / 2 + 2.0
    for index, (left, right) in enumerate(SIDE):
        spine_x[left] = -(side_start + index * SLOT)
        spine_x[right] = side_start + index * SLOT
    plate_inner = side_start + len(SIDE) * SLOT + CHANNEL
    spine_x["OUTP"] = -(plate_inner + 0.4)
    spine_x["OUTN"] = plate_inner + 0.4

    # ---- rows, then the MIM columns beside them ----
    # A deep n-well keeps 4.5 um from the n-well of the row above it.
    y = 0.0
    boxes = []
    for kind, ring_net, placed, _ in rows:
        if kind == "p" and boxes:
            y = max(y, deep_top + 4.5 + 0.2)
        boxes.append(draw_row(d, kind, ring_net, placed, y, spine_x, connect))
        deep = [shape.bounding_box()[1][1] for shape in d.cell.polygons
                if (shape.layer, shape.datatype) == L["dnwell"]]
        deep_top = max(deep, default=-1e9)
        y = boxes[-1][3] + ROWGAP
    draw_mim_columns(d, boxes[MIM_ROW][1], plate_inner, spine_x, connect)

    # ---- spines and port labels ----
    for net, ys in connections.items():
        x = spine_x[net]
        low, high = min(ys) - 0.2, max(max(ys) + 0.2, min(ys) + 0.6)
        d.rect("m3", x - SPINE / 2, low, x + SPINE / 2, high)
    for net in PORTS:
        ys = connections[net]
        d.label(net, spine_x[net], (min(ys) + max(ys)) / 2)
    return d


def draw_island(d, placed, y0, box, body, vdd_x, connect):
    """Isolated p-well in a deep n-well, its tap joined to the outer columns
    that are on the body net."""
    bx0, by0, bx1, by1 = box
    inner = (bx0 - 0.5, by0 - 0.5, bx1 + 0.5, by1 + 0.5)
    draw_tap_ring(d, inner, "p", metal=False)
    first, x_first = placed[0]
    last, x_last = placed[-1]
    links = []
    if first.columns[0] == body:
        links.append((first, inner[0] - 0.1, first.column_x(x_first, 0)))
    if last.columns[-1] == body:
        end = len(last.columns) - 1
        links.append((last, last.column_x(x_last, end), inner[2] + 0.1))
    if not links:
        raise ValueError(f"island on {body} needs an outer column on it")
    for fingers, left, right in links:
        ym = y0 + fingers.width / 2
        d.rect("li", left, ym - 0.085, right, ym + 0.085)

    well = (inner[0] - RING - 0.6 - 1.05, inner[1] - RING - 0.6 - 1.05,
            inner[2] + RING + 0.6 + 1.05, inner[3] + RING + 0.6 + 1.05)
    d.rect("dnwell", *well)
    outer = (well[0] - 0.45, well[1] - 0.45, well[2] + 0.45, well[3] + 0.45)
    for a, b, c, e in ((outer[0], outer[1], outer[2], well[1] + 1.05),
                       (outer[0], well[3] - 1.05, outer[2], outer[3]),
                       (outer[0], outer[1], well[0] + 1.05, outer[3]),
                       (well[2] - 1.05, outer[1], outer[2], outer[3])):
        d.rect("nwell", a, b, c, e)

    # The strips and risers cross the top and bottom of the n-well ring, so
    # it has metal 1 on its sides only and is joined to VDD on metal 2.
    inset = 0.3 + RING / 2
    ring = (well[0] + inset, well[1] + inset, well[2] - inset, well[3] - inset)
    draw_tap_ring(d, ring, "n", metal="sides")
    xl = ring[0] - RING / 2
    yt = (by0 + by1) / 2
    via12(d, xl, yt)
    d.rect("m2", xl - 0.16, yt - 0.15, vdd_x + 0.2, yt + 0.15)
    via23(d, vdd_x, yt)
    connect("VDD", yt)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(layout().cell)
    library.write_gds(out)


if __name__ == "__main__":
    main()
