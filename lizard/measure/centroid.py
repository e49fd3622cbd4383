# Area and centroid of matched devices

import argparse
import math
import sys
from dataclasses import dataclass
from fractions import Fraction

from lizard.measure.layout import MeasureError, bodies_by_net, find_cell, gates_by_drain, gates_by_net, read

TOLERANCE_NM = 1.0

# how each kind of device is grouped, and which side of a rectangle is its width
GROUPING = {
    "gate": (gates_by_net, "height"),
    "drain": (gates_by_drain, "height"),
    "body": (bodies_by_net, "width"),
    "mim": (lambda layout, cell: bodies_by_net(layout, cell, ("MIM", "MIM")), "width"),
}


@dataclass
class Gates:
    net: str
    area: int         # nm2
    x: float          # area centroid, nm
    y: float
    fingers: int      # rectangles: gate fingers or resistor strips
    widths: list      # nm, across the current
    lengths: list     # nm, along the current


def summarise(net, polygons, across="height"):
    if not polygons:
        raise MeasureError(f"no gate on net {net}")
    area = sum(polygon.area() for polygon in polygons)
    x = sum(polygon.area() * polygon.bbox().center().x for polygon in polygons) / area
    y = sum(polygon.area() * polygon.bbox().center().y for polygon in polygons) / area
    for polygon in polygons:
        if polygon.area() != polygon.bbox().area():
            raise MeasureError(f"gate on net {net} at {polygon.bbox()} is not a rectangle")
    heights = [polygon.bbox().height() for polygon in polygons]
    widths = [polygon.bbox().width() for polygon in polygons]
    if across == "height":
        return Gates(net, area, x, y, len(polygons), heights, widths)
    return Gates(net, area, x, y, len(polygons), widths, heights)


def measure(gds, cell=None, nets=("GA", "GB"), by="gate"):
    """Area and centroid of each named net's devices in a GDS file.

    by 'gate' groups gates by their gate net, 'drain' by their drain net
    (devices that share a gate, as in a mirror), 'body' groups resistor
    bodies by the net of their strip, and 'mim' MIM areas by the net of
    their top plate."""
    if by not in GROUPING:
        raise MeasureError(f"by: {by!r} must be one of {', '.join(GROUPING)}")
    grouping, across = GROUPING[by]
    layout = read(gds)
    top = find_cell(layout, cell, gds)
    groups = grouping(layout, top)
    return [summarise(net, groups.get(net, []), across) for net in nets]


def distance(first, second):
    """Distance between two centroids, nm."""
    return math.hypot(first.x - second.x, first.y - second.y)


def compare(first, second, tolerance=TOLERANCE_NM, ratio=(1, 1)):
    """Return (passed, distance in nm, lines) for two groups.

    The second group's area must be ratio[1]/ratio[0] times the first's."""
    apart = distance(first, second)
    lines = [f"{g.net}: {g.fingers} rectangles, area {g.area / 1e6:.4f} um2, centroid ({g.x:.1f}, {g.y:.1f}) nm"
             for g in (first, second)]
    passed = True
    if Fraction(second.area, first.area) != Fraction(ratio[1], ratio[0]):
        if ratio[0] == ratio[1]:
            lines.append(f"FAIL areas differ: {first.area} against {second.area} nm2")
        else:
            lines.append(f"FAIL areas are not {ratio[0]}:{ratio[1]}: {first.area} against {second.area} nm2")
        passed = False
    if apart > tolerance:
        lines.append(f"FAIL centroids of {first.net} and {second.net} {apart:.2f} nm apart, "
                     f"more than {tolerance:g} nm")
        passed = False
    else:
        lines.append(f"centroids of {first.net} and {second.net} {apart:.2f} nm apart (at most {tolerance:g} nm)")
    return passed, apart, lines


def parse_ratio(text, count):
    try:
        values = [int(item) for item in text.split(":")]
    except ValueError:
        raise MeasureError(f"ratio: {text!r} must be whole numbers split by ':'") from None
    if len(values) != count or min(values) < 1:
        raise MeasureError(f"ratio: {text!r} must hold {count} counts of 1 or more, one per net")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lizard.measure.centroid",
                                     description="Check that matched devices share their centroid.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--nets", nargs="+", default=["GA", "GB"],
                        help="the reference net, then each net compared with it")
    parser.add_argument("--by", default="gate", choices=sorted(GROUPING),
                        help="group gates by gate or drain net, or resistor bodies by net")
    parser.add_argument("--ratio", help="area counts, one per net, e.g. 1:4 (default all equal)")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_NM, help="nm")
    args = parser.parse_args(argv)
    try:
        if len(args.nets) < 2:
            raise MeasureError("nets: name at least two nets")
        ratio = parse_ratio(args.ratio, len(args.nets)) if args.ratio else [1] * len(args.nets)
        groups = measure(args.gds, args.cell, args.nets, args.by)
    except MeasureError as error:
        print(f"FAIL {error}")
        return 2
    passed = True
    for other, count in zip(groups[1:], ratio[1:]):
        ok, _, lines = compare(groups[0], other, args.tolerance, (ratio[0], count))
        print("\n".join(lines))
        passed = passed and ok
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
