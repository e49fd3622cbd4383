# LNA equations against the simulated operating point

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lizard.sizing import lna  # noqa: E402
from lizard.spice import SpiceError, corner, figures, header, port_bench, prepare, simulate  # noqa: E402

# The equations hold where every capacitor but the coupling one is negligible
FREQUENCY = 100e6

BENCH = port_bench(source="dc 0 ac 1", block="1")

NMOS = "@n.x1.xlna.{device}.nsg13_lv_nmos[{parameter}]"
PMOS = "@n.x1.xlna.{device}.nsg13_lv_pmos[{parameter}]"
GATE = {parameter: NMOS.format(device="xm1", parameter=parameter)
        for parameter in ("cgg", "cgs", "cgd", "cgsol", "cgdol")}

POINT = {
    "m1_gm": NMOS.format(device="xm1", parameter="gm"),
    "m1_gmb": NMOS.format(device="xm1", parameter="gmb"),
    "m1_gds": NMOS.format(device="xm1", parameter="gds"),
    "m2_gm": NMOS.format(device="xm2", parameter="gm"),
    "m2_gds": NMOS.format(device="xm2", parameter="gds"),
    "m3_gds": PMOS.format(device="xm3", parameter="gds"),
    "m4_gds": PMOS.format(device="xm4", parameter="gds"),
    "r3": "(v(x1.xlna.a3) - v(lnap)) / {i1}".format(i1=NMOS.format(device="xm1", parameter="ids")),
    "r4": "(v(x1.xlna.a4) - v(lnan)) / {i2}".format(i2=NMOS.format(device="xm2", parameter="ids")),
    "rs": "v(rfin) / {i1}".format(i1=NMOS.format(device="xm1", parameter="ids")),
    "cb": "@c.x1.xlna.xcb.c1[capacitance]",
    "rb1": "@n.x1.xlna.xrb1.nr1[r_ac]",
    # PSP gives the overlaps apart from its intrinsic cgg, cgs and cgd
    "m1_cgg": "{cgg} + {cgsol} + {cgdol}".format(**GATE),
    "m1_cgs": "{cgs} + {cgsol}".format(**GATE),
    "m1_cgd": "{cgd} + {cgdol}".format(**GATE),
}
SIMULATED = {
    "sim_zin_ohm": "mag(v(rfin) / (-i(vsrc)))",
    "sim_gain": "mag((v(lnap) - v(lnan)) / v(rfin))",
    "m2_coupling": "mag(v(x1.xlna.g2) / v(rfin))",
    "m1_gate": "real(v(x1.xlna.g1) / v(rfin))",
    "ac_frequency": "real(frequency)",
}


def deck(point):
    lines = [header("LNA operating point", *point), ".include rx_frontend.spice", BENCH, ".control", "op"]
    for name, expression in POINT.items():
        lines += [f"let {name} = {expression}", f"echo {name} = $&{name}"]
    lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for name, expression in SIMULATED.items():
        lines += [f"let {name} = {expression}", f"echo {name} = $&{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare Z_in and A_LNA from the equations with a schematic run.")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "netlists", "rx_frontend.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "lna"))
    parser.add_argument("--corner", default="tt,typ,27,1.2", help="process,passives,temperature,supply")
    args = parser.parse_args(argv)

    # Simulate and write the operating point file
    try:
        point = corner(args.corner)
        folder = os.path.join(args.out, "_".join(str(part) for part in point))
        with open(args.netlist) as handle:
            prepare(folder, handle.read())
        found = figures(simulate(folder, "lna_op.sp", deck(point)), list(POINT) + list(SIMULATED))
    except (OSError, SpiceError) as error:
        print(f"lna op: {error}", file=sys.stderr)
        return 1
    path = os.path.join(folder, "point.txt")
    with open(path, "w") as handle:
        handle.write(f"* LNA operating point at {', '.join(str(part) for part in point)}, written by studies/lna_op.py\n")
        handle.write("".join(f"{name} = {value:.9g}\n" for name, value in found.items()))
    print(f"lna op: wrote {path}")

    # Compare with the equations
    return lna.main(["check", path])


if __name__ == "__main__":
    sys.exit(main())
