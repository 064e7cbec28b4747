# ------------------------------------------------------------------------------
# amplifier.py    chopped two-stage amplifier, rows, buses and Miller capacitors
# ------------------------------------------------------------------------------

import os

import klayout.db as db

OUTPUT  = "build/gds/amplifier.gds"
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

LABEL = {METAL1: (8, 25), METAL2: (10, 25)}

# ------------------------------------------------------------------------------
# Cuts and wires, um
# ------------------------------------------------------------------------------

GRID          = 0.005
CONT_SIZE     = 0.16
CONT_PITCH    = 0.36
VIA_SIZE      = 0.19
TOP_VIA1_SIZE = 0.42
WIRE          = 0.30   # Metal2 and Metal3
STUB          = 0.26   # Metal1 gate risers
TIE_WIDTH     = 0.38
TAB_WIDTH     = 2.0    # TopMetal1 and Metal5 tabs of the capacitors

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
# Sizes
# ------------------------------------------------------------------------------

# schematic sizes, w and l in um
SIZES = {
    "XMB":       ("pmosHV",  8.0, 2.0, 1),
    "XMT":       ("pmosHV", 25.6, 2.0, 2),
    "XM1":       ("pmosHV", 80.0, 1.0, 4),
    "XM3":       ("nmosHV", 17.0, 4.0, 2),
    "XM8":       ("pmosHV",  0.8, 2.0, 1),
    "XM5P":      ("nmosHV", 64.0, 1.0, 4),
    "XM7P":      ("pmosHV", 25.6, 2.0, 2),
    "XMCTA":     ("pmosHV",  3.2, 2.0, 1),
    "XMCA":      ("pmosHV",  2.0, 2.0, 1),
    "XMCX":      ("nmosHV",  4.0, 4.0, 1),
    "XPB":       ("pmosHV",  1.0, 0.5, 1),
    "XPX":       ("nmosHV",  1.0, 0.5, 1),
    "chopper_n": ("nmosHV",  1.0, 0.5, 1),
    "chopper_p": ("pmosHV",  2.0, 0.5, 1),
    "switch_n":  ("nmosHV",  4.0, 0.5, 1),
    "switch_p":  ("pmosHV",  8.0, 0.5, 1),
}
RESISTOR  = {"w": "1u", "l": "12u", "b": "0"}
CAPACITOR = {"w": "54.8u", "l": "54.8u"}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# p side from the axis out: name, size, parts, nets of the columns, gate net.
# A device in parts has one part on each side. The n side is the mirror with
# the nets swapped, unless MIRROR says otherwise.
PMOS_ROW = [
    ("XM2",   "XM1",       2, ["tail", "firstn", "tail"],  "gaten1"),
    ("XM1",   "XM1",       2, ["tail", "firstp", "tail"],  "gatep1"),
    ("XMT",   "XMT",       2, ["tail", "vdd"],             "iamp"),
    ("XMB",   "XMB",       1, ["iamp", "vdd"],             "iamp"),
    ("XM8",   "XM8",       1, ["firstp", "vdd"],           "iamp"),
    ("XMCTA", "XMCTA",     1, ["cmsa", "vdd"],             "iamp"),
    ("XMCA2", "XMCA",      1, ["cmsa", "cmy"],             "vcm"),
    ("XMCA1", "XMCA",      1, ["cmsa", "cmx"],             "outp"),
    ("XM7P",  "XM7P",      1, ["vdd", "drivep", "vdd"],    "iamp"),
    ("XCIA",  "chopper_p", 1, ["sump", "gatep1"],          "chop"),
    ("XCIC",  "chopper_p", 1, ["sump", "gaten1"],          "chop_b"),
    ("XCSA",  "chopper_p", 1, ["firstp", "gatep"],         "chop"),
    ("XCSD",  "chopper_p", 1, ["firstn", "gatep"],         "chop_b"),
    ("XAZN",  "switch_p",  1, ["outn", "sump"],            "az_b"),
    ("XPB",   "XPB",       1, ["vdd", "iamp"],             "pwr"),
]
NMOS_ROW = [
    ("XM4",   "XM3",       2, ["firstn", "vss"],                         "cmx"),
    ("XM3",   "XM3",       2, ["firstp", "vss"],                         "cmx"),
    ("XMCX",  "XMCX",      1, ["cmx", "vss"],                            "cmx"),
    ("XM5P",  "XM5P",      1, ["vss", "drivep", "vss", "drivep", "vss"], "gatep"),
    ("XPOP",  "XPX",       1, ["drivep", "vss"],                         "pwr_b"),
    ("XPGP",  "XPX",       1, ["gatep", "vss"],                          "pwr_b"),
    ("XCIA",  "chopper_n", 1, ["sump", "gatep1"],                        "chop_b"),
    ("XCIC",  "chopper_n", 1, ["sump", "gaten1"],                        "chop"),
    ("XCSA",  "chopper_n", 1, ["firstp", "gatep"],                       "chop_b"),
    ("XCSD",  "chopper_n", 1, ["firstn", "gatep"],                       "chop"),
    ("XAZN",  "switch_n",  1, ["outn", "sump"],                          "az"),
    ("XPX",   "XPX",       1, ["cmx", "vss"],                            "pwr_b"),
]

