# Primitive command line

import argparse
import re
import sys

from lizard.prims import commands
from lizard.prims.base import PrimError, check_out, write_cell
from lizard.tech import KIT

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


def parser():
    top = argparse.ArgumentParser(prog="python -m lizard.prims", description="Draw an SG13G2 layout primitive.")
    subparsers = top.add_subparsers(dest="command", required=True)
    for command in commands.COMMANDS:
        sub = command.add_command(subparsers)
        sub.add_argument("--out", default=".", help="output folder")
        sub.add_argument("--kit", default=KIT, help="process kit")
        sub.set_defaults(module=command)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if not NAME.match(args.name):
            raise PrimError(f"name: {args.name!r} must start with a letter or '_' and hold only letters, digits and '_'")
        cell, circuit = args.module.draw(args)
        check_out(args.out)
        paths = write_cell(cell, circuit, args.out, args.name)
        for path in paths:
            print(f"wrote {path}")
    except PrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return commands.report(args, paths[0])


if __name__ == "__main__":
    sys.exit(main())
