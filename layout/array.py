# ------------------------------------------------------------------------------
# array.py    current array with dummy ring, steering and buffer
# ------------------------------------------------------------------------------

import os

import klayout.db as db

OUTPUT  = "build/gds/array.gds"
LIBRARY = "SG13_dev"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV    = (1, 0)
POLY     = (5, 0)
CONT     = (6, 0)
PSD      = (14, 0)
NWELL    = (31, 0)
THICK_OX = (44, 0)
METAL1   = (8, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)

LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# ------------------------------------------------------------------------------
# Cuts and wires, um
# ------------------------------------------------------------------------------

GRID       = 0.005
CONT_SIZE  = 0.16
CONT_PITCH = 0.36
VIA_SIZE   = 0.19
WIRE       = 0.30      # Metal2 to Metal4
STUB       = 0.26      # Metal1 gate stubs, below the wide-line spacing rule
TIE_WIDTH  = 0.38

# ------------------------------------------------------------------------------
# PCell frame of pmosHV and nmosHV, R0
# ------------------------------------------------------------------------------

COLUMN_LEFT  = 0.07    # first contact column
COLUMN_WIDTH = 0.16
POLY_LEFT    = 0.34
FINGER_EXTRA = 0.38    # finger pitch is l plus this
ACTIV_EXTRA  = 0.30    # diffusion width is ng fingers plus this
ENDCAP       = 0.18    # gate poly beyond the diffusion

# gate head, from the top edge of the diffusion
HEAD_TOP  = 0.70
HEAD_CONT = 0.40
HEAD_PAD  = (0.35, 0.61)

# ------------------------------------------------------------------------------
# Unit grid
# ------------------------------------------------------------------------------

UNIT    = {"w": "20u", "l": "40u", "ng": "1"}
PITCH_X = 41.6
PITCH_Y = 21.8
COLUMNS = 7
ROWS    = 6

# Interior slots, top row first. Units 2j and 2j+1 sit point-symmetric about
# the centre, so the four units of every read (the pointer stays even) share
# the centroid of the grid. D is the spare slot.
PLAN = [
    ["U0",  "U2",  "U4",  "U6",  "U8"],
    ["U10", "U12", "REF", "U14", "U16"],
    ["U17", "U15", "D",   "U13", "U11"],
    ["U9",  "U7",  "U5",  "U3",  "U1"],
]

# tile-relative
DRAIN_TRACKS = [2.0, 5.0, 8.0, 11.0, 14.0]   # one per slot of the row
GATE_TRACK   = 20.48                          # over the gate strip
GATE_VIAS    = [5.0, 15.0, 25.68, 35.68]
GATE_CENTRE  = 20.34
HEAD_CONTACT = (1.0, 2.0)                     # first and pitch
REF_GATE     = (6.34, 19.5)
REF_DRAIN_Y  = 19.0

TIE_BELOW    = -0.85   # tie strip bottom under each tile row
TIE_SIDE     = 0.62    # side tie columns from the outer diffusion edges
WELL_MARGIN  = 1.0

# ------------------------------------------------------------------------------
# Steering row
# ------------------------------------------------------------------------------

CASCODE     = {"w": "10u", "l": "1u",   "ng": "1"}
SWITCH      = {"w": "4u",  "l": "0.5u", "ng": "1"}
BRANCH_STEP = 14.0
BRANCH_TOP  = -2.5     # top of the cascode diffusion

# branch-relative, origin at the bottom left of the q1 switch
SWITCH_WIDTH  = 1.18
SWITCH_B_X    = 1.68
CASCODE_AT    = (-0.20, 5.30)
CASCODE_BAR   = (0.95, 4.45, 1.91, 4.75)
CASCODE_LINKS = [(0.95, 1.11, 4.0), (1.75, 1.91, 4.0), (1.25, 1.41, 5.3)]   # left, right, far end
Q1_DRAIN      = (0.15, 1.05)
Q2_DRAIN      = (2.71, 2.75)
Q_BUSES       = {"q1": (0.85, 1.25), "q2": (2.55, 2.95)}
IARRAY_BUS    = 15.78
LANDING       = (12.0, 11.7)     # via1 and via2 on the cascode source
SWITCH_HEAD   = (-0.70, -0.18)
SWITCH_PAD    = (-0.66, -0.33)
SWITCH_CONT   = -0.48
BRANCH_TIE    = -1.65
PIN_BOTTOM    = -4.0

