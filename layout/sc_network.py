# ------------------------------------------------------------------------------
# sc_network.py    switched-capacitor network, unit grid and switches
# ------------------------------------------------------------------------------

import os

import klayout.db as db

OUTPUT  = "build/gds/sc_network.gds"
LIBRARY = "SG13_dev"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV      = (1, 0)
POLY       = (5, 0)
CONT       = (6, 0)
PSD        = (14, 0)
NWELL      = (31, 0)
THICK_OX   = (44, 0)
METAL1     = (8, 0)
VIA1       = (19, 0)
METAL2     = (10, 0)
VIA2       = (29, 0)
METAL3     = (30, 0)
VIA3       = (49, 0)
METAL4     = (50, 0)
VIA4       = (66, 0)
METAL5     = (67, 0)
TOP_VIA1   = (125, 0)
TOP_METAL1 = (126, 0)
TOP_VIA2   = (133, 0)
TOP_METAL2 = (134, 0)

LABEL = {METAL1: (8, 25), METAL2: (10, 25)}

# ------------------------------------------------------------------------------
# Cuts and wires, um
# ------------------------------------------------------------------------------

GRID          = 0.005
CONT_SIZE     = 0.16
CONT_PITCH    = 0.36
VIA_SIZE      = 0.19
TOP_VIA1_SIZE = 0.42
TOP_VIA2_SIZE = 0.90
WIRE          = 0.30   # Metal2 and Metal3
STUB          = 0.26   # Metal1 gate risers
TIE_WIDTH     = 0.38

# ------------------------------------------------------------------------------
# PCell frame of pmosHV and nmosHV, R0
# ------------------------------------------------------------------------------

COLUMN_LEFT  = 0.07
COLUMN_WIDTH = 0.16
POLY_LEFT    = 0.34
FINGER_EXTRA = 0.38    # finger pitch is l plus this
ACTIV_EXTRA  = 0.30    # diffusion width is ng fingers plus this
ENDCAP       = 0.18

HEAD_TOP  = 0.70
HEAD_CONT = 0.40
HEAD_PAD  = (0.35, 0.61)

# ------------------------------------------------------------------------------
# Unit grid
# ------------------------------------------------------------------------------

UNIT        = {"w": "16.33u", "l": "16.33u"}
HALF        = 8.165    # half the MIM side
PLATE_EDGE  = 8.765    # Metal5 from the unit centre
PITCH       = 20.0
RING_COLUMN = 5
RING_ROW    = 8

# Interior slots, top row first. Upper case is the p side and lower case the n
# side: I is CIN, F is CF, O is COFF and D a dummy. CIN and CF units sit in
# point-symmetric pairs, and COFF p takes (2, 0), (-1, 1) and (-1, -1) with
# COFF n mirrored, so all six groups have their centroid on the centre slot.
# Rows -1 to 1 hold no CF, so no row carries more than four top-plate nets.
#
# Most CF units sit next to the ring on purpose. Each unit couples about 0.1 fF
# into the top plates of its neighbours, and with CF in the middle of the grid
# the extracted CIN/CF came out 0.05 % low.
PLAN = [
    "D I f I I i F i D",
    "F i I i i I i I f",
    "f I i I I i I i F",
    "f i I i i I i I F",
    "i I i I I i I i I",
    "F i I i i I i I f",
    "D i I O I o i I D",
    "i I o i D i O I i",
    "D I i O I o I i D",
    "f I i I i i I i F",
    "I i I i I I i I i",
    "F I i I i i I i f",
    "F i I i I I i I f",
    "f I i I i i I i F",
    "D i F i I I f I D",
]

TOP_NET    = {"I": "cinp", "i": "cinn", "F": "sump", "f": "sumn", "O": "coffp", "o": "coffn", "D": "vss"}
BOTTOM_NET = {"I": "q1",   "i": "q2",   "F": "cfp",  "f": "cfn",  "O": "refp",  "o": "refn",  "D": "vss"}

