#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dac_array.py    DAC unit array drawn from the kit's PCells
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PORTS = ["vbp", "vbc"] + ["d%d" % k for k in range(20)] + ["vdd"]
UNITS = [16] * 15 + [1, 2, 4, 8]
TRACKS = ["h19"] + ["s%d" % k for k in range(20)]


class InputError(Exception):
    pass


# ---------------------------------------------------------------------------
# Plan of the places
# ---------------------------------------------------------------------------
# The units sit on 7 columns by 37 rows of places inside a ring of dummy
# units. Every cell is point-symmetric about the centre place (3, 18), so its
# centroid is the centre in both directions. The places of the lower half
# (rows 0 to 17, then row 18 left of the centre) are dealt out in row order,
# and the mirror place (6 - column, 36 - row) takes the same cell:
#   - the first 119 places go to the thermometer cells in turn (place i to
#     cell i mod 15), so each cell comes back every second row, one column on
#   - row 17 holds the last pair of cell 14 and the pairs of cells 18 and 17
#   - row 18 holds two inner dummies at its ends, cell 16, and the two units
#     of the half-LSB stack on either side of the centre
#   - the centre place takes cell 15
# A place is given as the source and drain nets of its unit, or None.

COLUMNS, ROWS = 7, 37
CENTRE = (3, 18)
HALF_UPPER = ("vdd", "h19")
HALF_LOWER = ("h19", "s19")


def unit(k):
    return ("vdd", "s%d" % k)


