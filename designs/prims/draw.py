# Signed-off primitive instances

import os
import sys

from lizard.prims import guard_ring, pair, write_cell
from lizard.prims.__main__ import main as command_line

# the pair exactly as its command line draws it
PAIR_NMOS_ABBA = ["pair", "--dev", "sg13_lv_nmos", "--w", "2", "--l", "0.13", "--nf", "8",
                  "--pattern", "ABBA", "--dummies", "2", "--name", "pair_nmos_abba"]
PAIR_PMOS_ABBA = ["pair", "--dev", "sg13_lv_pmos", "--w", "2", "--l", "0.13", "--nf", "8",
                  "--pattern", "ABBA", "--dummies", "2", "--name", "pair_pmos_abba"]
PAIR_NMOS_CROSS = ["pair", "--dev", "sg13_lv_nmos", "--w", "2", "--l", "0.13", "--nf", "8",
                   "--pattern", "ABBA/BAAB", "--dummies", "2", "--name", "pair_nmos_cross"]


def main(out):
    for arguments in (PAIR_NMOS_ABBA, PAIR_PMOS_ABBA, PAIR_NMOS_CROSS):
        if command_line(arguments + ["--out", out]):
            return 1

    # rings: the NMOS pair in a p-tap ring, the PMOS pair in an n-tap ring
    rings = [("guard_ring_ptap", "ptap", dict(dev="sg13_lv_nmos", name="pair_nmos_abba")),
             ("guard_ring_ntap", "ntap", dict(dev="sg13_lv_pmos", name="pair_pmos_abba"))]
    for name, kind, options in rings:
        core, circuit = pair(w=2, l=0.13, nf=8, pattern="ABBA", dummies=2, **options)
        cell, wrapped = guard_ring(core, kind, circuit, name=name)
        for path in write_cell(cell, wrapped, out):
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds")))