# TopMetal2 stripes over a row and Metal4 stripes under it, offset from the row
# centre; odd rows take the opposite sign, so p and n nets swap sides.
TOP_TRACKS    = {"cinp": -6.0, "sump": -2.0, "coffp": -2.0, "sumn": 2.0, "coffn": 2.0, "cinn": 6.0}
BOTTOM_TRACKS = {"q1": -6.0, "cfp": -3.0, "refp": -3.0, "vss": 0.0, "cfn": 3.0, "refn": 3.0, "q2": 6.0}
TOP_STRIPE    = 2.0
BOTTOM_STRIPE = 0.3

# p-side collectors, x; the n side is mirrored. Metal3 runs under the ring
# column, where the dummy plates shield it from the top-plate stripes.
BOTTOM_COLLECTORS   = {"q1": 96.0, "cfp": 100.0, "refp": 104.0}
TOP_COLLECTORS      = {"sump": 112.0, "coffp": 116.0, "cinp": 120.0}
COLLECTOR_WIDTH     = 0.5
TOP_COLLECTOR_WIDTH = 2.0
RING_TAP_X          = 93.0    # vss stripe of the centre row onto the ring plate

# dummy ties, from the slot centre
BRIDGE_HALF  = 2.0
BRIDGE_REACH = 1.85           # beyond the MIM edge, into the plates
CENTRE_TAB   = (0.5, 1.5)     # Metal5 tab half width and depth below the MIM
CENTRE_LID   = (0.85, 1.73)   # TopMetal1 tab
CENTRE_VIA   = 1.1            # TopVia1 centre below the MIM

# ------------------------------------------------------------------------------
# Buses and switches
# ------------------------------------------------------------------------------

# Metal2 buses below the grid, top first, named for the p side. The n side
# takes the swapped name, so a side net has two halves, a shared net one line,
# and the pairs sump/sumn and off/off_b cross over at the axis. No device
# in the schematic uses pwr, so its bus is a short labelled stub.
BUSES = [
    "q1", "cfp", "refp", "outn", "vref", "vss",
    "samp", "samp_b", "xa", "xa_b", "xb", "xb_b", "az", "az_b", "int", "int_b", "pwr_b", "pwr",
    "off", "off_b", "vcm", "sump", "sumn", "coffp", "cinp",
]
SWAP = {
    "cinp": "cinn", "coffp": "coffn", "refp": "refn", "cfp": "cfn", "q1": "q2",
    "sump": "sumn", "outn": "outp", "off": "off_b",
}
SWAP |= {n: p for p, n in SWAP.items()}
CROSSED = [("off", "off_b"), ("sump", "sumn")]

BUS_TOP       = -172.0
BUS_PITCH     = 1.0
BUS_SHORTEST  = 3.0
CROSS_GAP     = 1.5    # half gap of a crossover at the axis
DEVICE_START  = 3.0
DEVICE_GAP    = 1.6
GROUP_GAP     = 3.5
DEVICE_BELOW  = 1.2    # lowest bus above the tallest gate head
SUBSTRATE_TIE = 0.72   # tie strip tops below the diffusion
WELL_TIE      = 1.0
WELL_MARGIN   = 1.0