# ------------------------------------------------------------------------------
# Buffer, power-down and reference cascode
# ------------------------------------------------------------------------------

# name, kind, w, l, ng, nets of the columns left to right, gate net
PMOS_ROW = [
    ("XREFC", "pmosHV", "10u", "1u",   1, ["dref", "gref"],             "iarray"),
    ("XB1",   "pmosHV", "5u",  "4u",   1, ["vdd", "bbias"],             "gref"),
    ("XB6",   "pmosHV", "8u",  "2u",   1, ["vdd", "bload"],             "bload"),
    ("XB7",   "pmosHV", "8u",  "2u",   1, ["vdd", "gate"],              "bload"),
    ("XP1",   "pmosHV", "1u",  "0.5u", 1, ["vdd", "gref"],              "pwr"),
    ("XP2",   "pmosHV", "2u",  "0.5u", 1, ["vdd", "gate"],              "pwr"),
    ("XP3",   "pmosHV", "1u",  "0.5u", 1, ["vdd", "iarray"],            "pwr"),
    ("XP4",   "pmosHV", "1u",  "0.5u", 1, ["vdd", "bload"],             "pwr"),
]
NMOS_ROW = [
    ("XB2",   "nmosHV", "5u",  "2u",   1, ["vss", "bbias"],             "bbias"),
    ("XB3",   "nmosHV", "20u", "2u",   2, ["vss", "btail", "vss"],      "bbias"),
    ("XB4",   "nmosHV", "20u", "2u",   2, ["btail", "bload", "btail"],  "gref"),
    ("XB5",   "nmosHV", "20u", "2u",   2, ["btail", "gate", "btail"],   "gate_sense"),
    ("XP5",   "nmosHV", "1u",  "0.5u", 1, ["vss", "bbias"],             "pwr_b"),
]

BUFFER_LEFT   = 40.0   # from the left edge of the grid
BUFFER_BOTTOM = 2.4    # above the top tie strip
DEVICE_GAP    = 1.6
GROUP_GAP     = 3.5
SUBSTRATE_TIE = 1.3    # above the top tie strip

# Metal2 buses, bottom first
BUSES        = ["gate", "gate_sense", "bload", "btail", "bbias", "gref", "dref", "iarray", "pwr", "pwr_b"]
BUS_FIRST    = 1.6     # above the tallest gate head
BUS_PITCH    = 0.8
BUS_SHORTEST = 3.0
PORTS        = ["iarray", "pwr", "pwr_b", "gate", "gate_sense"]

# The buffer's output and its feedback input run out side by side to the left
# edge, where the level above joins them. A bench opens the loop there.
EDGE_PORTS   = ["gate", "gate_sense"]

# two 240 um rppd legs, gref to rmid and rmid to iarray
RESISTOR        = {"w": "0.5u", "l": "240u", "b": "0"}
RESISTOR_LENGTH = 240.0
RESISTOR_LEFT   = 10.0
RESISTOR_GAP    = 3.0  # above the top bus
RESISTOR_STEP   = 2.0
RESISTOR_SHIFT  = 1.5  # second leg to the right, so the two ends drop apart
RESISTOR_END    = (-0.28, -0.25, 0.15, 0.23)   # pad centre and half sizes, R270


def snap(value):
    return round(value / GRID) * GRID