# The pair and its loads keep their nets on the n side, so both read ABBA
# across the axis. XMCY is the mirror of XMCX, the bias diode gets a dummy on
# vdd as its mirror, and the two power-down switches have none.
MIRROR = {
    "XM1":  {},
    "XM2":  {},
    "XM3":  {},
    "XM4":  {},
    "XMCX": {"cmx": "cmy"},
    "XMB":  "dummy",
    "XPB":  None,
    "XPX":  None,
}

SWAP = {
    "firstp": "firstn", "gatep1": "gaten1", "gatep": "gaten", "drivep": "driven",
    "outp": "outn", "sump": "sumn", "cmsa": "cmsb",
}
SWAP |= {n: p for p, n in SWAP.items()}

# The pair fingers are 20 um long, beyond the latch-up reach of the tie strip
# alone, so tie columns stand at the axis and outside each listed device.
WELL_COLUMNS  = ["XM2", "XM1"]

# Devices line up at the top, next to their tracks, so risers stay short. PMOS
# tops stop at 18.5 um, within the 20 um latch-up reach of the tie strip.
PMOS_TOP      = 18.5

DEVICE_START  = 0.8    # half the gap at the axis
DEVICE_GAP    = 1.6
SUBSTRATE_TIE = 0.72   # tie strip tops below the diffusion
WELL_TIE      = 1.0
WELL_MARGIN   = 1.0
OXIDE_MARGIN  = 2.5

# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------

# Metal2 tracks over each row, nearest the devices first. A "p/n" track holds
# the p net on the p side and the n net on the n side. Every input switch
# sits on the side of its summing node, so sump and sumn stay on their own
# half, next to the devices and away from the clock tracks.
NMOS_BAND = [
    "sump/sumn", "pwr_b", "cmx", "cmy", "firstp", "firstn", "gatep/gaten", "gatep1", "gaten1",
    "outp", "drivep/driven", "outn", "chop", "chop_b", "az",
]
PMOS_BAND = [
    "sump/sumn", "pwr", "tail", "firstp", "firstn", "gatep1", "gaten1", "iamp", "cmsa/cmsb",
    "cmx", "cmy", "vcm", "outp", "drivep/driven", "outn", "gatep/gaten", "chop", "chop_b", "az_b",
]

DEVICE_BELOW = 1.2     # first track beyond the tallest gate head
BUS_PITCH    = 1.0
BUS_SHORTEST = 3.0
BAND_GAP     = 1.2     # between the last tracks of the two bands

# Metal3 jumpers between the bands on the p side, mirrored to the n side. The
# clock jumpers stand clear of the summing-node tracks.
JUMPERS = {
    "firstp": 6.0,
    "cmx":    8.0,
    "gatep1": 10.0,
    "outp":   24.0,
    "drivep": 26.0,
    "chop":   28.0,
    "chop_b": 30.0,
    "sump":   40.0,
    "gatep":  46.0,
}
JUMPER_MIRROR = SWAP | {"cmx": "cmy"}

# outputs and drains run out side by side to the cell edge
EDGE_PORTS = ["drivep", "outp"]
PORTS = {
    "iamp": "pmos", "vcm": "pmos", "pwr": "pmos", "az_b": "pmos",
    "pwr_b": "nmos", "sump": "nmos", "sumn": "nmos", "chop": "nmos", "chop_b": "nmos", "az": "nmos",
}

# ------------------------------------------------------------------------------
# Miller network, p side
# ------------------------------------------------------------------------------