# p side from the axis out: name, kind, w, l, ng, nets of the columns, gate net
PMOS_ROW = [
    ("XSVP2", "pmosHV", "2u",   "0.45u", 1, ["cinp", "vcm"],         "samp_b"),
    ("XAP2",  "pmosHV", "4u",   "0.45u", 1, ["cinp", "sump"],        "xa_b"),
    ("XBP2",  "pmosHV", "4u",   "0.45u", 1, ["cinp", "sumn"],        "xb_b"),
    ("XOSP2", "pmosHV", "1u",   "0.45u", 1, ["coffp", "vcm"],        "samp_b"),
    ("XOAP2", "pmosHV", "1u",   "0.45u", 1, ["coffp", "sump"],       "xa_b"),
    ("XOBP2", "pmosHV", "1u",   "0.45u", 1, ["coffp", "sumn"],       "xb_b"),
    ("XRP2",  "pmosHV", "2u",   "0.45u", 1, ["refp", "vref"],        "off_b"),
    ("XFZP2", "pmosHV", "2u",   "0.45u", 1, ["cfp", "vcm"],          "az_b"),
    ("XFIP2", "pmosHV", "4u",   "0.45u", 1, ["cfp", "outn"],         "int_b"),
]
NMOS_ROW = [
    ("XSVP1", "nmosHV", "1u",   "0.45u", 1, ["cinp", "vcm"],         "samp"),
    ("XAP1",  "nmosHV", "2u",   "0.45u", 1, ["cinp", "sump"],        "xa"),
    ("XBP1",  "nmosHV", "2u",   "0.45u", 1, ["cinp", "sumn"],        "xb"),
    ("XDP",   "nmosHV", "1u",   "1u",    1, ["cinp", "vss"],         "pwr_b"),
    ("XOSP1", "nmosHV", "0.5u", "0.45u", 1, ["coffp", "vcm"],        "samp"),
    ("XOAP1", "nmosHV", "0.5u", "0.45u", 1, ["coffp", "sump"],       "xa"),
    ("XOBP1", "nmosHV", "0.5u", "0.45u", 1, ["coffp", "sumn"],       "xb"),
    ("XODP",  "nmosHV", "0.5u", "0.45u", 1, ["coffp", "vss"],        "pwr_b"),
    ("XRP1",  "nmosHV", "1u",   "0.45u", 1, ["refp", "vref"],        "off"),
    ("XRP3",  "nmosHV", "1u",   "0.45u", 1, ["refp", "vss"],         "off_b"),
    ("XFZP1", "nmosHV", "1u",   "0.45u", 1, ["cfp", "vcm"],          "az"),
    ("XFIP1", "nmosHV", "2u",   "0.45u", 1, ["cfp", "outn"],         "int"),
    ("XFDP",  "nmosHV", "0.5u", "1u",    1, ["cfp", "vss"],          "pwr_b"),
    ("XTQ1",  "nmosHV", "8u",   "0.45u", 2, ["vss", "q1", "vss"],    "pwr_b"),
]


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

    def device(self, kind, parameters, x, y):
        self.place(kind, parameters, db.DTrans(snap(x), snap(y)))

    def place(self, kind, parameters, transform):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(kind, LIBRARY, parameters)
        self.cell.insert(db.DCellInstArray(self.variants[key].cell_index(), transform))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pad(self, layer, x, y, half_x=0.15, half_y=0.25):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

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

    def via1(self, x, y, landing="pad"):
        """landing is a Metal1 pad, a narrow one on a contact column, or none on a gate riser; the bus is the Metal2."""
        self.cut(VIA1, x, y, VIA_SIZE)
        if landing:
            half = 0.105 if landing == "column" else 0.145
            self.box(METAL1, x - half, y - 0.145, x + half, y + 0.145)

    def via2(self, x, y):
        self.cut(VIA2, x, y, VIA_SIZE)
        self.pad(METAL3, x, y)

    def stack(self, x, y):
        """TopMetal1 down to a Metal2 bus."""
        self.cut(TOP_VIA1, x, y, TOP_VIA1_SIZE)
        self.pad(METAL5, x, y, 0.31, 0.31)
        self.cut(VIA4, x, y, VIA_SIZE)
        self.pad(METAL4, x, y)
        self.cut(VIA3, x, y, VIA_SIZE)
        self.via2(x, y)

    def hwire(self, layer, y, left, right, width=WIRE):
        self.box(layer, left, y - width / 2, right, y + width / 2)

    def vwire(self, layer, x, bottom, top, width=WIRE):
        self.box(layer, x - width / 2, bottom, x + width / 2, top)

    def tie(self, left, bottom, right, top, psd=False):
        self.box(ACTIV, left, bottom, right, top)
        self.box(METAL1, left + 0.05, bottom + 0.05, right - 0.05, top - 0.05)
        self.contact_line(left, bottom, right, top)
        if psd:
            self.box(PSD, left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)


