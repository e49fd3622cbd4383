# Command line of the post-processing scripts

import math
import os
import sys


def main(tool, kinds, usage, error, argv=None):
    """Run kinds[KIND](folder) for `KIND [FOLDER]`; print its figures, or one line on stderr and exit 1."""
    arguments = sys.argv[1:] if argv is None else argv
    if not arguments or arguments[0] not in kinds or len(arguments) > 2:
        print(f"{tool}: {usage}", file=sys.stderr)
        return 1
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{tool}: no run folder; {usage}", file=sys.stderr)
        return 1
    try:
        lines = kinds[arguments[0]](folder)
    except error as problem:
        print(f"{tool}: {problem}", file=sys.stderr)
        return 1

    # Refuse a figure that is not a finite number
    for line in lines:
        if not math.isfinite(float(line.split(" = ")[1])):
            print(f"{tool}: {line} is not finite", file=sys.stderr)
            return 1
    print("\n".join(lines))
    return 0
