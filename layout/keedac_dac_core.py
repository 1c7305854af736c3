#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5)}

# DEVICES
RES_LENGTH = 48.26  # body between the contact slots, the schematic's l
RES_WIDTH = 0.35
RES_HEAD = 2.08  # poly beyond the body: a 2.0 um slot and its 0.08 um end
SEGMENTS = 4
SOURCE_W, SOURCE_L = 8.0, 2.0
CASCODE_W, CASCODE_L = 2.0, 0.5
SWITCH_W, SWITCH_L = 1.0, 0.35
DUMMY_SOURCE_W = 2.0
SD = 0.34  # source and drain rows

# PITCHES
RES_PITCH = 2.5
UNIT_WIDTH = SEGMENTS * RES_PITCH
RES_SPAN = RES_LENGTH + 2 * RES_HEAD
# Row 0 is drawn with the top of its resistor heads at y = 0 and everything else above.
TAP_Y = 0.9
SOURCE_Y = 2.0
CASCODE_Y = 5.0
SWITCH_Y = 5.15
CHANNEL_Y = 7.5
BUS_PITCH = 1.0
BUS_WIDTH = 0.5
DUMMY_COLUMN = 5.0
RING_GAP = 2.0
RING_WIDTH = 0.6

# PLACES
# Row 0 is at the bottom and row 1 is its mirror image across the channel. Cell 2's four units
# take the corners, cell 1's pair is point-symmetric about the centre, and cell 0 and the dummy
# (None) share the middle.
PLACES = [[2, None, 1, 2],
          [2, 1, 0, 2]]
# The switch drives are kept off the bias and output buses by two VDD shields.
BUSES = ["S1P", "S1N", "S2P", "S2N", "VDD", "VBP", "IOP", "ION", "VBPC", "VDD", "S0P", "S0N"]

# CONTACTS
GRID = 0.005
CONTACT = 0.17
CONTACT_SPACE = 0.17
VIA = 0.15

COLUMNS = len(PLACES[0])
ARRAY_WIDTH = COLUMNS * UNIT_WIDTH
MIRROR_Y = CHANNEL_Y + len(BUSES) * BUS_PITCH / 2
RES_BOTTOM = -RES_SPAN
EDGE_RES_Y = RES_BOTTOM - RES_PITCH  # centre of the dummy resistor across each row's far end
RING_LEFT = -DUMMY_COLUMN - RING_WIDTH
RING_RIGHT = ARRAY_WIDTH + DUMMY_COLUMN + RING_WIDTH
RING_BOTTOM = EDGE_RES_Y - RES_WIDTH / 2 - RING_GAP - RING_WIDTH
RING_TOP = 2 * MIRROR_Y - RING_BOTTOM