def plan():
    lower = [(c, r) for r in range(ROWS // 2) for c in range(COLUMNS)]
    lower += [(c, ROWS // 2) for c in range(COLUMNS // 2)]
    cells = [unit(i % 15) for i in range(119)]
    cells += [unit(18), unit(17), unit(18), unit(14), unit(18), unit(17), unit(18)]
    cells += [None, unit(16), HALF_UPPER]

    places = {CENTRE: unit(15)}
    for (c, r), nets in zip(lower, cells, strict=True):
        places[(c, r)] = nets
        places[(COLUMNS - 1 - c, ROWS - 1 - r)] = HALF_LOWER if nets == HALF_UPPER else nets
    return places


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def pcell_path(pdk_root):
    if not pdk_root:
        raise InputError("PDK_ROOT is not set and no --pdk was given")
    python = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    library = os.path.join(python, "sg13g2_pycell_lib", "__init__.py")
    if not os.path.isfile(library):
        raise InputError("no IHP SG13G2 PCell library under %s (looked for %s)" % (pdk_root, library))
    return python


def check_schematic(path):
    """The labels and unit counts are the schematic's, so that LVS compares like with like."""
    if not os.path.isfile(path):
        raise InputError("schematic %s is missing" % path)
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    header = re.search(r"^\.subckt\s+dac_array\s+(.*)$", text, re.M | re.I)
    if not header:
        raise InputError("%s holds no .subckt dac_array line" % path)
    if header.group(1).split() != PORTS:
        raise InputError("%s has ports '%s', the layout labels '%s'" % (path, header.group(1).strip(), " ".join(PORTS)))
    for k, count in enumerate(UNITS):
        device = re.search(r"^xs%d\s+s%d\s+vbp\s+vdd\s+vdd\s+sg13_lv_pmos\s.*\bng=(\d+)" % (k, k), text, re.M)
        if not device or int(device.group(1)) != count:
            raise InputError("%s: xs%d is not a source of %d units on s%d" % (path, k, count, k))
    for name, drain in (("xs19a", "h19"), ("xs19b", "s19")):
        if not re.search(r"^%s\s+%s\s" % (name, drain), text, re.M):
            raise InputError("%s: %s, a unit of the half-LSB stack, does not drain into %s" % (path, name, drain))


# ---------------------------------------------------------------------------
# Geometry, um
# ---------------------------------------------------------------------------
# Each place holds one unit finger (PCell origin at the place origin) with
# its vdd rail below and the vbp rail above. A unit drain reaches its cell's
# Metal3 track in that column by a Metal2 strap. The tracks end on Metal4
# collectors under the array, and a Metal5 riser takes each collector down
# to the source bar of its cascode. d0 to d19 and vbc leave at the bottom
# edge on Metal2, vbp at the top edge, and vdd is the well tie ring.

PITCH_X, PITCH_Y   = 21.5, 2.0
UNIT_X             = 20.68          # Activ length of a unit
TRACK_X, TRACK_DX  = 1.0, 0.5       # first Metal3 track in a place, pitch
SPINE_X            = (0.30, 0.60)   # vbp Metal2 spine, in the centre column
TILES_X, TILES_Y   = COLUMNS + 2, ROWS + 2
ARRAY_X            = (TILES_X - 1) * PITCH_X + UNIT_X
COLLECTOR_Y, COLLECTOR_DY = -1.6, 0.5
CASCODE_Y, CASCODE_GAP    = -13.5, 1.2
FINGER             = 0.59           # cascode finger pitch
CONTENT_Y          = (CASCODE_Y - 0.6, (TILES_Y - 1) * PITCH_Y + 0.85)
NTAP, PTAP         = 2.0, 5.0       # outer edge of each 1 um tie ring
EDGE_Y             = (CONTENT_Y[0] - PTAP - 0.5, CONTENT_Y[1] + PTAP + 0.5)
VIA                = 0.19

LAYERS = {
    "Activ":  (1, 0),  "GatPoly": (5, 0),  "Cont":   (6, 0),  "NWell":  (31, 0),
    "Metal1": (8, 0),  "Via1":    (19, 0), "Metal2": (10, 0), "Via2":   (29, 0),
    "Metal3": (30, 0), "Via3":    (49, 0), "Metal4": (50, 0), "Via4":   (66, 0),
    "Metal5": (67, 0), "Metal1.pin": (8, 2), "Metal2.pin": (10, 2),
}


class Drawing:
    def __init__(self, pya, library):
        self.pya = pya
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("dac_array")
        self.library = library
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(self.pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def place(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, self.library, params)
            if cell is None:
                raise InputError("PCell %s is not in library %s" % (name, self.library))
            self.variants[key] = cell.cell_index()
        self.top.insert(self.pya.DCellInstArray(self.variants[key], self.pya.DTrans(x, y)))

    def label(self, layer, text, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layers[layer]).insert(self.pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

def draw_rows(drawing, places):
    """Units, dummies, rails and straps. Returns the top of every Metal3 track, keyed by (net, x)."""
    tracks = {}
    for j in range(TILES_Y):
        y = j * PITCH_Y
        used = [i for i in range(TILES_X) if places.get((i - 1, j - 1))]

        # The N+ strip under each vdd rail keeps every P+ area of the array
        # within 20 um of a well tie (LU.a), which the ring alone would not.
        drawing.box("Activ", 0.3, y - 0.70, ARRAY_X - 0.3, y - 0.40)
        for n in range(int(ARRAY_X - 1.0) + 1):
            drawing.box("Cont", 0.5 + n, y - 0.63, 0.66 + n, y - 0.47)
        drawing.box("Metal1", -NTAP + 0.5, y - 0.75, ARRAY_X + NTAP - 0.5, y - 0.35)

        # vbp rail over the places in use
        if used:
            drawing.box("Metal1", used[0] * PITCH_X + 0.25, y + 0.57, used[-1] * PITCH_X + 11.0, y + 0.83)

        for i in range(TILES_X):
            x = i * PITCH_X
            nets = places.get((i - 1, j - 1))
            drawing.place("pmos", {"w": "0.34u", "l": "20u", "ng": 1}, x, y)

            # gate contacts
            drawing.box("GatPoly", x + 9.92, y + 0.52, x + 10.76, y + 0.85)
            drawing.box("Cont", x + 9.99, y + 0.62, x + 10.15, y + 0.78)
            drawing.box("Cont", x + 10.53, y + 0.62, x + 10.69, y + 0.78)

            # dummy, every terminal on vdd
            if nets is None:
                drawing.box("Metal1", x + 9.84, y + 0.57, x + 10.84, y + 0.83)
                drawing.box("Metal1", x + 10.26, y - 0.45, x + 10.42, y + 0.70)
                drawing.box("Metal1", x + 0.07, y - 0.45, x + 0.23, y)
                drawing.box("Metal1", x + 20.45, y - 0.45, x + 20.61, y)
                continue

            source, drain = nets
            if source == "vdd":
                drawing.box("Metal1", x + 0.07, y - 0.45, x + 0.23, y)
            else:
                strap(drawing, tracks, x, y, 0.145, source)
            strap(drawing, tracks, x, y, 20.535, drain)
    return tracks


def strap(drawing, tracks, x, y, contact, net):
    """Source or drain contact at x + contact to the net's track in this place."""
    track = x + TRACK_X + TRACK_DX * TRACKS.index(net)
    pad = x + contact
    drawing.box("Metal1", pad - 0.125, y - 0.03, pad + 0.125, y + 0.37)
    drawing.via("Via1", pad, y + 0.17)
    drawing.box("Metal2", min(pad, track) - 0.145, y + 0.04, max(pad, track) + 0.145, y + 0.30)
    drawing.via("Via2", track, y + 0.17)
    tracks[(net, track)] = max(tracks.get((net, track), y), y)


def draw_spine(drawing):
    """vbp from every row's rail to the top edge.

    The spine runs in the centre column because row 18 has inner dummies at
    both ends, so its rail does not reach the outer columns.
    """
    x = (CENTRE[0] + 1) * PITCH_X
    drawing.box("Metal2", x + SPINE_X[0], PITCH_Y + 0.55, x + SPINE_X[1], EDGE_Y[1])
    for j in range(1, TILES_Y - 1):
        drawing.via("Via1", x + sum(SPINE_X) / 2, j * PITCH_Y + 0.70)
    drawing.label("Metal2.pin", "vbp", x + SPINE_X[0], EDGE_Y[1] - 0.6, x + SPINE_X[1], EDGE_Y[1])


# ---------------------------------------------------------------------------
# Cascodes and collectors
# ---------------------------------------------------------------------------

def draw_cascodes(drawing):
    """Cascodes of cells 0 to 19 from left to right. Returns the riser x of each s net."""
    counts = UNITS + [1]
    widths = [FINGER * n + 0.30 for n in counts]
    x = ARRAY_X / 2 - (sum(widths) + CASCODE_GAP * (len(counts) - 1)) / 2
    y = CASCODE_Y
    left = x - 1.0
    risers = {}

    for k, n in enumerate(counts):
        width = "0.15u" if k == 19 else "%gu" % round(0.2 * n, 3)
        drawing.place("pmos", {"w": width, "l": "0.15u", "ng": n}, x, y)

        # The gate bar overlaps the 0.15 um finger of cell 19 as well, which
        # ends 25 nm above the 0.2 um ones.
        drawing.box("GatPoly", x + 0.20, y - 0.60, x + FINGER * (n - 1) + 0.77, y - 0.10)
        for i in range(n):
            drawing.box("Cont", x + 0.365 + FINGER * i, y - 0.53, x + 0.525 + FINGER * i, y - 0.37)

        # sources up to the s bar
        riser = x + 0.15 + FINGER * 2 * round(n / 4)
        for i in range(0, n + 1, 2):
            drawing.box("Metal1", x + 0.07 + FINGER * i, y + 0.02, x + 0.23 + FINGER * i, y + 0.86)
        drawing.box("Metal1", min(x + 0.02, riser - 0.3), y + 0.60, max(x + 0.28 + FINGER * (n - n % 2), riser + 0.3), y + 0.86)

        # drains by Via1 to the d bar
        drains = [x + 0.15 + FINGER * i for i in range(1, n + 1, 2)]
        for cx in drains:
            drawing.box("Metal1", cx - 0.125, y - 0.04, cx + 0.125, y + 0.34)
            drawing.via("Via1", cx, y + 0.15)
        drawing.box("Metal2", drains[0] - 0.145, y + 0.02, drains[-1] + 0.145, y + 0.28)

        # d port at the bottom edge
        drop = x + 0.15 + FINGER * (2 * (n // 4) + 1)
        drawing.box("Metal2", drop - 0.15, EDGE_Y[0], drop + 0.15, y + 0.28)
        drawing.label("Metal2.pin", "d%d" % k, drop - 0.15, EDGE_Y[0], drop + 0.15, EDGE_Y[0] + 0.6)

        # s bar to Metal5
        for layer in ("Via1", "Via2", "Via3", "Via4"):
            drawing.via(layer, riser, y + 0.73)
        for layer in ("Metal2", "Metal3", "Metal4"):
            drawing.box(layer, riser - 0.2, y + 0.53, riser + 0.2, y + 0.93)
        risers["s%d" % k] = riser
        x += widths[k] + CASCODE_GAP

    # vbc rail and port
    right = x - CASCODE_GAP
    drawing.box("Metal1", left - 0.2, y - 0.58, right + 0.2, y - 0.32)
    drawing.via("Via1", left, y - 0.45)
    drawing.box("Metal2", left - 0.15, EDGE_Y[0], left + 0.15, y - 0.25)
    drawing.label("Metal2.pin", "vbc", left - 0.15, EDGE_Y[0], left + 0.15, EDGE_Y[0] + 0.6)
    return risers


def draw_collectors(drawing, tracks, risers):
    for t, net in enumerate(TRACKS):
        y = COLLECTOR_Y - COLLECTOR_DY * t
        ends = [x for (name, x) in tracks if name == net]
        for x in ends:
            drawing.box("Metal3", x - 0.11, y - 0.145, x + 0.11, tracks[(net, x)] + 0.315)
            drawing.via("Via3", x, y)
        if net in risers:
            x = risers[net]
            drawing.box("Metal5", x - 0.11, CASCODE_Y + 0.53, x + 0.11, y + 0.145)
            drawing.via("Via4", x, y)
            ends.append(x)
        drawing.box("Metal4", min(ends) - 0.3, y - 0.12, max(ends) + 0.3, y + 0.12)


# ---------------------------------------------------------------------------
# Tie rings
# ---------------------------------------------------------------------------
# Each ring is four PCell strips 1 um wide (NBL.a for the ntap), kept apart
# at the corners so that their contact grids do not clash, and joined there
# on Metal1. The ntap gap lets the nBuLay of the strips merge, and the wider
# ptap gap keeps the pSD pieces 0.34 um apart (pSD.b).

def draw_rings(drawing):
    for outer, name, gap in ((NTAP, "ntap1", 0.3), (PTAP, "ptap1", 0.4)):
        left, right = -outer, ARRAY_X + outer
        bottom, top = CONTENT_Y[0] - outer, CONTENT_Y[1] + outer
        span = "%gu" % round(right - left, 3)
        height = "%gu" % round(top - bottom - 2.0 - 2 * gap, 3)
        drawing.place(name, {"w": span, "l": "1u"}, left, bottom)
        drawing.place(name, {"w": span, "l": "1u"}, left, top - 1.0)
        drawing.place(name, {"w": "1u", "l": height}, left, bottom + 1.0 + gap)
        drawing.place(name, {"w": "1u", "l": height}, right - 1.0, bottom + 1.0 + gap)
        for x in (left, right - 1.0):
            drawing.box("Metal1", x + 0.08, bottom + 0.8, x + 0.92, bottom + 1.2 + gap)
            drawing.box("Metal1", x + 0.08, top - 1.2 - gap, x + 0.92, top - 0.8)

    well = NTAP + 0.5
    drawing.box("NWell", -well, CONTENT_Y[0] - well, ARRAY_X + well, CONTENT_Y[1] + well)
    middle = sum(CONTENT_Y) / 2
    drawing.label("Metal1.pin", "vdd", -NTAP + 0.08, middle - 0.5, -NTAP + 0.92, middle + 0.5)


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def draw(places, pdk_python, output):
    sys.path[:0] = [pdk_python, os.path.join(pdk_python, "pycell4klayout-api", "source", "python")]
    try:
        import pya
    except ImportError:
        raise InputError("this Python (%s) has no klayout module" % sys.executable) from None
    import sg13g2_pycell_lib  # noqa: F401

    drawing = Drawing(pya, "SG13_dev")
    tracks = draw_rows(drawing, places)
    draw_spine(drawing)
    risers = draw_cascodes(drawing)
    draw_collectors(drawing, tracks, risers)
    draw_rings(drawing)

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    drawing.layout.write(output)
    box = drawing.top.dbbox()
    print("dac_array: %s, %.2f x %.2f um" % (output, box.width(), box.height()))


def render(gds, png, pdk_root):
    if not os.path.isfile(gds):
        raise InputError("%s is missing; draw the array first" % gds)
    try:
        import klayout.lay as lay
    except ImportError:
        raise InputError("this Python (%s) has no klayout module" % sys.executable) from None
    view = lay.LayoutView()
    view.load_layout(gds)
    colours = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.isfile(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, 1000, 520)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the DAC unit array from the IHP SG13G2 PCells.")
    parser.add_argument("--pdk", default=os.environ.get("PDK_ROOT", ""), help="PDK root (default $PDK_ROOT)")
    parser.add_argument("--schematic", default=os.path.join(ROOT, "cells", "dac_array.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "dac_array.gds"))
    parser.add_argument("--png", help="render the GDS at --out to this PNG, and draw nothing")
    options = parser.parse_args(arguments)
    try:
        if options.png:
            render(options.out, options.png, options.pdk)
        else:
            pdk_python = pcell_path(options.pdk)
            check_schematic(options.schematic)
            draw(plan(), pdk_python, options.out)
    except InputError as error:
        print("dac_array: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
