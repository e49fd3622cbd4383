# Primitive command line

import argparse
import re
import sys

from lizard.prims.base import PrimError, check_out, write_cell
from lizard.prims.pair import pair
from lizard.tech import KIT

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


def parser():
    top = argparse.ArgumentParser(prog="python -m lizard.prims", description="Draw an SG13G2 layout primitive.")
    commands = top.add_subparsers(dest="command", required=True)
    command = commands.add_parser("pair", help="two matched MOS devices in a common-centroid row")
    command.add_argument("--dev", default="sg13_lv_nmos", help="sg13_lv_nmos or sg13_lv_pmos")
    command.add_argument("--w", type=float, default=2.0, help="finger width, um")
    command.add_argument("--l", type=float, default=0.13, help="gate length, um")
    command.add_argument("--nf", type=int, default=8, help="fingers of each device")
    command.add_argument("--pattern", default="ABBA", help="unit order, e.g. ABBA, or ABBA/BAAB for two rows")
    command.add_argument("--dummies", type=int, default=2, help="dummy fingers at each end")
    command.add_argument("--name", default="pair", help="cell name and file stem")
    command.add_argument("--out", default=".", help="output folder")
    command.add_argument("--kit", default=KIT, help="process kit")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if not NAME.match(args.name):
            raise PrimError(f"name: {args.name!r} must start with a letter or '_' and hold only letters, digits and '_'")
        cell, circuit = pair(dev=args.dev, w=args.w, l=args.l, nf=args.nf, pattern=args.pattern,
                             dummies=args.dummies, name=args.name, kit=args.kit)
        check_out(args.out)
        for path in write_cell(cell, circuit, args.out, args.name):
            print(f"wrote {path}")
    except PrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
