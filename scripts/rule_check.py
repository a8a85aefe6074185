#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rule_check.py    LU.b and wide-metal spacing on a GDS
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys


class InputError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit layers and rules
# ---------------------------------------------------------------------------
# Paths are under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech. The layer
# numbers are those of sg13g2.lyp. The values are those of
# drc/rule_decks/sg13g2_tech_default.json, under the key given beside each,
# and the rules are those of drc/rule_decks/feol/7_2_latchup.drc and of
# beol/5_16_metal1.drc, 5_17_metaln.drc and 5_25_topmetal2.drc. N+, the
# P-well and the substrate tie are derived as nactiv, pwell and ptap in
# drc/ihp-sg13g2.drc.

LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "DigiSub":     (60, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# Blocks below the top level carry no TopMetal2, and most carry no blocking
# or marker layers, so only these must hold shapes. --require adds more.
REQUIRED = ["Activ", "pSD", "NWell", "Metal1"]

LU_B = 20.0                                                 # LU_b, um

# rule, layer, line wider than, parallel run above, space (um)
WIDE_RULES = [
    ("M1.e",   "Metal1",    0.30, 1.0,  0.22),              # M1_e_w, M1_e_cr, M1_e
    ("M1.f",   "Metal1",    10.0, 10.0, 0.60),              # M1_f_w, M1_f_cr, M1_f
]
for number in range(2, 6):
    WIDE_RULES += [
        ("M%d.e" % number, "Metal%d" % number, 0.39, 1.0,  0.24),   # Mn_e_w, Mn_e_cr, Mn_e
        ("M%d.f" % number, "Metal%d" % number, 10.0, 10.0, 0.60),   # Mn_f_w, Mn_f_cr, Mn_f
    ]
# TM2.bR is one of the kit's recommended rules, which its deck runs only
# when they are asked for.
WIDE_RULES += [
    ("TM2.bR", "TopMetal2", 5.0,  50.0, 5.0),               # TM2_bR_w, TM2_bR_cr, TM2_bR
]

# The disc used to grow the ties is a polygon inscribed in the circle, so
# a grown tie never reaches further than the true distance. At 512 sides
# it falls short by under 0.4 nm at 20 um. Coarser discs of 16 and 64
# sides narrow the search first, because growing many ties by the fine
# disc takes seconds.
DISC_SIDES = (16, 64, 512)


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

def load(path, top_name, required):
    try:
        import klayout.db as db
    except ImportError:
        raise InputError("this Python (%s) has no klayout module" % sys.executable) from None
    if not os.path.isfile(path):
        raise InputError("%s is missing" % path)

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError("%s cannot be read: %s" % (path, error)) from None
    top = layout.cell(top_name)
    if top is None:
        raise InputError("%s has no cell %s" % (path, top_name))

    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    missing = [name for name in required if regions[name].is_empty()]
    if missing:
        raise InputError("%s: cell %s holds nothing on %s" % (path, top_name, ", ".join(
            "%s (%d/%d)" % (name, *LAYERS[name]) for name in missing)))
    return db, layout.dbu, db.Region(top.bbox()), regions


def transistors(path, top_name):
    """PMOS and NMOS counts of the top cell in a SPICE netlist, through its subcircuits."""
    if not os.path.isfile(path):
        raise InputError("netlist %s is missing" % path)
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")

    cells, current = {}, None
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line)[0]
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = cells.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xm" and len(words) > 1:
            current.append(words[-1].lower())

    if top_name.lower() not in cells:
        raise InputError("netlist %s holds no .subckt %s" % (path, top_name))

    def count(name):
        pmos = nmos = 0
        for model in cells[name]:
            if model in cells:
                inner = count(model)
                pmos, nmos = pmos + inner[0], nmos + inner[1]
            elif "pmos" in model:
                pmos += 1
            elif "nmos" in model:
                nmos += 1
        return pmos, nmos
    return count(top_name.lower())


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def disc(db, radius, sides):
    step = 2 * math.pi / sides
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(sides)])


def beyond(db, area, ties, radius, sides=DISC_SIDES[-1]):
    """Part of area farther than radius from every tie."""
    near = ties & db.Region(area.bbox().enlarged(radius + 1, radius + 1))
    if near.is_empty():
        return area
    return area - near.minkowski_sum(disc(db, radius, sides))


def covered(db, area, ties, radius, sides=DISC_SIDES[-1]):
    return beyond(db, area, ties, radius, sides).is_empty()


def within(db, area, ties, radius):
    """True when every point of area lies within radius of a tie, by the fine disc."""
    return covered(db, area, ties, radius, DISC_SIDES[0]) or covered(db, area, ties, radius)


def farthest(db, area, ties, low, high):
    """Distance in dbu from the farthest point of area to the nearest tie, by the fine disc.

    The area must reach beyond low and lie within high of the ties. Every
    coarse disc lies inside the fine one, so an area it covers is covered.
    Where it fails, the fine disc fails as well at the coarse radius times
    the cosine of half its corner angle.
    """
    for sides in DISC_SIDES:
        shrink = math.cos(math.pi / sides)
        while high - low > 1:
            middle = (low + high) // 2
            if covered(db, area, ties, middle, sides):
                high = middle
            elif sides == DISC_SIDES[-1]:
                low = middle
            elif math.floor(middle * shrink) > low:
                low = math.floor(middle * shrink)
            else:
                break
    return high


