# Guard ring closure

import argparse
import sys

import klayout.db as kdb

from lizard.measure.layout import MeasureError, find_cell, read, region

# layers that must each form the closed ring
RING_LAYERS = ("Activ", "Metal1")


def placements(layout, top, target):
    """Transformations from `target` to `top` for every placement of it."""
    if top.cell_index() == target.cell_index():
        return [kdb.ICplxTrans()]
    iterator = kdb.RecursiveInstanceIterator(layout, top)
    iterator.targets = [target.cell_index()]
    return [item.trans() * item.inst_trans() for item in iterator.each()]


def placed_ring(layout, top, ring_name):
    """The ring cell's shapes in top-cell coordinates, layer by layer."""
    ring = layout.cell(ring_name)
    if ring is None:
        raise MeasureError(f"no ring cell {ring_name}")
    paths = placements(layout, top, ring)
    if len(paths) != 1:
        raise MeasureError(f"ring cell {ring_name} is placed {len(paths)} times under {top.name}, not once")
    return {name: region(layout, ring, name).transformed(paths[0]) for name in RING_LAYERS}


def enclosed_gates(layout, top, cell_name):
    """Gates of the enclosed cell, or of the whole top cell, in top coordinates."""
    if cell_name:
        inner = layout.cell(cell_name)
        if inner is None:
            raise MeasureError(f"no enclosed cell {cell_name}")
        paths = placements(layout, top, inner)
        if not paths:
            raise MeasureError(f"cell {cell_name} is not placed under {top.name}")
        gates = kdb.Region()
        local = region(layout, inner, "GatPoly") & region(layout, inner, "Activ")
        for path in paths:
            gates += local.transformed(path)
        return gates
    return region(layout, top, "GatPoly") & region(layout, top, "Activ")


def check(gds, ring_name, cell_name=None, top_name=None):
    """Return (passed, lines) for the ring check."""
    layout = read(gds)
    top = find_cell(layout, top_name, gds)
    shapes = placed_ring(layout, top, ring_name)
    gates = enclosed_gates(layout, top, cell_name)
    if gates.is_empty():
        raise MeasureError(f"no device to enclose under {top.name}")
    passed, lines = True, []
    for name, shape in shapes.items():
        polygons = list(shape.each())
        if len(polygons) != 1:
            lines.append(f"FAIL {name}: ring is {len(polygons)} pieces, not one")
            passed = False
            continue
        holes = polygons[0].holes()
        if holes != 1:
            lines.append(f"FAIL {name}: ring has {holes} holes, not one closed loop")
            passed = False
            continue
        hull = kdb.Region(kdb.Polygon(list(polygons[0].each_point_hull())))
        hole = hull - shape
        outside = gates - hole
        if not outside.is_empty():
            count = outside.count()
            where = outside.bbox()
            lines.append(f"FAIL {name}: {count} gate shapes lie outside the ring's hole, within {where}")
            passed = False
            continue
        lines.append(f"{name}: one closed loop, {gates.count()} gate shapes inside")
    return passed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lizard.measure.ring",
                                     description="Check that a guard ring is one closed loop around every device.")
    parser.add_argument("gds")
    parser.add_argument("--ring", required=True, help="ring cell name")
    parser.add_argument("--cell", help="enclosed cell name (default: every device in the top cell)")
    parser.add_argument("--top", help="top cell name")
    args = parser.parse_args(argv)
    try:
        passed, lines = check(args.gds, args.ring, args.cell, args.top)
    except MeasureError as error:
        print(f"FAIL {error}")
        return 2
    print("\n".join(lines))
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
