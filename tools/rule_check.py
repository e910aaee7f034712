# ==============================================================================
# rule_check.py : LU.b and wide-metal spacing on a GDS
# ==============================================================================
# klayout -zz -r tools/rule_check.py -rd gds=FILE [-rd lyp=FILE] [-rd cell=NAME]
# python3 tools/rule_check.py FILE [LYP] [CELL]
#
# Exit status: 0 clean, 1 violations, 2 no usable input (file, top cell or
# layer definition missing).

import math
import os
import sys
import xml.etree.ElementTree as ElementTree

try:
    import pya as db
except ImportError:
    import klayout.db as db

# ------------------------------------------------------------------------------
# Rules, um
# ------------------------------------------------------------------------------

LU_B_REACH = 20.0
CIRCLE_POINTS = 256

# (rule, layer, width above, parallel run above, space)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

LAYER_NAMES = ["Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3",
               "Metal4", "Metal5", "TopMetal2"]


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_layer_map(path):
    if not os.path.isfile(path):
        raise InputError("no layer properties file " + path)
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise InputError("unreadable layer properties %s: %s" % (path, error))
    found = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name", "").strip()
        source = properties.findtext("source", "").strip()
        if not name.endswith(".drawing"):
            continue
        try:
            layer, datatype = source.split("@")[0].split("/")
            found[name[:-len(".drawing")]] = (int(layer), int(datatype))
        except ValueError:
            raise InputError("unparsed layer source '%s' of %s" % (source, name))
    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise InputError("no layer definition for " + ", ".join(missing) + " in " + path)
    return {name: found[name] for name in LAYER_NAMES}


def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise InputError("no GDS file " + path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError("unreadable GDS %s: %s" % (path, error))
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError("no cell %s in %s" % (cell_name, path))
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError("%d top cells in %s, name one" % (len(tops), path))
    return layout, tops[0]


def region_of(layout, cell, number):
    index = layout.find_layer(number[0], number[1])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def microns(value, dbu):
    return int(round(value / dbu))


def check_lu_b(regions, dbu):
    # The circle is inscribed, so a point closer than the reach by less than
    # 1 - cos(pi / 256) of it (0.03 nm at 20 um) still counts as too far.
    nwell = regions["NWell"]
    nplus = (regions["Activ"] - regions["pSD"]) - nwell
    contacted = regions["Cont"] & regions["Metal1"]
    ties = ((regions["Activ"] & regions["pSD"]) - nwell).interacting(contacted)
    radius = LU_B_REACH / dbu
    circle = db.Polygon([db.Point(int(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS))),
                                  int(round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))))
                         for k in range(CIRCLE_POINTS)])
    far = nplus - ties.minkowski_sum(circle).merged()
    found = []
    for polygon in far.each():
        box = polygon.bbox()
        found.append("LU.b N+ active farther than %.1f um from a substrate tie at "
                     "(%.3f, %.3f)-(%.3f, %.3f) um"
                     % (LU_B_REACH, box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return found


def check_wide(regions, dbu, rule, layer, width, run, space):
    metal = regions[layer]
    half = microns(width, dbu) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.separation_check(wide, microns(space, dbu), whole_edges=False,
                                   metrics=db.Region.Euclidian,
                                   min_projection=microns(run, dbu) + 1, shielded=False)
    # a gap between two wide lines comes back once from each side
    found = []
    seen = set()
    for pair in pairs.each():
        key = tuple(sorted(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))
                           for edge in (pair.first, pair.second)))
        if key in seen:
            continue
        seen.add(key)
        box = pair.bbox()
        found.append("%s %s space %.3f um < %.2f um beside a line wider than %.2f um over a run "
                     "above %.1f um at (%.3f, %.3f)-(%.3f, %.3f) um"
                     % (rule, layer, pair.distance() * dbu, space, width, run,
                        box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return found


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def arguments():
    given = globals()
    if given.get("gds") is not None:
        return given.get("gds"), given.get("lyp"), given.get("cell")
    words = sys.argv[1:]
    if not words:
        raise InputError("no GDS file given")
    words += [None] * (3 - len(words))
    return words[0], words[1], words[2]


def main():
    try:
        gds, lyp, cell_name = arguments()
        if not lyp:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise InputError("PDK_ROOT is not set and no layer properties file is given")
            lyp = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
        numbers = read_layer_map(lyp)
        layout, cell = read_layout(gds, cell_name)
    except InputError as error:
        print("rule_check: error: %s" % error)
        return 2

    dbu = layout.dbu
    regions = {name: region_of(layout, cell, number) for name, number in numbers.items()}
    counts = {"LU.b": 0}
    lines = check_lu_b(regions, dbu)
    counts["LU.b"] = len(lines)
    for rule, layer, width, run, space in WIDE_RULES:
        found = check_wide(regions, dbu, rule, layer, width, run, space)
        counts[rule] = len(found)
        lines += found

    for line in lines:
        print(line)
    print("rule_check: %s, cell %s" % (gds, cell.name))
    for rule in ["LU.b"] + [entry[0] for entry in WIDE_RULES]:
        print("  %-7s %d" % (rule, counts[rule]))
    total = sum(counts.values())
    print("rule_check: %d violations" % total)
    return 1 if total else 0


if __name__ == "__main__":
    status = main()
    sys.stdout.flush()
    sys.exit(status)