def micron(text):
    return float(text.rstrip("u"))


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.variants = {}

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def device(self, kind, parameters, x, y, transform=db.DTrans.R0):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(kind, LIBRARY, parameters)
        index = self.variants[key].cell_index()
        self.cell.insert(db.DCellInstArray(index, db.DTrans(transform, snap(x), snap(y))))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact_line(self, left, bottom, right, top):
        """One line of contacts along the long side of a strip."""
        along = right - left >= top - bottom
        start, stop = (left, right) if along else (bottom, top)
        count = int((stop - start - 0.22 - CONT_SIZE) // CONT_PITCH) + 1
        first = (start + stop - (count - 1) * CONT_PITCH) / 2
        for n in range(count):
            position = first + n * CONT_PITCH
            if along:
                self.cut(CONT, position, (bottom + top) / 2, CONT_SIZE)
            else:
                self.cut(CONT, (left + right) / 2, position, CONT_SIZE)

    def via1(self, x, y, landing="pad", track=False):
        """landing is a Metal1 pad, a narrow one on a contact column, or none on a strip.
        A via on a Metal2 track gets no pad, which would leave notches beside the next."""
        self.cut(VIA1, x, y, VIA_SIZE)
        if landing:
            half = 0.105 if landing == "column" else 0.145
            self.box(METAL1, x - half, y - 0.145, x + half, y + 0.145)
        if not track:
            self.box(METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def via2(self, x, y, track=False):
        self.cut(VIA2, x, y, VIA_SIZE)
        if not track:
            self.box(METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.box(METAL3, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def via3(self, x, y):
        self.cut(VIA3, x, y, VIA_SIZE)
        self.box(METAL3, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.box(METAL4, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def hwire(self, layer, y, left, right):
        self.box(layer, left, y - WIRE / 2, right, y + WIRE / 2)

    def vwire(self, layer, x, bottom, top):
        self.box(layer, x - WIRE / 2, bottom, x + WIRE / 2, top)

    def tie(self, left, bottom, right, top, contacts=True, psd=False):
        self.box(ACTIV, left, bottom, right, top)
        self.box(METAL1, left + 0.05, bottom + 0.05, right - 0.05, top - 0.05)
        if contacts:
            self.contact_line(left, bottom, right, top)
        if psd:
            self.box(PSD, left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)


class Mos:
    """Columns and gates of a pmosHV or nmosHV placed at (x, y), R0."""

    def __init__(self, w, l, ng, x, y):
        self.l, self.ng = micron(l), ng
        self.finger = micron(w) / ng
        self.x, self.y = x, y
        self.pitch = self.l + FINGER_EXTRA
        self.width = ng * self.pitch + ACTIV_EXTRA
        self.top = y + self.finger

    def column(self, n):
        return self.x + COLUMN_LEFT + n * self.pitch + COLUMN_WIDTH / 2

    def poly(self, n):
        left = self.x + POLY_LEFT + n * self.pitch
        return left, left + self.l

    def head(self, draw):
        """Gate head over every finger, up to three contacts over the first; returns its centre."""
        first, last = self.poly(0)
        draw.box(POLY, first, self.top + ENDCAP, self.poly(self.ng - 1)[1], self.top + HEAD_TOP)
        count = max(1, min(3, int((self.l - 0.30) // CONT_PITCH) + 1))
        centre = (first + last) / 2
        for n in range(count):
            x = centre + (n - (count - 1) / 2) * CONT_PITCH
            draw.box(CONT, x - CONT_SIZE / 2, self.top + HEAD_CONT, x + CONT_SIZE / 2, self.top + HEAD_CONT + CONT_SIZE)
        half = max(STUB / 2, (count - 1) * CONT_PITCH / 2 + CONT_SIZE / 2 + 0.05)
        draw.box(METAL1, centre - half, self.top + HEAD_PAD[0], centre + half, self.top + HEAD_PAD[1])
        return centre


class Floor:
    """Edges and lines shared by the parts of the block."""

    def __init__(self):
        self.unit_width = Mos(UNIT["w"], UNIT["l"], 1, 0, 0).width
        self.grid_right = (COLUMNS - 1) * PITCH_X + self.unit_width
        self.centre_x = (COLUMNS // 2) * PITCH_X + GATE_CENTRE
        self.tie_left = -TIE_SIDE - TIE_WIDTH
        self.left_edge = self.tie_left - WELL_MARGIN
        self.tie_right = self.grid_right + TIE_SIDE + TIE_WIDTH
        self.strips = [row * PITCH_Y + TIE_BELOW for row in range(ROWS + 1)]
        self.grid_top = self.strips[-1] + TIE_WIDTH
        self.branch_y = BRANCH_TOP - CASCODE_AT[1] - micron(CASCODE["w"])
        self.branch_tie = self.branch_y + BRANCH_TIE
        self.iarray_x = self.tie_right + 3.0
        self.drops = {f"U{n}": self.centre_x + (n - 8.5) * BRANCH_STEP for n in range(18)}
        self.device_y = self.grid_top + BUFFER_BOTTOM
        tallest = max(micron(w) / ng for _, _, w, _, ng, _, _ in PMOS_ROW + NMOS_ROW)
        self.device_top = self.device_y + tallest
        first = snap(self.device_top + HEAD_TOP + BUS_FIRST)
        self.bus_y = {net: first + n * BUS_PITCH for n, net in enumerate(BUSES)}
        self.reach = {}

    def reaches(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))


def slot(row, column):
    """Kind of the tile in a grid row (bottom first) and column."""
    if 1 <= row <= ROWS - 2 and 1 <= column <= COLUMNS - 2:
        return PLAN[ROWS - 2 - row][column - 1]
    return "D"


# ------------------------------------------------------------------------------
# Unit tiles and ring
# ------------------------------------------------------------------------------

def unit_tile(draw, row, column):
    """One 20/40 um device with its gate head; a dummy has every terminal on vdd."""
    x, y = column * PITCH_X, row * PITCH_Y
    draw.device("pmosHV", UNIT, x, y)
    mos = Mos(UNIT["w"], UNIT["l"], 1, x, y)
    left, right = mos.poly(0)
    draw.box(POLY, left, mos.top + ENDCAP, right, mos.top + HEAD_TOP)
    first, pitch = HEAD_CONTACT
    for n in range(int((right - left - first) // pitch) + 1):
        contact = left + first + n * pitch
        draw.box(CONT, contact - CONT_SIZE / 2, mos.top + HEAD_CONT, contact + CONT_SIZE / 2, mos.top + HEAD_CONT + CONT_SIZE)
    draw.box(METAL1, left + 0.26, y + GATE_TRACK - 0.13, right - 0.24, y + GATE_TRACK + 0.13)

    # source to the tie strip below
    source, drain = mos.column(0), mos.column(1)
    draw.box(METAL1, source - 0.08, y + TIE_BELOW + 0.33, source + 0.08, y)

    if slot(row, column) == "D":
        draw.box(METAL1, source - 0.08, y, source + 0.08, y + GATE_TRACK + 0.13)
        draw.box(METAL1, drain - 0.08, y, drain + 0.08, y + GATE_TRACK + 0.13)
        draw.box(METAL1, source - 0.08, y + GATE_TRACK - 0.13, drain + 0.08, y + GATE_TRACK + 0.13)


def ring_ties(draw, floor):
    """A tie strip under every tile row, above the last and under the steering row, joined by two side columns."""
    levels = [floor.branch_tie] + floor.strips
    for bottom in levels:
        draw.tie(floor.tie_left, bottom, floor.tie_right, bottom + TIE_WIDTH)
    for left in (floor.tie_left, floor.grid_right + TIE_SIDE):
        right = left + TIE_WIDTH
        draw.tie(left, levels[0], right, levels[-1] + TIE_WIDTH, contacts=False)
        for low, high in zip(levels, levels[1:]):
            draw.contact_line(left, low + TIE_WIDTH + 0.1, right, high - 0.1)
    draw.label(METAL1, "vdd", floor.tie_left + TIE_WIDTH / 2, 3 * PITCH_Y + 5.0)


# ------------------------------------------------------------------------------
# Steering branches
# ------------------------------------------------------------------------------

def branch(draw, floor, index):
    """Cascode over its steering pair; the drain line lands on the cascode source."""
    x = floor.drops[f"U{index}"]
    base_x = x - (CASCODE_AT[0] + COLUMN_LEFT + COLUMN_WIDTH / 2)
    base_y = floor.branch_y

    # q1 switch mirrored, so both sources meet in the middle
    draw.device("pmosHV", SWITCH, base_x + SWITCH_WIDTH, base_y, db.DTrans.M90)
    draw.device("pmosHV", SWITCH, base_x + SWITCH_B_X, base_y)
    draw.device("pmosHV", CASCODE, base_x + CASCODE_AT[0], base_y + CASCODE_AT[1])
    draw.box(PSD, base_x - 0.18, base_y - 0.40, base_x + SWITCH_B_X + 1.36, base_y + 4.40)

    # cascode drain to both switch sources
    left, bottom, right, top = CASCODE_BAR
    draw.box(METAL1, base_x + left, base_y + bottom, base_x + right, base_y + top)
    for left, right, end in CASCODE_LINKS:
        draw.box(METAL1, base_x + left, base_y + min(end, bottom), base_x + right, base_y + max(end, top))

    # switch drains to the side buses
    for drain_x, drain_y in (Q1_DRAIN, Q2_DRAIN):
        draw.via1(base_x + drain_x, base_y + drain_y, landing="column", track=True)

    # steering gates down to their pins
    for gate_left, name in ((POLY_LEFT, f"s{index}_b"), (SWITCH_B_X + POLY_LEFT, f"s{index}")):
        centre = base_x + gate_left + 0.25
        draw.box(POLY, base_x + gate_left, base_y + SWITCH_HEAD[0], base_x + gate_left + 0.5, base_y + SWITCH_HEAD[1])
        draw.cut(CONT, centre, base_y + SWITCH_CONT, CONT_SIZE)
        draw.box(METAL1, centre - 0.15, base_y + SWITCH_PAD[0], centre + 0.15, base_y + SWITCH_PAD[1])
        draw.via1(centre, base_y + SWITCH_CONT)
        draw.vwire(METAL2, centre, base_y + PIN_BOTTOM, base_y + SWITCH_CONT)
        draw.label(METAL2, name, centre, base_y + PIN_BOTTOM + 0.2)

    # cascode gate to the iarray bus
    cascode = Mos(CASCODE["w"], CASCODE["l"], 1, base_x + CASCODE_AT[0], base_y + CASCODE_AT[1])
    draw.via1(cascode.head(draw), base_y + IARRAY_BUS, track=True)

    # drain line lands on the cascode source
    draw.via1(x, base_y + LANDING[0], landing="column")
    draw.box(METAL2, x - 0.15, base_y + LANDING[1] - 0.25, x + 0.15, base_y + LANDING[0] + 0.25)
    draw.via2(x, base_y + LANDING[1])


def steering_row(draw, floor):
    for index in range(18):
        branch(draw, floor, index)
    left = floor.drops["U0"] - 0.3
    right = floor.drops["U17"] + 3.0
    for name, (bottom, top) in Q_BUSES.items():
        draw.box(METAL2, left, floor.branch_y + bottom, right, floor.branch_y + top)
        draw.label(METAL2, name, left + 0.5, floor.branch_y + (bottom + top) / 2)
    draw.hwire(METAL2, floor.branch_y + IARRAY_BUS, left, floor.iarray_x + WIRE / 2)


# ------------------------------------------------------------------------------
# Grid routes
# ------------------------------------------------------------------------------

def grid_routes(draw, floor):
    """Drain tracks with their drops to the steering row, and the gate line fed at the centre of every row."""
    for row in range(1, ROWS - 1):
        y = row * PITCH_Y
        for track in DRAIN_TRACKS + [GATE_TRACK]:
            draw.hwire(METAL2, y + track, 0, floor.grid_right)
        for column in range(1, COLUMNS - 1):
            kind = slot(row, column)
            track = y + DRAIN_TRACKS[column - 1]
            mos = Mos(UNIT["w"], UNIT["l"], 1, column * PITCH_X, y)
            if kind.startswith("U"):
                drop = floor.drops[kind]
                draw.via1(mos.column(1), track, landing="column", track=True)
                draw.via2(drop, track, track=True)
                draw.vwire(METAL3, drop, floor.branch_y + LANDING[1] - 0.25, track + 0.25)
                for offset in GATE_VIAS:
                    draw.via1(mos.x + offset, y + GATE_TRACK, landing=None, track=True)
            else:
                # the unused track of the reference row and of the spare row is held at vdd
                draw.via1(mos.column(0), track, landing="column", track=True)
        draw.via2(floor.centre_x, y + GATE_TRACK, track=True)
        draw.via3(floor.centre_x, y + GATE_TRACK)
    draw.vwire(METAL4, floor.centre_x, PITCH_Y + GATE_TRACK - 0.25, floor.bus_y["gate"] + 0.25)
    floor.reaches("gate", floor.centre_x)


def reference_routes(draw, floor):
    """Reference gate and drain rise in Metal3 to the buses over the grid."""
    row, column = next((r, c) for r in range(ROWS) for c in range(COLUMNS) if slot(r, c) == "REF")
    x, y = column * PITCH_X, row * PITCH_Y
    gate_x, gate_y = x + REF_GATE[0], y + REF_GATE[1]
    drain_x, drain_y = Mos(UNIT["w"], UNIT["l"], 1, x, y).column(1), y + REF_DRAIN_Y

    draw.box(METAL1, gate_x - 0.145, gate_y - 0.145, gate_x + 0.145, y + GATE_TRACK + 0.13)
    draw.via1(gate_x, gate_y)
    draw.via1(drain_x, drain_y, landing="column")
    for net, line_x, line_y in (("gref", gate_x, gate_y), ("dref", drain_x, drain_y)):
        draw.box(METAL2, line_x - 0.15, line_y - 0.7, line_x + 0.15, line_y + 0.25)
        draw.via2(line_x, line_y - 0.45)
        draw.vwire(METAL3, line_x, line_y - 0.7, floor.bus_y[net] + 0.25)
        draw.via2(line_x, floor.bus_y[net], track=True)
        floor.reaches(net, line_x)


# ------------------------------------------------------------------------------
# Buffer row
# ------------------------------------------------------------------------------

def buffer_row(draw, floor):
    """Devices side by side; supply columns drop to their ties, the rest rise to the buses."""
    levels = {"vdd": floor.strips[-1] + 0.05, "vss": floor.grid_top + SUBSTRATE_TIE + TIE_WIDTH - 0.05}
    x, y = BUFFER_LEFT, floor.device_y
    edges = {}
    for kind, devices in (("pmosHV", PMOS_ROW), ("nmosHV", NMOS_ROW)):
        left = x
        for name, _, w, l, ng, columns, gate in devices:
            mos = Mos(w, l, ng, x, y)
            draw.device(kind, {"w": w, "l": l, "ng": str(ng)}, x, y)
            centre = mos.head(draw)
            terminals = [(mos.column(n), net, "column") for n, net in enumerate(columns)]
            for position, net, landing in terminals + [(centre, gate, "pad")]:
                if net in levels:
                    draw.box(METAL1, position - 0.08, levels[net], position + 0.08, y)
                    continue
                start, half = (y, COLUMN_WIDTH / 2) if landing == "column" else (mos.top + HEAD_PAD[1], STUB / 2)
                draw.box(METAL1, position - half, start, position + half, floor.bus_y[net] + 0.145)
                draw.via1(position, floor.bus_y[net], landing, track=True)
                floor.reaches(net, position)
            x += mos.width + DEVICE_GAP
        edges[kind] = (left, x - DEVICE_GAP)
        x += GROUP_GAP - DEVICE_GAP

    # well over the PMOS, substrate tie under the NMOS
    left, right = edges["pmosHV"]
    draw.box(NWELL, left - WELL_MARGIN, floor.grid_top, right + WELL_MARGIN, floor.device_top + WELL_MARGIN)
    left, right = edges["nmosHV"]
    bottom = floor.grid_top + SUBSTRATE_TIE
    draw.tie(left - 0.6, bottom, right + 0.6, bottom + TIE_WIDTH, psd=True)
    draw.label(METAL1, "vss", left, bottom + TIE_WIDTH / 2)


def resistors(draw, floor):
    """Two legs joined at their right ends; the left ends drop to the gref and iarray buses."""
    base = floor.bus_y[BUSES[-1]] + RESISTOR_GAP
    legs = [(RESISTOR_LEFT, base + RESISTOR_STEP, "gref"), (RESISTOR_LEFT + RESISTOR_SHIFT, base, "iarray")]
    end_x, end_y, half_x, half_y = RESISTOR_END
    for x, y, net in legs:
        draw.device("rppd", RESISTOR, x, y, db.DTrans.R270)
        draw.via1(x + end_x, y + end_y)
        draw.via2(x + end_x, y + end_y)
        draw.vwire(METAL3, x + end_x, floor.bus_y[net] - 0.25, y + end_y + 0.25)
        draw.via2(x + end_x, floor.bus_y[net], track=True)
        floor.reaches(net, x + end_x)

    # rmid
    (upper_x, upper_y, _), (lower_x, lower_y, _) = legs
    joint = lower_x + RESISTOR_LENGTH + 0.6
    far = RESISTOR_LENGTH - end_x
    draw.box(METAL1, upper_x + far - half_x, upper_y + end_y - half_y, joint, upper_y + end_y + half_y)
    draw.box(METAL1, joint - 0.3, lower_y + end_y - half_y, joint, upper_y + end_y + half_y)
    draw.box(METAL1, lower_x + far - half_x, lower_y + end_y - half_y, joint, lower_y + end_y + half_y)


def buses(draw, floor):
    draw.via2(floor.centre_x, floor.bus_y["gate"], track=True)
    draw.via3(floor.centre_x, floor.bus_y["gate"])
    draw.via2(floor.iarray_x, floor.bus_y["iarray"], track=True)
    draw.via2(floor.iarray_x, floor.branch_y + IARRAY_BUS, track=True)
    draw.vwire(METAL3, floor.iarray_x, floor.branch_y + IARRAY_BUS - 0.25, floor.bus_y["iarray"] + 0.25)
    floor.reaches("iarray", floor.iarray_x)
    for net in EDGE_PORTS:
        floor.reaches(net, floor.left_edge + WIRE / 2)
    for net, y in floor.bus_y.items():
        low, high = floor.reach[net]
        draw.hwire(METAL2, y, low - WIRE / 2, max(high, low + BUS_SHORTEST) + WIRE / 2)
        if net in PORTS:
            draw.label(METAL2, net, low + BUS_SHORTEST / 2, y)


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("array")
    draw = Drawing(layout, top)
    floor = Floor()

    for row in range(ROWS):
        for column in range(COLUMNS):
            unit_tile(draw, row, column)
    ring_ties(draw, floor)
    steering_row(draw, floor)
    grid_routes(draw, floor)
    reference_routes(draw, floor)
    buffer_row(draw, floor)
    resistors(draw, floor)
    buses(draw, floor)

    # well and thick oxide over the grid, the steering row and the buffer
    left, right = floor.left_edge, floor.tie_right + WELL_MARGIN
    bottom = floor.branch_tie - WELL_MARGIN
    draw.box(NWELL, left, bottom, right, floor.grid_top + 0.62)
    draw.box(THICK_OX, left, bottom, right, floor.device_top + WELL_MARGIN)

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.write_context_info = False
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT, options)


main()