class Mirror(Drawing):
    """The n side: the same calls, reflected about the axis, with the nets renamed."""

    def __init__(self, drawing):
        self.layout = drawing.layout
        self.cell = drawing.cell
        self.variants = drawing.variants

    def box(self, layer, left, bottom, right, top):
        super().box(layer, -left, bottom, -right, top)

    def label(self, layer, text, x, y):
        super().label(layer, SWAP.get(text, text), -x, y)

    def device(self, kind, parameters, x, y):
        self.place(kind, parameters, db.DTrans(db.DTrans.M90, snap(-x), snap(y)))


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
    """Lines and edges shared by the parts of the block."""

    def __init__(self):
        self.bus_y = {net: BUS_TOP - n * BUS_PITCH for n, net in enumerate(BUSES)}
        tallest = max(micron(w) / ng for _, _, w, _, ng, _, _ in PMOS_ROW + NMOS_ROW)
        self.device_y = self.bus_y[BUSES[-1]] - DEVICE_BELOW - HEAD_TOP - tallest
        self.device_top = self.device_y + tallest
        self.reach = {}

    def reaches(self, net, x):
        """Keeps the p-side extent of a bus; the n side is its mirror."""
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))


def slot(column, row):
    if abs(column) == RING_COLUMN or abs(row) == RING_ROW:
        return "D"
    return PLAN[RING_ROW - 1 - row].split()[column + RING_COLUMN - 1]


def is_dummy(column, row):
    return slot(column, row) == "D" and (column, row) != (0, 0)


def side_of(net):
    """+1 for a p-side net, -1 for an n-side one."""
    return 1 if net in ("cinp", "coffp", "sump", "q1", "refp", "cfp") else -1


# ------------------------------------------------------------------------------
# Unit grid
# ------------------------------------------------------------------------------

def units(draw):
    for column in range(-RING_COLUMN, RING_COLUMN + 1):
        for row in range(-RING_ROW, RING_ROW + 1):
            draw.device("cmim", UNIT, column * PITCH - HALF, row * PITCH - HALF)


def dummy_ties(draw):
    """Bridges join every dummy to its neighbours; a TopVia1 in each one shorts the plates."""
    for column in range(-RING_COLUMN, RING_COLUMN + 1):
        for row in range(-RING_ROW, RING_ROW + 1):
            if not is_dummy(column, row):
                continue
            x, y = column * PITCH, row * PITCH
            if column < RING_COLUMN and is_dummy(column + 1, row):
                for layer in (METAL5, TOP_METAL1):
                    draw.box(layer, x + HALF - BRIDGE_REACH, y - BRIDGE_HALF, x + PITCH - HALF + BRIDGE_REACH, y + BRIDGE_HALF)
                draw.cut(TOP_VIA1, x + PITCH / 2, y, TOP_VIA1_SIZE)
            if row < RING_ROW and is_dummy(column, row + 1):
                for layer in (METAL5, TOP_METAL1):
                    draw.box(layer, x - BRIDGE_HALF, y + HALF - BRIDGE_REACH, x + BRIDGE_HALF, y + PITCH - HALF + BRIDGE_REACH)
                draw.cut(TOP_VIA1, x, y + PITCH / 2, TOP_VIA1_SIZE)

    # The centre dummy has no dummy beside it, so its top plate drops through a
    # tab of its own below the MIM, and its bottom plate goes to the centre row's
    # vss stripe.
    tab_half, tab_depth = CENTRE_TAB
    lid_half, lid_depth = CENTRE_LID
    draw.box(METAL5, -tab_half, -PLATE_EDGE + 0.1, tab_half, -HALF - tab_depth)
    draw.box(TOP_METAL1, -lid_half, -HALF + 0.1, lid_half, -HALF - lid_depth)
    draw.cut(TOP_VIA1, 0, -HALF - CENTRE_VIA, TOP_VIA1_SIZE)


def row_tracks(row, tracks):
    sign = 1 if row % 2 == 0 else -1
    return {net: sign * offset for net, offset in tracks.items()}


