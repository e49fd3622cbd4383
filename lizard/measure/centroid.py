# Gate area and centroid of a matched pair

import argparse
import math
import sys
from dataclasses import dataclass

from lizard.measure.layout import MeasureError, find_cell, gates_by_net, read

TOLERANCE_NM = 1.0


@dataclass
class Gates:
    net: str
    area: int         # nm2
    x: float          # area centroid, nm
    y: float
    fingers: int
    widths: list      # finger widths (extent along the gate), nm
    lengths: list     # channel lengths, nm


def summarise(net, polygons):
    if not polygons:
        raise MeasureError(f"no gate on net {net}")
    area = sum(polygon.area() for polygon in polygons)
    x = sum(polygon.area() * polygon.bbox().center().x for polygon in polygons) / area
    y = sum(polygon.area() * polygon.bbox().center().y for polygon in polygons) / area
    for polygon in polygons:
        if polygon.area() != polygon.bbox().area():
            raise MeasureError(f"gate on net {net} at {polygon.bbox()} is not a rectangle")
    widths = [polygon.bbox().height() for polygon in polygons]
    lengths = [polygon.bbox().width() for polygon in polygons]
    return Gates(net, area, x, y, len(polygons), widths, lengths)


def measure(gds, cell=None, nets=("GA", "GB")):
    """Gates of each named net in a GDS file."""
    layout = read(gds)
    top = find_cell(layout, cell, gds)
    groups = gates_by_net(layout, top)
    return [summarise(net, groups.get(net, [])) for net in nets]


def compare(first, second, tolerance=TOLERANCE_NM):
    """Return (passed, distance in nm, lines) for two gate groups."""
    distance = math.hypot(first.x - second.x, first.y - second.y)
    lines = [f"{g.net}: {g.fingers} gates, area {g.area / 1e6:.4f} um2, centroid ({g.x:.1f}, {g.y:.1f}) nm"
             for g in (first, second)]
    passed = True
    if first.area != second.area:
        lines.append(f"FAIL gate areas differ: {first.area} against {second.area} nm2")
        passed = False
    if distance > tolerance:
        lines.append(f"FAIL centroids {distance:.2f} nm apart, more than {tolerance:g} nm")
        passed = False
    else:
        lines.append(f"centroids {distance:.2f} nm apart (at most {tolerance:g} nm)")
    return passed, distance, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lizard.measure.centroid",
                                     description="Check that two devices share gate area and gate centroid.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--nets", nargs=2, default=["GA", "GB"])
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_NM, help="nm")
    args = parser.parse_args(argv)
    try:
        first, second = measure(args.gds, args.cell, args.nets)
    except MeasureError as error:
        print(f"FAIL {error}")
        return 2
    passed, _, lines = compare(first, second, args.tolerance)
    print("\n".join(lines))
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
