# Subcommands of the primitive command line

import sys

from lizard.measure import centroid
from lizard.measure.layout import MeasureError
from lizard.prims.pair import pair


class PairCommand:
    """The `pair` subcommand."""

    @staticmethod
    def add_command(subparsers):
        command = subparsers.add_parser("pair", help="two matched MOS devices in a common-centroid row")
        command.add_argument("--dev", default="sg13_lv_nmos", help="sg13_lv_nmos or sg13_lv_pmos")
        command.add_argument("--w", type=float, default=2.0, help="finger width, um")
        command.add_argument("--l", type=float, default=0.13, help="gate length, um")
        command.add_argument("--nf", type=int, default=8, help="fingers of each device")
        command.add_argument("--pattern", default="ABBA", help="unit order, e.g. ABBA, or ABBA/BAAB for two rows")
        command.add_argument("--dummies", type=int, default=2, help="dummy fingers at each end")
        command.add_argument("--name", default="pair", help="cell name and file stem")
        return command

    @staticmethod
    def centroid(args):
        return "gate", ["GA", "GB"], f"pattern {args.pattern!r}"

    @staticmethod
    def draw(args):
        return pair(dev=args.dev, w=args.w, l=args.l, nf=args.nf, pattern=args.pattern,
                    dummies=args.dummies, name=args.name, kit=args.kit)


# mirror command

from lizard.prims.mirror import mirror, parse_ratio  # noqa: E402


class MirrorCommand:
    """The `mirror` subcommand."""

    @staticmethod
    def add_command(subparsers):
        command = subparsers.add_parser("mirror", help="ratioed current mirror, outputs centred on the reference")
        command.add_argument("--ratio", default="1:4", help="unit counts, reference first, e.g. 1:4 or 1:2:2")
        command.add_argument("--dev", default="sg13_lv_pmos", help="sg13_lv_nmos or sg13_lv_pmos")
        command.add_argument("--w", type=float, default=8.0, help="finger width, um")
        command.add_argument("--l", type=float, default=2.0, help="gate length, um")
        command.add_argument("--nf", type=int, default=2, help="fingers of each unit")
        command.add_argument("--dummies", type=int, default=2, help="dummy fingers at each end")
        command.add_argument("--no-diode", dest="diode", action="store_false",
                             help="leave the reference drain apart from G")
        command.add_argument("--name", default="mirror", help="cell name and file stem")
        return command

    @staticmethod
    def centroid(args):
        counts = parse_ratio(args.ratio)
        nets = ["DR"] + [f"D{index}" for index in range(1, len(counts))]
        return "drain", nets, f"ratio {args.ratio}"

    @staticmethod
    def draw(args):
        return mirror(ratio=args.ratio, dev=args.dev, w=args.w, l=args.l, nf=args.nf, dummies=args.dummies,
                      diode=args.diode, name=args.name, kit=args.kit)


# rppd command

from lizard.prims.rppd import rppd_array  # noqa: E402


class RppdCommand:
    """The `rppd` subcommand."""

    @staticmethod
    def add_command(subparsers):
        command = subparsers.add_parser("rppd", help="rppd resistor strips in two interdigitated halves")
        command.add_argument("--units", type=int, default=4, help="strips in both halves together")
        command.add_argument("--w", type=float, default=1.0, help="strip body width, um")
        command.add_argument("--l", type=float, default=10.0, help="strip body length (SalBlock), um")
        command.add_argument("--pattern", default="ABBA", help="half of each strip, e.g. ABBA or ABBBBA")
        command.add_argument("--dummies", type=int, default=1, help="dummy strips at each end")
        command.add_argument("--join", default="series", help="series or parallel")
        command.add_argument("--name", default="rppd_array", help="cell name and file stem")
        return command

    @staticmethod
    def centroid(args):
        return "body", ["A1", "B1"], f"pattern {args.pattern!r}"

    @staticmethod
    def draw(args):
        return rppd_array(units=args.units, w=args.w, l=args.l, pattern=args.pattern, dummies=args.dummies,
                          join=args.join, name=args.name, kit=args.kit)


# quad command

from lizard.prims.quad import switch_quad  # noqa: E402


class QuadCommand:
    """The `quad` subcommand."""

    @staticmethod
    def add_command(subparsers):
        command = subparsers.add_parser("quad", help="four mixer switches, cross-coupled about a shared centre")
        command.add_argument("--w", type=float, default=2.5, help="finger width, um")
        command.add_argument("--l", type=float, default=0.13, help="gate length, um")
        command.add_argument("--nf", type=int, default=4, help="fingers of each switch")
        command.add_argument("--dummies", type=int, default=None,
                             help="dummy fingers at each end (default 2, or 0 with --dummy-tie none)")
        command.add_argument("--dummy-tie", default="rf", metavar="{rf,vss,none}",
                             help="what the dummies are tied to: rf, the RF net of their row (default); "
                                  "vss, every terminal on B, on Activ apart from the switches; none, no dummies")
        command.add_argument("--name", default="switch_quad", help="cell name and file stem")
        return command

    @staticmethod
    def centroid(args):
        return "gate", ["LOP", "LON"], f"the switch quad {args.name}"

    @staticmethod
    def draw(args):
        return switch_quad(w=args.w, l=args.l, nf=args.nf, dummies=args.dummies, name=args.name, kit=args.kit,
                           dummy_tie=args.dummy_tie)