def stripes(draw):
    """TopMetal2 over each row for the top plates, Metal4 under it for the bottom plates, each out to its collector."""
    reach = {}
    for row in range(-RING_ROW + 1, RING_ROW):
        y = row * PITCH
        top, bottom = row_tracks(row, TOP_TRACKS), row_tracks(row, BOTTOM_TRACKS)
        found = {}
        for column in range(-RING_COLUMN + 1, RING_COLUMN):
            kind = slot(column, row)
            x = column * PITCH
            if kind != "D":
                draw.cut(TOP_VIA2, x, y + top[TOP_NET[kind]], TOP_VIA2_SIZE)
                found.setdefault(("top", TOP_NET[kind]), []).append(x)
            if kind != "D" or column == 0:
                draw.cut(VIA4, x, y + bottom[BOTTOM_NET[kind]], VIA_SIZE)
                found.setdefault(("bottom", BOTTOM_NET[kind]), []).append(x)

        for (level, net), places in found.items():
            sign = side_of(net)
            if net == "vss":
                draw.hwire(METAL4, y + bottom[net], -RING_TAP_X - 0.3, RING_TAP_X + 0.3, BOTTOM_STRIPE)
                for x in (-RING_TAP_X, RING_TAP_X):
                    draw.cut(VIA4, x, y + bottom[net], VIA_SIZE)
                continue
            start = min(places) if sign > 0 else max(places)
            if level == "top":
                end = sign * TOP_COLLECTORS[net if sign > 0 else SWAP[net]]
                draw.hwire(TOP_METAL2, y + top[net], start - sign * 1.0, end + sign * 1.0, TOP_STRIPE)
                draw.cut(TOP_VIA2, end, y + top[net], TOP_VIA2_SIZE)
                line = y + top[net]
            else:
                end = sign * BOTTOM_COLLECTORS[net if sign > 0 else SWAP[net]]
                draw.hwire(METAL4, y + bottom[net], start - sign * 0.4, end + sign * 0.3, BOTTOM_STRIPE)
                draw.cut(VIA3, end, y + bottom[net], VIA_SIZE)
                line = y + bottom[net]
            low, high = reach.get(net, (line, line))
            reach[net] = (min(low, line), max(high, line))
    return reach


def collectors(draw, floor, reach):
    """p-side collectors down to their buses; the n side is drawn as the mirror."""
    top = {net: max(reach[net][1], reach[SWAP[net]][1]) for net in [*BOTTOM_COLLECTORS, *TOP_COLLECTORS]}
    for net, x in BOTTOM_COLLECTORS.items():
        bus = floor.bus_y[net]
        draw.vwire(METAL3, x, bus - 0.25, top[net] + 0.3, COLLECTOR_WIDTH)
        draw.cut(VIA2, x, bus, VIA_SIZE)
        floor.reaches(net, x)
    for net, x in TOP_COLLECTORS.items():
        bus = floor.bus_y[net]
        draw.vwire(TOP_METAL1, x, bus - 1.0, top[net] + 1.0, TOP_COLLECTOR_WIDTH)
        draw.stack(x, bus)
        floor.reaches(net, x)


def ring_to_bus(draw, floor):
    """The bottom ring plate drops to the vss bus on the axis."""
    top = -RING_ROW * PITCH - HALF + 1.0
    draw.cut(VIA4, 0, top, VIA_SIZE)
    draw.pad(METAL4, 0, top)
    draw.cut(VIA3, 0, top, VIA_SIZE)
    draw.vwire(METAL3, 0, floor.bus_y["vss"] - 0.25, top + 0.25)
    draw.cut(VIA2, 0, floor.bus_y["vss"], VIA_SIZE)
    floor.reaches("vss", 0)


# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