class Row:
    """Shapes of one row, drawn as row 0 and flipped across the channel for row 1."""

    def __init__(self, cell, flipped):
        self.cell, self.flipped = cell, flipped

    def y(self, value):
        return 2 * MIRROR_Y - value if self.flipped else value

    def box(self, layer, x0, y0, x1, y1):
        y0, y1 = sorted((self.y(y0), self.y(y1)))
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size=CONTACT, space=CONTACT_SPACE, border=0.0):
        """As many square cuts as fit in the box, centred."""
        counts = [max(1, math.floor((high - low - 2 * border + space) / (size + space) + 1e-6))
                  for low, high in ((x0, x1), (y0, y1))]
        starts = [snap((low + high - count * size - (count - 1) * space) / 2)
                  for (low, high), count in zip(((x0, x1), (y0, y1)), counts)]
        for i in range(counts[0]):
            for j in range(counts[1]):
                x, y = starts[0] + i * (size + space), starts[1] + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def mcon(self, x, y, pad=True):
        """A single mcon at (x, y) with its li and met1 pads."""
        half = CONTACT / 2
        self.box(MCON, x - half, y - half, x + half, y + half)
        if pad:
            self.box(LI, x - half - 0.04, y - half - 0.05, x + half + 0.04, y + half + 0.05)
            self.box(MET1, x - half - 0.075, y - half - 0.06, x + half + 0.075, y + half + 0.06)

    def poly_contact(self, x, y):
        """A licon on a gate's poly, with its NPC, li pad and mcon."""
        half = CONTACT / 2
        self.box(LICON, x - half, y - half, x + half, y + half)
        self.box(NPC, x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
        self.box(LI, x - 0.205, y - 0.135, x + 0.205, y + 0.135)
        self.box(MCON, x - half, y - half, x + half, y + half)

    def contact_row(self, x0, x1, y0):
        """A source or drain row of a device: licons along it and li over them."""
        self.cuts(LICON, x0, y0, x1, y0 + SD, border=0.085)
        self.box(LI, x0, y0, x1, y0 + SD)

    def met1_line(self, x, y0, y1):
        self.box(MET1, x - 0.16, y0, x + 0.16, y1)

    def resistor(self, x, y0, vertical=True, span=RES_SPAN):
        """One res_high_po_0p35 segment from y0 (or x from x), heads with their slots and li."""
        half = RES_WIDTH / 2
        if vertical:
            self.box(POLY, x - half, y0, x + half, y0 + span)
            self.box(POLY_RES, x - half, y0 + RES_HEAD, x + half, y0 + span - RES_HEAD)
            for end in (y0, y0 + span - RES_HEAD):
                self.box(LICON, x - 0.095, end + 0.08 * (end == y0), x + 0.095,
                         end + RES_HEAD - 0.08 * (end != y0))
                self.box(LI, x - half, end - 0.08 * (end != y0), x + half, end + RES_HEAD + 0.08 * (end == y0))
        else:
            self.box(POLY, x, y0 - half, x + span, y0 + half)
            self.box(POLY_RES, x + RES_HEAD, y0 - half, x + span - RES_HEAD, y0 + half)
            for end in (x, x + span - RES_HEAD):
                self.box(LICON, end + 0.08 * (end == x), y0 - 0.095, end + RES_HEAD - 0.08 * (end != x),
                         y0 + 0.095)
                self.box(LI, end - 0.08 * (end != x), y0 - half, end + RES_HEAD + 0.08 * (end == x), y0 + half)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def track_y(index):
    return CHANNEL_Y + BUS_PITCH * (index + 0.5)


def bus_y(name):
    return track_y(BUSES.index(name))


def unit(row, left, cell):
    """One unit place: four resistor segments, source, cascode and both switches."""
    stripes = [left + RES_PITCH * (k + 0.5) for k in range(SEGMENTS)]
    half = RES_WIDTH / 2

    # DEGENERATION
    # VDD enters at the top of the first segment and the source hangs from the top of the last.
    for x in stripes:
        row.resistor(x, RES_BOTTOM)
    for a, b in ((0, 1), (2, 3)):
        row.box(LI, stripes[a] - half, RES_BOTTOM, stripes[b] + half, RES_BOTTOM + 0.35)
    row.box(LI, stripes[1] - half, -0.35, stripes[2] + half, 0)
    row.box(LI, stripes[0] - half, -RES_HEAD, stripes[0] + half, TAP_Y + 0.4)
    row.box(LI, stripes[3] - half, -RES_HEAD, stripes[3] + half, SOURCE_Y + SD)

    # WELL TIE
    row.box(TAP, left + 0.4, TAP_Y, left + 8.1, TAP_Y + 0.4)
    row.box(NSDM, left + 0.275, TAP_Y - 0.125, left + 8.225, TAP_Y + 0.525)
    row.cuts(LICON, left + 0.4, TAP_Y, left + 8.1, TAP_Y + 0.4, border=0.12)
    row.box(LI, left + 0.4, TAP_Y, left + 8.1, TAP_Y + 0.4)
    row.cuts(MCON, left + 0.5, TAP_Y, left + 8.0, TAP_Y + 0.4, space=0.33)

    # SOURCE
    x0, x1 = left + 1.0, left + 1.0 + SOURCE_W
    gate = SOURCE_Y + SD
    row.box(DIFF, x0, SOURCE_Y, x1, gate + SOURCE_L + SD)
    row.box(POLY, x0 - 0.13, gate, x1 + 0.75, gate + SOURCE_L)
    row.contact_row(x0, x1, SOURCE_Y)
    row.contact_row(x0, x1, gate + SOURCE_L)
    vbp_x = x1 + 0.455
    for y in (gate + 0.5, gate + 1.0, gate + 1.5):
        row.poly_contact(vbp_x, y)
    row.box(LI, vbp_x - 0.165, gate + 0.335, vbp_x + 0.165, gate + 1.665)
    row.box(NPC, vbp_x - 0.185, gate + 0.315, vbp_x + 0.185, gate + 1.685)
    drain = gate + SOURCE_L

    # CASCODE
    c0, c1 = left + 1.0, left + 1.0 + CASCODE_W
    cgate = CASCODE_Y + SD
    row.box(DIFF, c0, CASCODE_Y, c1, cgate + CASCODE_L + SD)
    row.box(POLY, left + 0.25, cgate, c1 + 0.13, cgate + CASCODE_L)
    row.contact_row(c0, c1, CASCODE_Y)
    row.contact_row(c0, c1, cgate + CASCODE_L)
    row.box(LI, c0, drain, c1, CASCODE_Y + SD)
    vbpc_x = left + 0.455
    row.poly_contact(vbpc_x, cgate + CASCODE_L / 2)
    nc_y = cgate + CASCODE_L

    # SWITCHES
    # One diffusion, drain of the IOP switch below, shared source in the middle, drain of the ION switch above.
    s0, s1 = left + 5.0, left + 5.0 + SWITCH_W
    p_gate = SWITCH_Y + SD
    n_gate = p_gate + SWITCH_L + SD
    row.box(DIFF, s0, SWITCH_Y, s1, n_gate + SWITCH_L + SD)
    row.box(POLY, s0 - 0.13, p_gate, s1 + 1.7, p_gate + SWITCH_L)
    row.box(POLY, s0 - 0.13, n_gate, s1 + 0.8, n_gate + SWITCH_L)
    row.contact_row(s0, s1, SWITCH_Y)
    row.contact_row(s0, s1, p_gate + SWITCH_L)
    row.contact_row(s0, s1, n_gate + SWITCH_L)
    row.box(LI, left + 4.1, SWITCH_Y, s0, SWITCH_Y + SD)
    row.box(LI, left + 3.3, n_gate + SWITCH_L, s0, n_gate + SWITCH_L + SD)
    row.box(LI, c1, nc_y, s0, nc_y + SD)
    sp_x, sn_x = s1 + 1.45, s1 + 0.55
    row.poly_contact(sp_x, p_gate + SWITCH_L / 2)
    row.poly_contact(sn_x, n_gate + SWITCH_L / 2)
    # Both drains are taken out to the left, so that neither output runs beside a switch drive.
    iop_x, ion_x = left + 4.35, left + 3.5
    row.mcon(iop_x, SWITCH_Y + SD / 2, pad=False)
    row.mcon(ion_x, n_gate + SWITCH_L + SD / 2, pad=False)

    # DROPS TO THE CHANNEL
    starts = {"VBP": (vbp_x, gate + 0.335), "VBPC": (vbpc_x, cgate + CASCODE_L / 2 - 0.145),
              "SP": (sp_x, p_gate + SWITCH_L / 2 - 0.145), "SN": (sn_x, n_gate + SWITCH_L / 2 - 0.145),
              "IOP": (iop_x, SWITCH_Y + SD / 2 - 0.145), "ION": (ion_x, n_gate + SWITCH_L + SD / 2 - 0.145)}
    if cell is None:
        # Every terminal of the dummy place is on VDD, so LVS drops its devices as shorted.
        top = CHANNEL_Y - 0.5
        row.box(LI, left + 8.0, TAP_Y, stripes[3], TAP_Y + 0.4)
        row.mcon(left + 2.0, drain + SD / 2, pad=False)
        row.mcon(left + 3.6, nc_y + SD / 2, pad=False)
        starts |= {"NS": (left + 2.0, drain + SD / 2 - 0.145), "NC": (left + 3.6, nc_y + SD / 2 - 0.145)}
        for x, y in starts.values():
            row.met1_line(x, y, top + 0.3)
        row.met1_line(vbp_x, TAP_Y - 0.05, gate + 0.5)
        row.box(MET1, vbpc_x - 0.16, top, vbp_x + 0.16, top + 0.3)
        return
    for name, (x, y) in starts.items():
        net = {"SP": f"S{cell}P", "SN": f"S{cell}N"}.get(name, name)
        end = row.y(bus_y(net))
        row.met1_line(x, y, end + 0.16)
        row.box(VIA1, x - VIA / 2, end - VIA / 2, x + VIA / 2, end + VIA / 2)


def edge_column(row, side):
    """A dummy resistor segment and a dummy source beside the row's end; side is -1 (left) or +1 (right)."""
    inner = 0.0 if side < 0 else ARRAY_WIDTH
    x = inner + side * RES_PITCH / 2
    half = RES_WIDTH / 2
    row.resistor(x, RES_BOTTOM)
    row.box(LI, x - half, -RES_HEAD, x + half, TAP_Y + 0.4)
    row.mcon(x, RES_BOTTOM + 1.0)
    wall = RING_LEFT + RING_WIDTH if side < 0 else RING_RIGHT - RING_WIDTH
    row.box(MET1, min(x, wall), RES_BOTTOM + 0.855, max(x, wall), RES_BOTTOM + 1.145)

    # DUMMY SOURCE
    near = inner + side * 1.0
    far = near + side * DUMMY_SOURCE_W
    x0, x1 = sorted((near, far))
    gate = SOURCE_Y + SD
    row.box(DIFF, x0, SOURCE_Y, x1, gate + SOURCE_L + SD)
    pad = far + side * 0.455
    row.box(POLY, min(near - side * 0.13, pad + side * 0.295), gate,
            max(near - side * 0.13, pad + side * 0.295), gate + SOURCE_L)
    row.contact_row(x0, x1, SOURCE_Y)
    row.contact_row(x0, x1, gate + SOURCE_L)
    row.poly_contact(pad, gate + 1.0)
    middle = (x0 + x1) / 2
    row.mcon(middle, SOURCE_Y + SD / 2, pad=False)
    row.mcon(middle, gate + SOURCE_L + SD / 2, pad=False)
    row.met1_line(middle, TAP_Y - 0.05, gate + SOURCE_L + SD)
    row.box(MET1, min(middle, pad + side * 0.16), gate + 0.855, max(middle, pad + side * 0.16), gate + 1.145)

    # WELL TIE
    t0, t1 = sorted((inner + side * 0.6, wall))
    row.box(TAP, t0, TAP_Y, t1, TAP_Y + 0.4)
    row.box(NSDM, t0 - 0.125, TAP_Y - 0.125, t1 + 0.125, TAP_Y + 0.525)
    row.cuts(LICON, t0, TAP_Y, t1, TAP_Y + 0.4, border=0.12)
    row.box(LI, t0, TAP_Y, t1, TAP_Y + 0.4)
    row.cuts(MCON, t0 + 0.1, TAP_Y, t1 - 0.1, TAP_Y + 0.4, space=0.33)


def draw_row(row, places):
    left_stripe, right_stripe = -RES_PITCH / 2, ARRAY_WIDTH + RES_PITCH / 2
    half = RES_WIDTH / 2
    for column, cell in enumerate(places):
        unit(row, column * UNIT_WIDTH, cell)
    for side in (-1, 1):
        edge_column(row, side)

    # DUMMY ACROSS THE FAR END
    x0, x1 = left_stripe - half, right_stripe + half
    row.resistor(x0, EDGE_RES_Y, vertical=False, span=x1 - x0)
    for x, wall in ((x0 + 1.0, RING_LEFT + RING_WIDTH), (x1 - 1.0, RING_RIGHT - RING_WIDTH)):
        row.mcon(x, EDGE_RES_Y)
        row.box(MET1, min(x, wall), EDGE_RES_Y - 0.145, max(x, wall), EDGE_RES_Y + 0.145)

    # IMPLANTS AND MARKERS
    bottom = EDGE_RES_Y - half
    row.box(PSDM, x0 - 0.11, bottom - 0.11, x1 + 0.11, 0.11)
    row.box(NPC, x0 - 0.095, bottom - 0.095, x1 + 0.095, 0.095)
    row.box(RPM, x0 - 0.2, bottom - 0.2, x1 + 0.2, 0.2)
    band = (RING_LEFT + RING_WIDTH + 0.5, SOURCE_Y - 0.125, RING_RIGHT - RING_WIDTH - 0.5, CHANNEL_Y - 0.505)
    row.box(PSDM, *band)
    row.box(LVTN, *band)

    # VDD RAIL
    row.box(MET1, RING_LEFT, TAP_Y - 0.05, RING_RIGHT, TAP_Y + 0.45)


def draw(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("keedac_dac_core")
    rows = [Row(top, False), Row(top, True)]
    for row, places in zip(rows, PLACES):
        draw_row(row, places)
    row = rows[0]

    # CHANNEL
    for index, name in enumerate(BUSES):
        y = track_y(index)
        if name == "VDD":
            row.box(MET2, RING_LEFT + 0.15, y - BUS_WIDTH / 2, RING_RIGHT - 0.15, y + BUS_WIDTH / 2)
            for x in (RING_LEFT + RING_WIDTH / 2, RING_RIGHT - RING_WIDTH / 2):
                row.box(VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            continue
        row.box(MET2, RING_LEFT + RING_WIDTH + 0.4, y - BUS_WIDTH / 2, RING_RIGHT - RING_WIDTH - 0.4, y + BUS_WIDTH / 2)
        top.add(gdstk.Label(name, (RING_LEFT + RING_WIDTH + 1.0, y), layer=LABEL[MET2][0], texttype=LABEL[MET2][1]))

    # GUARD RING
    inner = (RING_LEFT + RING_WIDTH, RING_BOTTOM + RING_WIDTH, RING_RIGHT - RING_WIDTH, RING_TOP - RING_WIDTH)
    sides = [(RING_LEFT, RING_BOTTOM, inner[0], RING_TOP), (inner[2], RING_BOTTOM, RING_RIGHT, RING_TOP),
             (inner[0], RING_BOTTOM, inner[2], inner[1]), (inner[0], inner[3], inner[2], RING_TOP)]
    for x0, y0, x1, y1 in sides:
        for layer in (TAP, LI, MET1):
            row.box(layer, x0, y0, x1, y1)
        row.cuts(LICON, x0, y0, x1, y1, border=0.12)
        row.cuts(MCON, x0, y0, x1, y1, space=0.33, border=0.06)
        row.box(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    top.add(gdstk.Label("VDD", ((RING_LEFT + inner[0]) / 2, MIRROR_Y), layer=LABEL[MET1][0], texttype=LABEL[MET1][1]))
    row.box(NWELL, RING_LEFT - 0.6, RING_BOTTOM - 0.6, RING_RIGHT + 0.6, RING_TOP + 0.6)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/keedac_dac_core.gds"))
