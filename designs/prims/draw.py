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

# the block's PMOS reference mirror (16u/2u diode) with a 1:4 output
MIRROR_PMOS_1_4 = "mirror --ratio 1:4 --dev sg13_lv_pmos --w 8 --l 2 --nf 2 --dummies 2 --name mirror_pmos_1_4"

# four strips ABBA, two in series in each half
RPPD_ARRAY_4 = "rppd --units 4 --w 1 --l 10 --pattern ABBA --dummies 1 --join series --name rppd_array_4"

# a first-cut mixer switch: the schematic's 10 um / 0.13 um in an even finger count
SWITCH_QUAD = "quad --w 2.5 --l 0.13 --nf 4 --dummies 2 --name switch_quad"

# eight 5 um x 5 um units, each the size of one C_IF of the mixer
CMIM_ARRAY_8CC = "cmim --units 8 --pattern cc --w 5 --l 5 --name cmim_array_8cc"

# about 100 um of Metal3 pair over a Metal2 shield, a U whose two bends need crossing
DIFF_ROUTE_M2 = "route --path 0,0 40,0 40,20 0,20 --layer Metal3 --shield M2 --name diff_route_m2"

# variants over the options a designer would use, judged for DRC, LVS and extraction; the two
# pairs hold M1's and M2's width and finger count for the layout estimate
VARIANTS = [
    "mirror --ratio 1:1 --dev sg13_lv_nmos --w 2 --l 0.5 --nf 4 --name mirror_nmos_1_1",
    "mirror --ratio 1:2 --dev sg13_lv_nmos --w 2 --l 1 --nf 2 --name mirror_nmos_1_2",
    "mirror --ratio 2:3 --dev sg13_lv_pmos --w 4 --l 1 --nf 2 --name mirror_pmos_2_3",
    "mirror --ratio 1:4:2 --dev sg13_lv_pmos --w 4 --l 0.5 --nf 2 --no-diode --name mirror_pmos_1_4_2",
    "mirror --ratio 1:2 --dev sg13_lv_nmos --w 1 --l 0.13 --nf 2 --name mirror_nmos_short",
    "mirror --ratio 1:4 --dev sg13_lv_nmos --w 1 --l 4 --nf 2 --name mirror_nmos_long",
    "mirror --ratio 1:3 --dev sg13_lv_nmos --w 2 --l 0.5 --nf 4 --name mirror_nmos_1_3",
    "mirror --ratio 1:1 --dev sg13_lv_pmos --w 2 --l 0.5 --nf 8 --no-diode --name mirror_pmos_1_1_nd",
    "mirror --ratio 1:2 --dev sg13_lv_nmos --w 1 --l 0.2 --nf 2 --dummies 0 --name mirror_nmos_1_2_d0",
    "rppd --units 4 --w 1 --l 10 --pattern ABBA --join parallel --name rppd_par_4",
    "rppd --units 4 --w 0.5 --l 10 --pattern ABBA --name rppd_narrow",
    "rppd --units 4 --w 4 --l 10 --pattern ABBA --name rppd_wide",
    "rppd --units 6 --w 1 --l 10 --pattern ABBBBA --name rppd_1to2",
    "rppd --units 6 --w 1 --l 10 --pattern ABBBBA --join parallel --name rppd_1to2_par",
    "rppd --units 8 --w 1 --l 10 --pattern ABBAABBA --name rppd_8",
    "rppd --units 4 --w 1 --l 10 --pattern ABBA --dummies 0 --name rppd_dum0",
    "rppd --units 4 --w 0.5 --l 0.5 --pattern ABBA --name rppd_min",
    "rppd --units 4 --w 2 --l 4 --pattern BAAB --dummies 2 --join parallel --name rppd_baab_par",
    "pair --dev sg13_lv_nmos --w 2.5 --l 0.13 --nf 8 --pattern ABBA --dummies 2 --name pair_lna_m1",
    "pair --dev sg13_lv_nmos --w 2.5 --l 0.13 --nf 24 --pattern ABBA --dummies 2 --name pair_lna_m2",
    "pair --dev sg13_lv_nmos --w 5 --l 0.13 --nf 4 --pattern ABBA --dummies 2 --name pair_lna_m1_w5",
    "pair --dev sg13_lv_nmos --w 5 --l 0.13 --nf 12 --pattern ABBA --dummies 2 --name pair_lna_m2_w5",
    # fingers too tall for the taps at the ends and the bottom, so the row takes a tie row on top (LU.a)
    "pair --dev sg13_lv_pmos --w 20 --l 2 --nf 8 --pattern ABBA --dummies 2 --name pair_pmos_tall",
    "quad --w 1 --l 0.13 --nf 2 --name quad_w1_nf2",
    "quad --w 2 --l 0.13 --nf 8 --name quad_w2_nf8",
    "quad --w 5 --l 0.2 --nf 2 --dummies 1 --name quad_w5_l200",
    "quad --w 1.5 --l 1 --nf 6 --dummies 0 --name quad_long",
    "quad --w 2.5 --l 0.13 --nf 4 --dummies 2 --dummy-tie vss --name switch_quad_vss",
    "quad --w 1 --l 0.13 --nf 2 --dummies 1 --dummy-tie vss --name quad_vss_w1_nf2",
    "quad --w 2.5 --l 0.13 --nf 4 --dummy-tie none --name quad_none",
    "quad --w 2 --l 0.13 --nf 4 --dummies 2 --dummy-tie vss --name switch_quad_vss_8",
    "cmim --units 4 --pattern cc --w 5 --l 5 --name cmim_4cc",
    "cmim --units 16 --pattern cc --w 5 --l 5 --name cmim_16cc",
    "cmim --units 8 --pattern cc --w 10 --l 4 --name cmim_8cc_wide",
    "cmim --units 8 --pattern cc --w 3 --l 8 --no-dummies --name cmim_8cc_tall",
    "cmim --units 4 --pattern ABBA --w 1.14 --l 1.145 --name cmim_abba_min",
    "route --path 0,0 40,0 40,20 0,20 --layer Metal3 --no-shield --name diff_route_bare",
    "route --path 0,0 30,0 30,40 60,40 --layer Metal4 --shield M3 --name diff_route_m4",
    "route --path 0,0 50,0 50,50 --layer Metal3 --shield M2 --name diff_route_bend",
    "route --path 0,0 500,0 --layer Metal3 --shield M2 --name diff_route_long",
    "route --path 0,0 40,0 40,20 0,20 --layer Metal3 --no-shield --space 2 --name diff_route_spaced",
    "route --path 0,0 40,0 40,20 0,20 --layer Metal4 --no-shield --space 2 --name diff_route_m4_spaced",
]

SIGNED = [MIRROR_PMOS_1_4, RPPD_ARRAY_4, SWITCH_QUAD, CMIM_ARRAY_8CC, DIFF_ROUTE_M2]


def cell_names():
    """Every cell draw.py writes, in order."""
    lines = SIGNED + VARIANTS
    return ["pair_nmos_abba", "pair_pmos_abba", "pair_nmos_cross", "guard_ring_ptap", "guard_ring_ntap"] + \
        [line.split("--name ")[1].split()[0] for line in lines]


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

    for line in SIGNED + VARIANTS:
        if command_line(line.split() + ["--out", out]):
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds")))
