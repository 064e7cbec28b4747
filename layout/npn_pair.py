# ------------------------------------------------------------------------------
# npn_pair.py    common-centroid npn13G2 pair with dummy ring
# ------------------------------------------------------------------------------

import os

import klayout.db as db

KIT_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
OUTPUT  = "build/gds/npn_pair.gds"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
PSD         = (14, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
VIA1        = (19, 0)
METAL2      = (10, 0)
METAL2_PIN  = (10, 2)

# ------------------------------------------------------------------------------
# Kit cell geometry, um, in the cell's own frame
# ------------------------------------------------------------------------------

CELL_BOX    = (-3.35, -3.33, 3.35, 3.78)
RING_LEG    = (2.65, -3.13, 3.15, 3.58)
BASE_STRIP  = (-0.975, -1.26, 0.975, -1.02)
COLLECTOR   = (-0.925, 1.01, 0.925, 1.25)
EMITTER_M2  = (-0.925, -0.785, 0.925, 0.77)
RING_INSET  = CELL_BOX[2] - RING_LEG[2]

# ------------------------------------------------------------------------------
# Arrangement
# ------------------------------------------------------------------------------

# bottom row first, with 1 and 2 for the sides and D for a dummy
PLAN = [
    "DDDDDD",
    "D1212D",
    "D2121D",
    "DDDDDD",
]
MIRRORED = [True, False, True, False]

PITCH_X        = 6.7
TRACK_WIDTH    = 1.0
TRACK_GAP      = 1.0
STUB_GAP       = 0.26
LINK_WIDTH     = 0.325
TIE_GAP        = 0.4
TIE_WIDTH      = 0.8
PSD_MARGIN     = 0.2
PIN_LENGTH     = 1.0

# ------------------------------------------------------------------------------
# Rules for cuts
# ------------------------------------------------------------------------------

CONT_SIZE      = 0.16
CONT_SPACE     = 0.2
CONT_ENCLOSURE = 0.07
VIA_SIZE       = 0.19
VIA_SPACE      = 0.29
VIA_ENCLOSURE  = 0.06

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def cuts(self, layer, size, space, margin, left, bottom, right, top):
        """Fill a box with a centred array of square cuts."""
        pitch = size + space
        columns = int((right - left - 2 * margin - size) // pitch) + 1
        rows = int((top - bottom - 2 * margin - size) // pitch) + 1
        x0 = snap((left + right - (columns - 1) * pitch - size) / 2)
        y0 = snap((bottom + top - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def contacts(self, left, bottom, right, top):
        self.cuts(CONT, CONT_SIZE, CONT_SPACE, CONT_ENCLOSURE, left, bottom, right, top)

    def vias(self, left, bottom, right, top):
        self.cuts(VIA1, VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE, left, bottom, right, top)

    def pin(self, layer, pin_layer, name, left, bottom, right, top):
        self.box(layer, left, bottom, right, top)
        self.box(pin_layer, left, bottom, right, top)
        index = self.layout.layer(*pin_layer)
        centre = db.DTrans(snap((left + right) / 2), snap((bottom + top) / 2))
        self.cell.shapes(index).insert(db.DText(name, centre))


def placed(box, x, y, mirrored):
    """A box of the kit cell as placed at (x, y), mirrored about the x axis or not."""
    left, bottom, right, top = box
    if mirrored:
        bottom, top = -top, -bottom
    return (x + left, y + bottom, x + right, y + top)


def kit_npn(layout):
    library = db.Layout()
    library.read(KIT_GDS)
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(library.cell("npn13G2"))
    return cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("npn_pair")
    npn = kit_npn(layout)
    draw = Drawing(layout, top)

    # Row origins, cell boxes abutting
    origins = []
    y = 0.0
    for mirrored in MIRRORED:
        _, bottom, _, top_edge = placed(CELL_BOX, 0, 0, mirrored)
        if origins:
            y = previous_top - bottom
        origins.append((mirrored, y))
        previous_top = y + top_edge
    columns = [index * PITCH_X for index in range(len(PLAN[0]))]

    array_left = columns[0] + CELL_BOX[0]
    array_right = columns[-1] + CELL_BOX[2]
    array_bottom = placed(CELL_BOX, 0, origins[0][1], origins[0][0])[1]
    array_top = placed(CELL_BOX, 0, origins[-1][1], origins[-1][0])[3]

    # Devices
    for (mirrored, y), line in zip(origins, PLAN):
        for x, kind in zip(columns, line):
            rotation = db.DTrans.M0 if mirrored else db.DTrans.R0
            top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(rotation, x, y)))
            if kind == "D":
                # dummy collector, base and emitter shorted in Metal1
                left, bottom, right, top_edge = placed(BASE_STRIP, x, y, mirrored)
                other = placed(COLLECTOR, x, y, mirrored)
                draw.box(METAL1, left, min(bottom, other[1]), right, max(top_edge, other[3]))
            else:
                # base to collector on both sides of the emitter
                base = placed(BASE_STRIP, x, y, mirrored)
                collector = placed(COLLECTOR, x, y, mirrored)
                low = min(base[1], collector[1])
                high = max(base[3], collector[3])
                draw.box(METAL1, collector[0], low, collector[0] + LINK_WIDTH, high)
                draw.box(METAL1, collector[2] - LINK_WIDTH, low, collector[2], high)

    # Tracks for q1 and q2 between the two active rows
    middle = (placed(CELL_BOX, 0, origins[1][1], origins[1][0])[3]
              + placed(CELL_BOX, 0, origins[2][1], origins[2][0])[1]) / 2
    tracks = {
        "1": (middle - TRACK_GAP / 2 - TRACK_WIDTH, middle - TRACK_GAP / 2),
        "2": (middle + TRACK_GAP / 2, middle + TRACK_GAP / 2 + TRACK_WIDTH),
    }

    # Substrate tie ring
    outward = TIE_GAP - RING_INSET
    inner_left = array_left - outward
    inner_right = array_right + outward
    inner_bottom = array_bottom - outward
    inner_top = array_top + outward
    outer_left = inner_left - TIE_WIDTH
    outer_right = inner_right + TIE_WIDTH
    outer_bottom = inner_bottom - TIE_WIDTH
    outer_top = inner_top + TIE_WIDTH
    for side in [
        (outer_left, outer_bottom, outer_right, inner_bottom),
        (outer_left, inner_top, outer_right, outer_top),
        (outer_left, inner_bottom, inner_left, inner_top),
        (inner_right, inner_bottom, outer_right, inner_top),
    ]:
        draw.box(ACTIV, *side)
        draw.box(METAL1, *side)
        draw.contacts(*side)

    # pSD joins the device rings to the tie ring
    psd_left = outer_left - PSD_MARGIN
    psd_right = outer_right + PSD_MARGIN
    draw.box(PSD, psd_left, outer_bottom - PSD_MARGIN, psd_right, array_bottom)
    draw.box(PSD, psd_left, array_top, psd_right, outer_top + PSD_MARGIN)
    draw.box(PSD, psd_left, array_bottom, array_left, array_top)
    draw.box(PSD, array_right, array_bottom, psd_right, array_top)

    # Device rings tied to vss in Metal1 columns
    for x in columns:
        for mirrored, y in origins:
            _, bottom, _, top_edge = placed(RING_LEG, 0, y, mirrored)
            draw.contacts(x - RING_LEG[2], bottom, x - RING_LEG[0], top_edge)
            draw.contacts(x + RING_LEG[0], bottom, x + RING_LEG[2], top_edge)
    bars = [(inner_left, columns[0] - RING_LEG[0])]
    bars += [(x + RING_LEG[0], x + PITCH_X - RING_LEG[0]) for x in columns[:-1]]
    bars.append((columns[-1] + RING_LEG[0], inner_right))
    for left, right in bars:
        draw.box(METAL1, left, inner_bottom, right, inner_top)

    # Emitters to vss in Metal2, one bar a row
    for mirrored, y in origins:
        _, bottom, _, top_edge = placed(EMITTER_M2, 0, y, mirrored)
        draw.box(METAL2, outer_left, bottom, outer_right, top_edge)
        draw.vias(outer_left, bottom, bars[0][1], top_edge)
        for left, right in bars[1:-1]:
            draw.vias(left, bottom, right, top_edge)
        draw.vias(bars[-1][0], bottom, outer_right, top_edge)

    # Collector stubs to their tracks, q1 left of centre and q2 right
    for (mirrored, y), line in zip(origins, PLAN):
        for x, kind in zip(columns, line):
            if kind == "D":
                continue
            collector = placed(COLLECTOR, x, y, mirrored)
            low_track, high_track = tracks[kind]
            if kind == "1":
                left, right = collector[0], x - STUB_GAP / 2
            else:
                left, right = x + STUB_GAP / 2, collector[2]
            if mirrored:
                draw.box(METAL1, left, low_track, right, collector[3])
            else:
                draw.box(METAL1, left, collector[1], right, high_track)
            draw.vias(left, low_track, right, high_track)

    # Tracks and pins
    for bottom, top_edge in tracks.values():
        draw.box(METAL2, outer_left - PIN_LENGTH, bottom, outer_right + PIN_LENGTH, top_edge)
    draw.pin(METAL2, METAL2_PIN, "q1", outer_left - PIN_LENGTH, tracks["1"][0], outer_left, tracks["1"][1])
    draw.pin(METAL2, METAL2_PIN, "q2", outer_right, tracks["2"][0], outer_right + PIN_LENGTH, tracks["2"][1])
    draw.pin(METAL1, METAL1_PIN, "vss", outer_left, outer_bottom, outer_left + 2 * TIE_WIDTH, inner_bottom)

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT, options)


main()
