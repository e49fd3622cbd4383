# Capacitance budgets at RFIN and the LNA outputs

import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from concurrent.futures import ThreadPoolExecutor  # noqa: E402

from lizard import estimate  # noqa: E402
from lizard import rows as benches  # noqa: E402
from lizard.measure import band  # noqa: E402
from lizard.spice import JUDGED, SpiceError, corner, figures, header, prepare, simulate  # noqa: E402

FREQUENCY = 4e9
AIM_RFIN_FF = 350
MAX_RFIN_FF = 440
OUTPUT_BUDGET_FF = 100

# rppd end capacitance, from the kit's model card (ca per area, cp per length)
RPPD_CA = 90e-18 / 1e-12  # F/m2
RPPD_CP = 25e-18 / 1e-6   # F/m
RPPD_HEAD = 0.86e-6

BENCH = """
Vvdd vdd 0 {{vdd}}
Vpd pd 0 0
Vlo lo 0 0
Rport rfin 0 1e9
X1 rfin lo lo lo lo ifip ifin ifqp ifqn lnap lnan pd vdd 0 rx_frontend
Cip ifip 0 50f
Cin ifin 0 50f
Cqp ifqp 0 50f
Cqn ifqn 0 50f
Iprobe 0 {node} dc 0 ac 1
"""


class BudgetError(RuntimeError):
    """A netlist that does not hold the element a budget line removes."""


def shrink(netlist, subckt, instance):
    """The netlist with one MIM capacitor of a subcircuit cut to 1 um by 1 um."""
    block = re.search(rf"^\.subckt {subckt} .*?^\.ends", netlist, re.M | re.S | re.I)
    if block is None:
        raise BudgetError(f"no subcircuit {subckt}")
    text = block.group(0)
    line = re.search(rf"^{instance} .*cap_cmim.*$", text, re.M | re.I)
    if line is None:
        raise BudgetError(f"{subckt} has no MIM capacitor {instance}")
    changed = re.sub(r"\bw=\S+", "w=1u", line.group(0))
    changed = re.sub(r"\bl=\S+", "l=1u", changed)
    text = text[:line.start()] + changed + text[line.end():]
    return netlist[:block.start()] + text + netlist[block.end():]


def boost_open(netlist):
    """The netlist with M1's gate coupled to VSS instead of LNAN, which leaves its devices' capacitance alone."""
    block = re.search(r"^\.subckt balun_lna .*?^\.ends", netlist, re.M | re.S | re.I)
    if block is None:
        raise BudgetError("no subcircuit balun_lna")
    text, count = re.subn(r"^(XCB) LNAN (\S+) cap_cmim", r"\1 VSS \2 cap_cmim", block.group(0), flags=re.M | re.I)
    if count != 1:
        raise BudgetError("balun_lna has no boost capacitor XCB from LNAN")
    return netlist[:block.start()] + text + netlist[block.end():]


def rppd_size(netlist, subckt, instance):
    """Width and length of one rppd resistor, in metres."""
    block = re.search(rf"^\.subckt {subckt} .*?^\.ends", netlist, re.M | re.S | re.I)
    line = block and re.search(rf"^{instance} .*rppd.*$", block.group(0), re.M | re.I)
    if not line:
        raise BudgetError(f"{subckt} has no rppd resistor {instance}")
    sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)u", line.group(0)))
    return float(sizes["w"]) * 1e-6, float(sizes["l"]) * 1e-6


def rppd_end_ff(width, length):
    """Capacitance to substrate at one end of an rppd resistor, from the model's area and perimeter terms."""
    area = 0.5 * (length + RPPD_HEAD) * width
    perimeter = length + RPPD_HEAD + width
    return (RPPD_CA * area + RPPD_CP * perimeter) * 1e15


def node_ff(folder, name, netlist, point, node):
    """Capacitance at a port of rx_frontend, from the imaginary part of its admittance."""
    prepare(folder, netlist)
    lines = [header(f"capacitance at {node}", *point), ".include rx_frontend.spice", BENCH.format(node=node),
             ".control", "op", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             f"let c_ff = imag(1 / v({node})) / (2 * pi * {FREQUENCY:g}) * 1e15", "echo c_ff = $&c_ff",
             ".endc", ".end"]
    return figures(simulate(folder, name, "\n".join(lines) + "\n"), ["c_ff"])["c_ff"]


