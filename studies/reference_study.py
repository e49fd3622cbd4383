# Reference choice: the drawn constant-gm reference against two ideal bounds

import argparse
import csv
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))

import bias_sweep  # noqa: E402

# The study variants replace the reference's K device, so the PMOS diode sets the current
K_DEVICE = re.compile(r"^XMN2 NP NB NR VSS .*$", re.M | re.I)
FIXED = "Ifixed NP VSS {current}"
OVER_R = "\n".join([
    "Vfixed NX VSS {volts}",
    "XRX NX2 VSS VSS rppd w=1u l={length}u m=1 b=0",
    "Vsense NX NX2 0",
    "Fcopy NP VSS Vsense 1",
])


class StudyError(RuntimeError):
    """A netlist the study cannot turn into its variants."""


def variant(netlist, replacement):
    if len(K_DEVICE.findall(netlist)) != 1:
        raise StudyError("lna_bias has no single XMN2 NP NB NR VSS device")
    return K_DEVICE.sub(replacement, netlist)


def figures_of(rows):
    """Worst supply-current ratio, M1 margin, input match and CG gain of one sweep."""
    typical = next(row for row in rows if (row["process"], row["passive"], row["temp"], row["vdd"]) ==
                   ("tt", "typ", "27", "1.2"))
    at_12 = [row for row in rows if float(row["vdd"]) == 1.2]
    result = {
        "idd_typical_ma": float(typical["idd_ma"]),
        "idd_worst_ma": max(float(row["idd_ma"]) for row in at_12),
        "m1_margin_min_v": min(float(row["m1_margin_v"]) for row in rows),
        "gm1_min_ms": min(float(row["gm1_ms"]) for row in rows),
        "gm1_max_ms": max(float(row["gm1_ms"]) for row in rows),
    }
    result["ratio"] = result["idd_worst_ma"] / result["idd_typical_ma"]

    # Low-frequency CG gain and input impedance from each point's small-signal figures
    gains, impedances = [], []
    for row in rows:
        gm = float(row["gm1_ms"]) * 1e-3
        gds = float(row["gds1_ms"]) * 1e-3
        load = float(row["load3_ss_ohm"])
        rs = float(row["vin_v"]) / (float(row["i1_ma"]) * 1e-3)
        common_gate = (1 + gds * load) / (gds + gm)
        impedances.append(common_gate * rs / (common_gate + rs))
        gains.append((gm + gds) / (gds + 1 / load))
    result["a_cg_min"] = min(gains)
    result["zin_min_ohm"] = min(impedances)
    result["zin_max_ohm"] = max(impedances)
    result["s11_lf_worst_db"] = max(20 * math.log10(abs((z - 50) / (z + 50))) for z in impedances)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the bias with the drawn reference and two ideal ones.")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "netlists", "rx_frontend.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "reference_study"))
    parser.add_argument("--current-ua", type=float, default=23.93, help="tt current of the drawn reference")
    parser.add_argument("--volts", type=float, default=0.4)
    parser.add_argument("--length-um", type=float, default=64, help="rppd length, w = 1 um, for volts / current")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            netlist = handle.read()
        variants = {
            "constant-gm (drawn)": netlist,
            "fixed current (ideal)": variant(netlist, FIXED.format(current=f"{args.current_ua}u")),
            "voltage over rppd (ideal voltage)": variant(netlist, OVER_R.format(volts=args.volts,
                                                                               length=args.length_um)),
        }
    except (OSError, StudyError) as error:
        print(f"reference study: {error}", file=sys.stderr)
        return 1

    # Sweep each variant over every point
    results = {}
    for index, (name, text) in enumerate(variants.items()):
        folder = os.path.join(args.out, f"variant{index}")
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "rx_frontend.spice")
        with open(path, "w") as handle:
            handle.write(text)
        print(f"reference study: sweeping {name}")
        if bias_sweep.main(["--netlist", path, "--out", folder]) != 0:
            print(f"reference study: the sweep of {name} failed", file=sys.stderr)
            return 1
        with open(os.path.join(folder, "bias_sweep.csv")) as handle:
            results[name] = figures_of(list(csv.DictReader(handle)))

    # Print the comparison
    columns = list(next(iter(results.values())))
    lines = ["| reference | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    for name, result in results.items():
        lines.append(f"| {name} | " + " | ".join(f"{result[column]:.3f}" for column in columns) + " |")
    text = "\n".join(lines) + "\n"
    with open(os.path.join(args.out, "reference_study.md"), "w") as handle:
        handle.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