def switches(draw, floor):
    """p-side devices from the axis out; columns and gates rise to their buses, vss columns drop to the tie."""
    y = floor.device_y
    tie_top = y - SUBSTRATE_TIE
    x = DEVICE_START
    edges = {}
    for kind, devices in (("pmosHV", PMOS_ROW), ("nmosHV", NMOS_ROW)):
        left = x
        for name, _, w, l, ng, columns, gate in devices:
            mos = Mos(w, l, ng, x, y)
            draw.device(kind, {"w": w, "l": l, "ng": str(ng)}, x, y)
            centre = mos.head(draw)
            for n, net in enumerate(columns):
                position = mos.column(n)
                if net == "vss":
                    draw.box(METAL1, position - 0.08, tie_top - 0.1, position + 0.08, y)
                    continue
                bus = floor.bus_y[net]
                draw.box(METAL1, position - 0.08, y, position + 0.08, bus + 0.145)
                draw.via1(position, bus, "column")
                floor.reaches(net, position)
            bus = floor.bus_y[gate]
            draw.box(METAL1, centre - STUB / 2, mos.top + HEAD_PAD[1] - 0.05, centre + STUB / 2, bus + 0.145)
            draw.via1(centre, bus, None)
            floor.reaches(gate, centre)
            x += mos.width + DEVICE_GAP
        edges[kind] = (left, x - DEVICE_GAP)
        x += GROUP_GAP - DEVICE_GAP

    # substrate tie under the NMOS, up to the vss bus at its far end
    left, right = edges["nmosHV"]
    riser = right + 1.0
    draw.tie(left - 0.6, tie_top - TIE_WIDTH, riser + 0.4, tie_top, psd=True)
    draw.box(METAL1, riser - 0.08, tie_top - 0.1, riser + 0.08, floor.bus_y["vss"] + 0.145)
    draw.via1(riser, floor.bus_y["vss"], "column")
    floor.reaches("vss", riser)
    return edges


def wells(draw, floor, edges):
    """One well over both PMOS groups with its tie across the axis, thick oxide over all switches."""
    y = floor.device_y
    right = edges["pmosHV"][1]
    tie_top = y - WELL_TIE
    draw.tie(-right, tie_top - TIE_WIDTH, right, tie_top)
    top = floor.device_top + HEAD_TOP + WELL_MARGIN
    draw.box(NWELL, -right - WELL_MARGIN, tie_top - TIE_WIDTH - WELL_MARGIN, right + WELL_MARGIN, top)
    draw.label(METAL1, "vdd", 0, tie_top - TIE_WIDTH / 2)

    outer = edges["nmosHV"][1] + 2.5
    draw.box(THICK_OX, -outer, tie_top - TIE_WIDTH - 2.0, outer, top)
    draw.label(METAL1, "vss", edges["nmosHV"][0], y - SUBSTRATE_TIE - TIE_WIDTH / 2)
    draw.label(METAL1, "vss", -edges["nmosHV"][0], y - SUBSTRATE_TIE - TIE_WIDTH / 2)


# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------

def crossover(draw, floor, upper, lower):
    """upper turns into the lower track across the axis in Metal3, lower into the upper one in Metal2."""
    high, low = floor.bus_y[upper], floor.bus_y[lower]
    jog = -CROSS_GAP + 0.8
    draw.via2(CROSS_GAP, high)
    draw.hwire(METAL3, high, -CROSS_GAP, CROSS_GAP)
    draw.vwire(METAL3, -CROSS_GAP, low - 0.15, high + 0.15)
    draw.via2(-CROSS_GAP, low)
    draw.hwire(METAL2, low, jog - WIRE / 2, CROSS_GAP)
    draw.vwire(METAL2, jog, low - WIRE / 2, high + WIRE / 2)
    draw.hwire(METAL2, high, -CROSS_GAP, jog + WIRE / 2)


def buses(draw, floor):
    crossed = {net for pair in CROSSED for net in pair}
    for net, y in floor.bus_y.items():
        low, high = floor.reach.get(net, (DEVICE_START, DEVICE_START + BUS_SHORTEST))
        high = max(high, low + BUS_SHORTEST)
        if SWAP.get(net, net) == net:
            draw.hwire(METAL2, y, -high - 0.25, high + 0.25)
            draw.label(METAL2, net, -high, y)
            continue
        if net in crossed:
            low = CROSS_GAP
        for side in (draw, Mirror(draw)):
            side.hwire(METAL2, y, low - 0.25, high + 0.25)
            side.label(METAL2, net, high, y)
    for upper, lower in CROSSED:
        crossover(draw, floor, upper, lower)


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("sc_network")
    draw = Drawing(layout, top)
    floor = Floor()

    units(draw)
    dummy_ties(draw)
    reach = stripes(draw)
    ring_to_bus(draw, floor)
    for side in (draw, Mirror(draw)):
        collectors(side, floor, reach)
    for side in (draw, Mirror(draw)):
        edges = switches(side, floor)
    wells(draw, floor, edges)
    buses(draw, floor)

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.write_context_info = False
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT, options)


main()
