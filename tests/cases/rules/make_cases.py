# ==============================================================================
# make_cases.py : known-answer layouts for rule_check.py
# ==============================================================================
# python3 tests/cases/rules/make_cases.py DIR
#
# GDS is never committed, so the tests write these layouts afresh into a
# scratch folder. Each case is a few shapes on the kit's layers.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "..", "tools"))

import rule_check  # noqa: E402

db = rule_check.db


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def tie(shapes, x, y):
    # p+ active with a contact under Metal1
    shapes.append(("Activ", x, y, x + 1.0, y + 1.0))
    shapes.append(("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1))
    shapes.append(("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    shapes.append(("Metal1", x + 0.3, y + 0.3, x + 0.7, y + 0.7))


def nplus_at(distance):
    # N+ whose far side lies `distance` um right of the tie's right side
    shapes = []
    tie(shapes, 0.0, 0.0)
    shapes.append(("Activ", 1.0 + distance - 0.5, 0.25, 1.0 + distance, 0.75))
    return shapes


def pair(layer, width, gap, run, other=0.2, wide_first=True, wide_left=True, length=None):
    # a wide line and a narrow one beside it, parallel over `run`
    length = length or run
    wide = (layer, 0.0, 0.0, width, length)
    narrow = (layer, width + gap, 0.0, width + gap + other, run)
    if not wide_left:
        wide = (layer, other + gap, 0.0, other + gap + width, length)
        narrow = (layer, 0.0, 0.0, other, run)
    return [wide, narrow] if wide_first else [narrow, wide]


# ------------------------------------------------------------------------------
# Cases: name, shapes, exit status, violations by rule
# ------------------------------------------------------------------------------

CASES = {
    "lub_19um": (nplus_at(19.0), 0, {}),
    "lub_21um": (nplus_at(21.0), 1, {"LU.b": 1}),
    "lub_no_tie": ([("Activ", 0.0, 0.0, 0.5, 0.5)], 1, {"LU.b": 1}),
    "lub_tie_without_contact": (
        [("Activ", 0.0, 0.0, 1.0, 1.0), ("pSD", -0.1, -0.1, 1.1, 1.1),
         ("Metal1", 0.3, 0.3, 0.7, 0.7), ("Activ", 5.0, 0.0, 5.5, 0.5)], 1, {"LU.b": 1}),
    "m2_023_wide_first": (pair("Metal2", 0.5, 0.23, 2.0), 1, {"M2.e": 1}),
    "m2_023_narrow_first": (pair("Metal2", 0.5, 0.23, 2.0, wide_first=False), 1, {"M2.e": 1}),
    "m2_023_wide_right": (pair("Metal2", 0.5, 0.23, 2.0, wide_left=False), 1, {"M2.e": 1}),
    "m2_025": (pair("Metal2", 0.5, 0.25, 2.0), 0, {}),
    "m2_025_wide_right": (pair("Metal2", 0.5, 0.25, 2.0, wide_left=False, wide_first=False), 0, {}),
    "m2_narrow_020": (pair("Metal2", 0.35, 0.20, 2.0), 0, {}),
    "m2_short_run": (pair("Metal2", 0.5, 0.23, 0.8), 0, {}),
    "m1_021": (pair("Metal1", 0.35, 0.21, 2.0), 1, {"M1.e": 1}),
    "m1_023": (pair("Metal1", 0.35, 0.23, 2.0), 0, {}),
    "m5_023": (pair("Metal5", 0.5, 0.23, 2.0), 1, {"M5.e": 1}),
    "m3_wide_050": (pair("Metal3", 11.0, 0.50, 12.0, other=11.0), 1, {"M3.f": 1}),
    "m3_wide_short_run": (pair("Metal3", 11.0, 0.50, 9.0, other=11.0), 0, {}),
    "tm2_49": (pair("TopMetal2", 6.0, 4.9, 60.0, other=6.0), 1, {"TM2.bR": 1}),
    "tm2_51": (pair("TopMetal2", 6.0, 5.1, 60.0, other=6.0), 0, {}),
    "tm2_short_run": (pair("TopMetal2", 6.0, 4.9, 40.0, other=6.0), 0, {}),
}


def write_case(path, shapes, numbers):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, x1, y1, x2, y2 in shapes:
        index = layout.layer(*numbers[name])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def main(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("make_cases: PDK_ROOT is not set")
    numbers = rule_check.read_layer_map(
        os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    os.makedirs(folder, exist_ok=True)
    for name, (shapes, _, _) in CASES.items():
        write_case(os.path.join(folder, name + ".gds"), shapes, numbers)
    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("not a layout\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/rule_cases")
