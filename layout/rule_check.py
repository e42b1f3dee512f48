#!/usr/bin/env python3
# Own check of LU.b and the wide-line spacing rules, run with $PYTHON_EXE
import argparse
import math
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "nSD.block": (7, 21), "NWell": (31, 0),
    "PWell.block": (46, 21), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}

LATCHUP_DISTANCE = 20.0

# rule, layer, width above, run above, space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


def fail(message):
    print(f"rule_check: {message}", file=sys.stderr)
    sys.exit(2)


def read_top(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    if name:
        if not layout.has_cell(name):
            fail(f"no cell {name} in {path}")
        return layout, layout.cell(name)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, name one")
    return layout, tops[0]


def latchup(regions, dbu):
    wells = regions["NWell"] + regions["PWell.block"]
    nplus = regions["Activ"] - regions["pSD"] - regions["nSD.block"] - wells
    ties = (regions["Activ"] & regions["pSD"]) - wells

    # Grow the ties by a 64-sided disk inscribed in the 20 um circle, because
    # plain sizing grows a square and would pass N+ 28 um away on a diagonal.
    radius = LATCHUP_DISTANCE / dbu
    disk = db.Polygon([db.Point(round(radius * math.cos(math.pi * k / 32)),
                                round(radius * math.sin(math.pi * k / 32))) for k in range(64)])
    uncovered = (nplus - ties.minkowski_sum(disk)).merged()
    return [("LU.b", f"N+ over {LATCHUP_DISTANCE:g} um from a substrate tie", piece)
            for piece in uncovered.each()]


def wide_spacing(regions, dbu):
    found = []
    for rule, layer, width, run, space in WIDE_RULES:
        metal = regions[layer]
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding is off because with it the wide copy of a line hides the pair
        # when both lines are wide. Pairs then come back twice, so markers are merged.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Projection,
                                       None, round(run / dbu) + 1, None, False)
        markers = pairs.polygons().merged()
        found += [(rule, f"{layer} space below {space:g} um beside a line over {width:g} um",
                   marker) for marker in markers.each()]
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--netlist", help="extracted netlist that must define the checked cell")
    arguments = parser.parse_args()

    layout, top = read_top(arguments.gds, arguments.cell)
    if arguments.netlist:
        # the figure must belong to the circuit that the benches simulate
        try:
            text = open(arguments.netlist).read().lower()
        except OSError as error:
            fail(f"cannot read {arguments.netlist}: {error}")
        if f".subckt {top.name.lower()} " not in text:
            fail(f"{arguments.netlist} does not define {top.name}")
    present = {(info.layer, info.datatype) for info in layout.layer_infos()}
    if not present & set(LAYERS.values()):
        fail(f"{arguments.gds} holds none of the checked layers")

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    violations = latchup(regions, layout.dbu) + wide_spacing(regions, layout.dbu)
    for rule, text, polygon in violations:
        print(f"{rule} {polygon.bbox().to_dtype(layout.dbu)} {text}")
    print(f"rule_violations = {len(violations)}")


if __name__ == "__main__":
    main()