# cmim command

from lizard.prims.cmim import cmim_array  # noqa: E402


class CmimCommand:
    """The `cmim` subcommand."""

    @staticmethod
    def add_command(subparsers):
        command = subparsers.add_parser("cmim", help="unit MIM capacitors in two common-centroid halves")
        command.add_argument("--units", type=int, default=8, help="units in both halves together")
        command.add_argument("--pattern", default="cc", help="cc for two rows, or one row such as ABBA")
        command.add_argument("--w", type=float, default=5.0, help="unit MIM width, um")
        command.add_argument("--l", type=float, default=5.0, help="unit MIM length, um")
        command.add_argument("--no-dummies", dest="dummies", action="store_false",
                             help="leave out the ring of dummy units on SH")
        command.add_argument("--name", default="cmim_array", help="cell name and file stem")
        return command

    @staticmethod
    def centroid(args):
        return "mim", ["TA", "TB"], f"pattern {args.pattern!r}"

    @staticmethod
    def draw(args):
        return cmim_array(units=args.units, pattern=args.pattern, w=args.w, l=args.l, dummies=args.dummies,
                          name=args.name, kit=args.kit)


# route command

from lizard.prims.route import ROUTE_LAYERS, SPACE, WIDTH, diff_route, measure as measure_route  # noqa: E402


class RouteCommand:
    """The `route` subcommand."""

    @staticmethod
    def add_command(subparsers):
        command = subparsers.add_parser("route", help="two nets side by side along a path, equal in length, "
                                                      "over a grounded shield")
        command.add_argument("--path", nargs="+", required=True, metavar="X,Y",
                             help="points of the path in um, each segment along x or y")
        command.add_argument("--layer", default="Metal3", help=f"route layer: {', '.join(ROUTE_LAYERS)}")
        command.add_argument("--shield", default="M2", help="metal of the bottom shield, below the route layer")
        command.add_argument("--no-shield", dest="shield", action="store_const", const=None,
                             help="draw neither the bottom nor the side shields")
        command.add_argument("--width", type=float, default=WIDTH / 1000, help="track width, um")
        command.add_argument("--space", type=float, default=SPACE / 1000, help="space between tracks, um")
        command.add_argument("--name", default="diff_route", help="cell name and file stem")
        return command

    @staticmethod
    def centroid(args):
        return None

    @staticmethod
    def lengths(args, gds):
        """Drawn centre-line length of each net in nm, measured on the GDS: [(net, nm)]."""
        found = measure_route(gds, args.name, ("A", "B"))
        return [(net, drawn.length) for net, drawn in found.items()]

    @staticmethod
    def draw(args):
        return diff_route(path=args.path, layer=args.layer, width=args.width, space=args.space, shield=args.shield,
                          name=args.name, kit=args.kit)


COMMANDS = [PairCommand, MirrorCommand, RppdCommand, QuadCommand, CmimCommand, RouteCommand]


def report(args, gds):
    """Print the centroid distances of the drawn cell, measured on its GDS, or a route's net lengths.

    Warns on stderr when a reference and another device are more than 1 nm
    apart. Returns 0, or 1 when the file cannot be measured."""
    if args.module.centroid(args) is None:
        return report_lengths(args, gds)
    by, nets, what = args.module.centroid(args)
    try:
        groups = centroid.measure(gds, args.name, nets, by)
    except MeasureError as error:
        print(f"error: the centroids of {gds} cannot be measured ({error})", file=sys.stderr)
        return 1
    reference = groups[0]
    for other in groups[1:]:
        apart = centroid.distance(reference, other)
        print(f"centroids of {reference.net} and {other.net}: {apart:.1f} nm apart")
        if apart > centroid.TOLERANCE_NM:
            print(f"warning: {what} is not common-centroid: the centroids of {reference.net} and {other.net} "
                  f"lie {apart:.1f} nm apart", file=sys.stderr)
    return 0


def report_lengths(args, gds):
    """Print the drawn lengths of a route's two nets, measured on its GDS; warn when they differ."""
    try:
        lengths = args.module.lengths(args, gds)
    except MeasureError as error:
        print(f"error: the nets of {gds} cannot be measured ({error})", file=sys.stderr)
        return 1
    for net, length in lengths:
        print(f"drawn length of {net}: {length / 1000:.3f} um")
    (first, one), (second, two) = lengths
    print(f"drawn lengths of {first} and {second}: {abs(one - two)} nm apart")
    if one != two:
        print(f"warning: the drawn lengths of {first} and {second} differ by {abs(one - two)} nm", file=sys.stderr)
    return 0