def lu_b(db, dbu, chip, regions):
    activ, psd, nwell = regions["Activ"], regions["pSD"], regions["NWell"]
    rim = round(0.001 / dbu)
    digisub_gap = regions["DigiSub"] - regions["DigiSub"].sized(-rim)
    pwell = chip - regions["PWell.block"] - nwell - digisub_gap

    nactiv = activ - (psd + regions["nSD.block"])
    if nactiv.is_empty():
        raise InputError("no N+ Activ anywhere (every Activ under pSD), so LU.b has nothing to read")
    ties = (activ & psd & pwell).merged()
    areas = (nactiv & pwell).merged()
    if areas.is_empty():
        return 0, [], None
    if ties.is_empty():
        return areas.count(), [(polygon.bbox(), math.inf) for polygon in areas.each()], math.inf

    # The search for the worst distance runs on one area at a time, so that
    # only the ties near it are grown. An area already covered at the worst
    # distance so far cannot raise it and is passed over.
    reach = round(LU_B / dbu)
    span = chip.bbox()
    limit = round(math.hypot(span.width(), span.height())) + 1

    found, worst = [], 0
    for polygon in areas.each():
        area = db.Region(polygon)
        if not within(db, area, ties, reach):
            distance = farthest(db, area, ties, reach, limit)
            found.append((beyond(db, area, ties, reach).bbox(), distance * dbu))
        elif worst == 0 or not within(db, area, ties, worst):
            distance = farthest(db, area, ties, worst, reach)
        else:
            continue
        worst = max(worst, distance)
    return areas.count(), found, worst * dbu


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------
# Each rule is the kit's: the wide part of a layer is what an opening by
# half the width leaves, and a space is judged against any line of the
# layer over a projected run of more than the rule's run. The search goes
# to twice the rule's space so that a passing layer still reports its
# closest pair.
#
# A shielded separation check drops the space between two lines that are
# both wide, because each wide edge lies on a line edge. Those spaces are
# taken from a space check of the wide part alone.

def wide_space(db, dbu, regions):
    pairs = []
    for rule, layer, width, run, space in WIDE_RULES:
        metal = regions[layer]
        source = metal - regions["IND"] if layer == "TopMetal2" else metal
        half = round(width / 2 / dbu)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue

        limit, least = round(space / dbu), round(run / dbu) + 1
        beside = metal.separation_check(wide, 2 * limit, False, db.Region.Euclidian, None, least, None)
        between = wide.space_check(2 * limit, False, db.Region.Euclidian, None, least, None)

        seen = set()
        for pair in list(beside.each()) + list(between.each()):
            edges = [tuple(sorted([(e.p1.x, e.p1.y), (e.p2.x, e.p2.y)])) for e in (pair.first, pair.second)]
            key = tuple(sorted(edges))
            if key in seen:
                continue
            seen.add(key)
            pairs.append((rule, pair.distance(), limit, pair.bbox()))
    return pairs


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def where(box, dbu):
    return "(%.3f, %.3f; %.3f, %.3f)" % (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top", help="top cell")
    parser.add_argument("--require", default="", help="more layers that must hold shapes, with commas between them")
    parser.add_argument("--netlist", help="SPICE netlist of the top cell, held against the N+ that LU.b reads")
    parser.add_argument("--strict", action="store_true", help="exit 3 when a rule is broken")
    options = parser.parse_args(arguments)

    required = REQUIRED + [name for name in options.require.split(",") if name]
    unknown = [name for name in required if name not in LAYERS]
    try:
        if unknown:
            raise InputError("unknown layer %s (known: %s)" % (", ".join(unknown), ", ".join(LAYERS)))
        db, dbu, chip, regions = load(options.gds, options.top, required)
        areas, lu_found, lu_worst = lu_b(db, dbu, chip, regions)
        if options.netlist:
            pmos, nmos = transistors(options.netlist, options.top)
            if nmos and not areas:
                raise InputError("netlist %s holds %d NMOS, and the layout reads no N+ outside the N-well"
                                 % (options.netlist, nmos))
        pairs = wide_space(db, dbu, regions)
    except InputError as error:
        print("rule_check: %s" % error, file=sys.stderr)
        return 1

    # LU.b
    for box, distance in lu_found:
        print("LU.b: N+ beyond %.1f um of a substrate tie at %s, farthest part %.3f um away"
              % (LU_B, where(box, dbu), distance), file=sys.stderr)
    if areas == 0:
        print("LU.b: no N+ Activ outside the N-well, nothing to measure%s"
              % (" (the netlist holds no NMOS either)" if options.netlist else ""), file=sys.stderr)
    if options.netlist:
        print("netlist_pmos = %d" % pmos)
        print("netlist_nmos = %d" % nmos)
    print("lu_b_areas = %d" % areas)
    print("lu_b_violations = %d" % len(lu_found))
    if lu_worst is not None:
        print("lu_b_worst_um = %.3f" % lu_worst)

    # wide-metal spacing
    broken = [pair for pair in pairs if pair[1] < pair[2]]
    for rule, distance, limit, box in broken:
        print("%s: space %.3f um under %.3f um at %s" % (rule, distance * dbu, limit * dbu, where(box, dbu)),
              file=sys.stderr)
    print("wide_space_violations = %d" % len(broken))
    if pairs:
        rule, distance, limit, box = min(pairs, key=lambda pair: pair[1] - pair[2])
        print("wide_space_worst_um = %.3f" % (distance * dbu))
        print("wide_space_margin_um = %.3f" % ((distance - limit) * dbu))
        print("wide_space: closest to its rule is %s, %.3f um at %s" % (rule, distance * dbu, where(box, dbu)),
              file=sys.stderr)
    else:
        print("wide_space: no line within twice its space of a wide line", file=sys.stderr)

    if options.strict and (lu_found or broken):
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