def budgets(netlist, base, point, route_ff, plate_ff):
    rows = {}

    # RFIN with the boost open, since through it M1 adds a susceptance of its own
    effective = node_ff(os.path.join(base, "rfin_boost"), "boost.sp", netlist, point, "rfin")
    opened = boost_open(netlist)

    # RFIN: the total, then the M2 branch by cutting its coupling capacitor
    total = node_ff(os.path.join(base, "rfin"), "total.sp", opened, point, "rfin")
    without = node_ff(os.path.join(base, "rfin_no_cc"), "no_cc.sp", shrink(opened, "balun_lna", "XCC"), point, "rfin")
    width, length = rppd_size(netlist, "balun_lna", "XRS")
    resistor = rppd_end_ff(width, length)
    rows["rfin"] = [
        ("M2 branch (coupling MIM, M2 gate with its Miller part, bias resistor)", total - without),
        ("R_S (one end, from the rppd model)", resistor),
        ("M1 source and the rest of the simulated node", without - resistor),
        ("simulated total", total),
        ("coupling MIM bottom plate, allowance", plate_ff),
        ("route, allowance", route_ff),
        ("budget total", total + plate_ff + route_ff),
        ("effective, with the boost closed (not in the budget)", effective),
    ]

    # Each LNA output: the mixer by cutting its coupling capacitor
    for node, cap in (("lnap", "XCRFP"), ("lnan", "XCRFN")):
        total = node_ff(os.path.join(base, node), "total.sp", netlist, point, node)
        without = node_ff(os.path.join(base, f"{node}_no_crf"), "no_crf.sp",
                          shrink(netlist, "passive_mixer", cap), point, node)
        rows[node] = [
            ("mixer through Crf (switches, RF bias resistors, Crf top plate)", total - without),
            ("Crf bottom plate, allowance", plate_ff),
            ("route, allowance", route_ff),
            ("beyond the LNA's own devices", total - without + plate_ff + route_ff),
            ("LNA's own devices (not in the budget)", without),
        ]
    return rows


def report(rows, point, route_ff, plate_ff):
    lines = [f"Capacitance at {FREQUENCY / 1e9:g} GHz, {', '.join(str(part) for part in point)}, "
             f"written by studies/node_caps.py", "",
             f"RFIN with M1's gate coupled to VSS (aim {AIM_RFIN_FF} fF, at most {MAX_RFIN_FF} fF)", ""]
    lines += [f"  {name}: {value:.1f} fF" for name, value in rows["rfin"]]
    for node in ("lnap", "lnan"):
        lines += ["", f"{node.upper()} (budget {OUTPUT_BUDGET_FF} fF beyond the LNA's own devices)", ""]
        lines += [f"  {name}: {value:.1f} fF" for name, value in rows[node]]
    lines += ["", f"rfin_budget_ff = {rows['rfin'][-2][1]:.2f}",
              f"lnap_budget_ff = {rows['lnap'][3][1]:.2f}", f"lnan_budget_ff = {rows['lnan'][3][1]:.2f}"]
    return "\n".join(lines) + "\n"


def rates(netlist, load, out, jobs, step_ff):
    """Worst gain and S11 over the judged points with step_ff more at one node at a time, and the rate of each."""
    cases = {"none": netlist}
    for node in estimate.NODES:
        cases[node] = estimate.with_estimate(netlist, {node: step_ff * 1e-15})
    tasks = [(case, point) for case in cases for point in JUDGED]
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(tasks, pool.map(
            lambda task: benches.run(os.path.join(out, "rates", task[0].lower(), "_".join(map(str, task[1]))),
                                     cases[task[0]], "ac", task[1], includes=[load]), tasks)))
    found = {}
    for case in cases:
        by_point = {point: results[(case, point)] for point in JUDGED}
        found[case] = (benches.worst(by_point, "gain_min_db", "least"), benches.worst(by_point, "s11_max_db", "greatest"))
    base_gain, base_s11 = found["none"][0][0], found["none"][1][0]
    lines = [f"Rates with {step_ff:g} fF more at one node, worst over {len(JUDGED)} points "
             f"(no node: gain {base_gain:.2f} dB, S11 {base_s11:.2f} dB)", "",
             "| node | worst gain dB | gain rate dB/fF | worst S11 dB |", "|---|---|---|---|"]
    for node in estimate.NODES:
        (gain, point), (s11, _) = found[node]
        lines.append(f"| {node} | {gain:.2f} ({benches.label(point)}) | {(base_gain - gain) / step_ff:.4f} | {s11:.2f} |")
    lines += [f"{node.lower()}_gain_rate_db_per_ff = {(base_gain - found[node][0][0]) / step_ff:.5f}"
              for node in estimate.NODES]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance at RFIN and the LNA outputs, contribution by contribution.")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "netlists", "rx_frontend.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "caps"))
    parser.add_argument("--corner", default="tt,typ,27,1.2", help="process,passives,temperature,supply")
    parser.add_argument("--route-ff", type=float, default=30.0, help="route allowance on each node")
    parser.add_argument("--plate-ff", type=float, default=20.0, help="MIM bottom-plate allowance")
    parser.add_argument("--load", default=os.path.join(ROOT, "build", "netlists", "mixer_load.spice"))
    parser.add_argument("--step-ff", type=float, default=20.0, help="capacitance added at one node for its rate")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        point = corner(args.corner)
        with open(args.netlist) as handle:
            netlist = handle.read()
        rows = budgets(netlist, args.out, point, args.route_ff, args.plate_ff)
        print(f"node caps: ac at {len(JUDGED)} points with {args.step_ff:g} fF at each of {len(estimate.NODES)} nodes")
        if not os.path.isfile(args.load):
            raise BudgetError(f"{args.load} is missing: run make netlists")
        node_rates = rates(netlist, os.path.abspath(args.load), args.out, args.jobs, args.step_ff)
    except (OSError, SpiceError, BudgetError, estimate.EstimateError, band.BandError) as error:
        print(f"node caps: {error}", file=sys.stderr)
        return 1
    text = report(rows, point, args.route_ff, args.plate_ff) + "\n" + node_rates
    with open(os.path.join(args.out, "node_caps.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