CAP_LEFT       = 2.0   # MIM edge from the axis
PLATE_MARGIN   = 0.6   # Metal5 plate beyond the MIM
RESISTOR_LEFT  = 47.0  # body from here out, gate end outermost
RESISTOR_ABOVE = 2.5   # body bottom above the well
CAP_ABOVE      = 3.0   # plate bottom above the resistor body
DRIVE_DROP     = 53.6  # bottom plate down to the drain track
RESISTOR_PAD   = (-0.28, -0.5)   # pad centre from the R270 origin


def snap(value):
    return round(value / GRID) * GRID


def micron(text):
    return float(text.rstrip("u"))


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    """Shapes in a frame of its own, which the transform places in the cell."""

    def __init__(self, layout, cell, variants, transform=db.DTrans()):
        self.layout = layout
        self.cell = cell
        self.variants = variants
        self.transform = transform

    def box(self, layer, left, bottom, right, top):
        shape = db.DBox(snap(left), snap(bottom), snap(right), snap(top)).transformed(self.transform)
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def point(self, x, y):
        return self.transform * db.DPoint(snap(x), snap(y))

    def label(self, layer, text, x, y):
        where = self.point(x, y)
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(where.x, where.y)))

    def device(self, kind, parameters, x, y, rotation=db.DTrans.R0):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(kind, LIBRARY, parameters)
        placed = self.transform * db.DTrans(rotation, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(self.variants[key].cell_index(), placed))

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
        """landing is a Metal1 pad, a narrow one on a contact column, or none on a gate riser."""
        self.cut(VIA1, x, y, VIA_SIZE)
        if landing:
            half = 0.105 if landing == "column" else 0.145
            self.box(METAL1, x - half, y - 0.145, x + half, y + 0.145)

    def via2(self, x, y):
        self.cut(VIA2, x, y, VIA_SIZE)
        self.pad(METAL3, x, y)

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

    def well_column(self, x, bottom, top):
        """A tie column standing on the tie strip, its contacts clear of the strip's."""
        self.tie(x - TIE_WIDTH / 2, bottom, x + TIE_WIDTH / 2, top)
        self.box(METAL1, x - TIE_WIDTH / 2 + 0.05, bottom - 0.1, x + TIE_WIDTH / 2 - 0.05, bottom + 0.1)


class Mos:
    """Columns and gates of a pmosHV or nmosHV placed at (x, y), R0."""

    def __init__(self, w, l, ng, x, y):
        self.l, self.ng = l, ng
        self.finger = w / ng
        self.x, self.y = x, y
        self.pitch = l + FINGER_EXTRA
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


def unit(size, parts):
    kind, w, l, ng = SIZES[size]
    return kind, w / parts, l, ng // parts


def tallest(devices):
    return max(SIZES[size][1] / SIZES[size][3] for _, size, _, _, _ in devices)


def mirrored(name, columns, gate):
    """Nets of the n-side copy, or None where there is none."""
    rule = MIRROR.get(name, SWAP)
    if rule is None:
        return None
    if rule == "dummy":
        return ["vdd"] * len(columns), "vdd"
    return [rule.get(net, net) for net in columns], rule.get(gate, gate)


class Band:
    """Metal2 tracks over one row, with the reach of every net on them."""

    def __init__(self, tracks, first, draw):
        self.draw = draw
        self.y = {}
        self.pairs = []
        for n, track in enumerate(tracks):
            for net in track.split("/"):
                self.y[net] = first + n * BUS_PITCH
            if "/" in track:
                self.pairs.append(tuple(track.split("/")))
        self.reach = {}

    def level(self, net):
        """Track height in the cell."""
        return self.draw.point(0, self.y[net]).y

    def reaches(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def wires(self, labels):
        for p, n in self.pairs:
            if p in self.reach and n in self.reach:
                assert self.reach[p][0] > 1.0 and self.reach[n][1] < -1.0, f"{p}/{n} cross the axis"
        for net, (low, high) in self.reach.items():
            if high - low < BUS_SHORTEST:
                if low > 0:
                    high = low + BUS_SHORTEST
                else:
                    low = high - BUS_SHORTEST
            self.draw.hwire(METAL2, self.y[net], low - 0.25, high + 0.25)
            if net in labels:
                end = high if abs(high) >= abs(low) else low
                self.draw.label(METAL2, net, end - 0.2 if end > 0 else end + 0.2, self.y[net])


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

def row(draw, band, devices, side, supply):
    """Devices from the axis out in a frame whose y grows from the tie to the band.
    Supply columns drop to the tie, the rest rise to their tracks."""
    tie_top = -(SUBSTRATE_TIE if supply == "vss" else WELL_TIE)
    top = tallest(devices) if supply == "vss" else PMOS_TOP
    sign = 1 if side == "p" else -1
    x = DEVICE_START
    for name, size, parts, columns, gate in devices:
        kind, w, l, ng = unit(size, parts)
        mos = Mos(w, l, ng, x, max(0, top - w / ng))
        x += mos.width + DEVICE_GAP
        if name in WELL_COLUMNS:
            gap = x - DEVICE_GAP / 2
            draw.well_column(gap, tie_top, mos.top)
        if side == "n":
            nets = mirrored(name, columns, gate)
            if nets is None:
                continue
            columns, gate = nets
        draw.device(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, mos.x, mos.y)
        centre = mos.head(draw)

        # dummy with every terminal on the supply
        if gate == supply:
            for n in range(len(columns)):
                position = mos.column(n)
                draw.box(METAL1, position - 0.08, tie_top - 0.1, position + 0.08, mos.top + HEAD_PAD[1])
            draw.box(METAL1, mos.column(0) - 0.08, mos.top + HEAD_PAD[0], mos.column(ng) + 0.08, mos.top + HEAD_PAD[1])
            continue

        for n, net in enumerate(columns):
            position = mos.column(n)
            if net == supply:
                draw.box(METAL1, position - 0.08, tie_top - 0.1, position + 0.08, mos.y)
                continue
            track = band.y[net]
            draw.box(METAL1, position - 0.08, mos.y, position + 0.08, track + 0.145)
            draw.via1(position, track, "column")
            band.reaches(net, sign * position)
        track = band.y[gate]
        draw.box(METAL1, centre - STUB / 2, mos.top + HEAD_PAD[1] - 0.05, centre + STUB / 2, track + 0.145)
        draw.via1(centre, track, None)
        band.reaches(gate, sign * centre)
    return x - DEVICE_GAP


def tie_and_well(draw, right, top, supply):
    """Tie strip across both sides under the row, and the well under the PMOS row."""
    if supply == "vss":
        bottom = -SUBSTRATE_TIE - TIE_WIDTH
        draw.tie(-right - 0.6, bottom, right + 0.6, -SUBSTRATE_TIE, psd=True)
    else:
        bottom = -WELL_TIE - TIE_WIDTH
        draw.tie(-right, bottom, right, -WELL_TIE)
        draw.well_column(0, -WELL_TIE, top)
        draw.box(NWELL, -right - WELL_MARGIN, bottom - WELL_MARGIN, right + WELL_MARGIN, top + HEAD_TOP + WELL_MARGIN)
    draw.label(METAL1, supply, 0, bottom + TIE_WIDTH / 2)
    return bottom


# ------------------------------------------------------------------------------
# Miller network
# ------------------------------------------------------------------------------

def miller(draw, side, pmos_band, row_top):
    """Resistor above the well and capacitor above it. The gate end and the bottom
    plate drop in Metal3 to their tracks, the other end rises to the top plate."""
    resistor_y = row_top + RESISTOR_ABOVE + 1.0
    draw.device("rppd", RESISTOR, RESISTOR_LEFT, resistor_y, db.DTrans.R270)
    pad_x, pad_y = RESISTOR_PAD
    inner_x, far_x = RESISTOR_LEFT + pad_x, RESISTOR_LEFT + micron(RESISTOR["l"]) - pad_x
    end_y = resistor_y + pad_y

    gate, drain = ("gatep", "drivep") if side == "p" else ("gaten", "driven")

    # gate end down to the PMOS band
    track = pmos_band.level(gate)
    draw.via1(far_x, end_y, None)
    draw.pad(METAL2, far_x, end_y)
    draw.via2(far_x, end_y)
    draw.vwire(METAL3, far_x, track - 0.25, end_y + 0.25)
    draw.via2(far_x, track)
    pmos_band.reaches(gate, draw.point(far_x, 0).x)

    # Miller node up to the top plate
    draw.via1(inner_x, end_y, None)
    draw.pad(METAL2, inner_x, end_y)
    draw.via2(inner_x, end_y)
    draw.cut(VIA3, inner_x, end_y, VIA_SIZE)
    draw.pad(METAL4, inner_x, end_y)
    draw.cut(VIA4, inner_x, end_y, VIA_SIZE)
    draw.pad(METAL5, inner_x, end_y, 0.31, 0.31)
    draw.cut(TOP_VIA1, inner_x, end_y, TOP_VIA1_SIZE)

    cap_y = resistor_y + CAP_ABOVE + PLATE_MARGIN
    draw.device("cmim", CAPACITOR, CAP_LEFT, cap_y)
    draw.box(TOP_METAL1, inner_x - TAB_WIDTH / 2, end_y - TAB_WIDTH / 2, inner_x + TAB_WIDTH / 2, cap_y + 1.0)

    # bottom plate down to the drain track
    drop_y = resistor_y - 0.5
    draw.box(METAL5, DRIVE_DROP - TAB_WIDTH / 2, drop_y - 0.3, DRIVE_DROP + TAB_WIDTH / 2, cap_y)
    draw.cut(VIA4, DRIVE_DROP, drop_y, VIA_SIZE)
    draw.pad(METAL4, DRIVE_DROP, drop_y)
    draw.cut(VIA3, DRIVE_DROP, drop_y, VIA_SIZE)
    track = pmos_band.level(drain)
    draw.vwire(METAL3, DRIVE_DROP, track - 0.25, drop_y + 0.25)
    draw.via2(DRIVE_DROP, track)
    pmos_band.reaches(drain, draw.point(DRIVE_DROP, 0).x)


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("amplifier")
    variants = {}

    def frame(transform):
        return Drawing(layout, top, variants, transform)

    # NMOS at the bottom, PMOS flipped above, their bands meet in the middle
    nmos_first = snap(tallest(NMOS_ROW) + HEAD_TOP + DEVICE_BELOW)
    pmos_first = snap(tallest(PMOS_ROW) + HEAD_TOP + DEVICE_BELOW)
    nmos_last = nmos_first + (len(NMOS_BAND) - 1) * BUS_PITCH
    pmos_y = snap(nmos_last + BAND_GAP + pmos_first + (len(PMOS_BAND) - 1) * BUS_PITCH)
    frames = {
        ("nmos", "p"): frame(db.DTrans()),
        ("nmos", "n"): frame(db.DTrans(db.DTrans.M90, 0, 0)),
        ("pmos", "p"): frame(db.DTrans(db.DTrans.M0, 0, pmos_y)),
        ("pmos", "n"): frame(db.DTrans(db.DTrans.R180, 0, pmos_y)),
    }
    bands = {
        "nmos": Band(NMOS_BAND, nmos_first, frames[("nmos", "p")]),
        "pmos": Band(PMOS_BAND, pmos_first, frames[("pmos", "p")]),
    }

    # rows
    edges = {}
    for kind, devices, supply in (("nmos", NMOS_ROW, "vss"), ("pmos", PMOS_ROW, "vdd")):
        for side in ("p", "n"):
            edges[kind] = row(frames[(kind, side)], bands[kind], devices, side, supply)
    nmos_bottom = tie_and_well(frames[("nmos", "p")], edges["nmos"], tallest(NMOS_ROW), "vss")
    pmos_bottom = tie_and_well(frames[("pmos", "p")], edges["pmos"], tallest(PMOS_ROW), "vdd")
    well_top = pmos_y - pmos_bottom + WELL_MARGIN

    # thick oxide over both rows
    outer = max(edges.values()) + OXIDE_MARGIN
    frames[("nmos", "p")].box(THICK_OX, -outer, nmos_bottom - OXIDE_MARGIN, outer, well_top)

    # Miller resistors and capacitors
    for side in ("p", "n"):
        miller(frames[("nmos", side)], side, bands["pmos"], well_top)

    # jumpers between the bands
    for net, x in JUMPERS.items():
        for side, name in (("p", net), ("n", JUMPER_MIRROR.get(net, net))):
            draw = frames[("nmos", side)]
            low = bands["nmos"].level(name)
            high = bands["pmos"].level(name)
            draw.vwire(METAL3, x, low - 0.25, high + 0.25)
            draw.via2(x, low)
            draw.via2(x, high)
            for kind in ("nmos", "pmos"):
                bands[kind].reaches(name, x if side == "p" else -x)

    # output pins at the edges
    edge = CAP_LEFT + micron(CAPACITOR["w"]) + PLATE_MARGIN
    for net in EDGE_PORTS:
        bands["nmos"].reaches(net, edge - 0.25)
        bands["nmos"].reaches(SWAP[net], -edge + 0.25)
    labels = {"nmos": set(), "pmos": set()}
    for net, kind in PORTS.items():
        labels[kind].add(net)
    labels["nmos"] |= set(EDGE_PORTS) | {SWAP[net] for net in EDGE_PORTS}
    for kind, band in bands.items():
        band.wires(labels[kind])

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.write_context_info = False
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT, options)


main()
