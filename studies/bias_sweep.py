# Bias sweep of the receiver front end

import argparse
import csv
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lizard.measure.loop import LoopError, loop_file, transfer_file  # noqa: E402
from lizard.spice import SpiceError, figures, header, kit, port_bench, prepare, simulate  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
TEMPERATURES = (0, 27, 85)
SUPPLIES = (1.08, 1.2, 1.32)
TYPICAL = ("tt", "typ", 27, 1.2)
WORST_CURRENT = ("ff", "bcs", 85, 1.2)
DEVICE = "@n.x1.{path}.n{model}[{parameter}]"


class SweepError(RuntimeError):
    """A sweep point that could not be simulated or read."""


def broken_loop(netlist):
    """The netlist with the replica loop opened at the OTA's positive input."""
    block = re.search(r"^\.subckt lna_bias .*?^\.ends", netlist, re.M | re.S | re.I)
    if block is None:
        raise SweepError("the netlist has no lna_bias subcircuit")
    text = block.group(0)
    line = re.search(r"^(xota) (\S+) (.*ota)\s*$", text, re.M | re.I)
    if line is None:
        raise SweepError("lna_bias has no instance XOTA of ota")

    # A large inductor keeps the DC loop closed while the AC test source drives the OTA input
    net = line.group(2)
    opened = (f"{line.group(1)} {net}_brk {line.group(3)}\n"
              f"Lbrk {net} {net}_brk 1e6\n"
              f"Cbrk {net}_brk brk_drive 1\n"
              f"Vbrk brk_drive 0 dc 0 ac 1\n")
    text = text[:line.start()] + opened + text[line.end() + 1:]
    return netlist[:block.start()] + text + netlist[block.end():], net.lower()


def device(path, parameter, model="sg13_lv_nmos"):
    return DEVICE.format(path=path, model=model, parameter=parameter)


def operating_deck(point, net):
    m1 = lambda parameter: device("xlna.xm1", parameter)  # noqa: E731
    m2 = lambda parameter: device("xlna.xm2", parameter)  # noqa: E731
    m3 = device("xlna.xm3", "gds", "sg13_lv_pmos")
    m4 = device("xlna.xm4", "gds", "sg13_lv_pmos")
    figures = {
        "idd_ma": "-i(vvdd) * 1e3",
        "iref_ua": f"{device('xbias.xmn1', 'ids')} * 1e6",
        "i1_ma": f"{m1('ids')} * 1e3",
        "i2_ma": f"{m2('ids')} * 1e3",
        "gm1_ms": f"({m1('gm')} + {m1('gmb')}) * 1e3",
        "gds1_ms": f"{m1('gds')} * 1e3",
        "m1_margin_v": f"{m1('vds')} - {m1('vdss')}",
        "m2_margin_v": f"{m2('vds')} - {m2('vdss')}",
        "vin_v": "v(rfin)",
        "vlnap_v": "v(lnap)",
        "vlnan_v": "v(lnan)",
        "vb1_v": "v(x1.vb1)",
        "vbcs_v": "v(x1.vbcs)",
        "vb2_v": "v(x1.vb2)",
        "vb_v": "v(x1.vb)",
        "vsd3_v": "v(vdd) - v(x1.xlna.a3)",
        "vsd4_v": "v(vdd) - v(x1.xlna.a4)",
        "r3_ohm": f"(v(x1.xlna.a3) - v(lnap)) / {m1('ids')}",
        "r4_ohm": f"(v(x1.xlna.a4) - v(lnan)) / {m2('ids')}",
        "rp3_ohm": f"1 / {m3}",
        "rp4_ohm": f"1 / {m4}",
        "load3_dc_ohm": f"(v(vdd) - v(lnap)) / {m1('ids')}",
        "load4_dc_ohm": f"(v(vdd) - v(lnan)) / {m2('ids')}",
        "ota_inp_v": f"v(x1.xbias.{net})",
        "ota_inn_v": "v(x1.xbias.ra)",
        "ota_tail_v": "v(x1.xbias.np)",
    }
    lines = [header("bias sweep", *point), ".include rx_frontend.spice", BENCH, ".control", "op"]
    for name, expression in figures.items():
        lines += [f"let {name} = {expression}", f"echo {name} = $&{name}"]
    lines += [
        "ac dec 20 10 10e9",
        f"let loop = -v(x1.xbias.{net}) / v(x1.xbias.{net}_brk)",
        "wrdata loop.txt loop",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


BENCH = port_bench()


def ota_deck(point, operating):
    """The OTA alone, at the input level and tail bias it sees in the loop."""
    level = operating["ota_inn_v"]
    return "\n".join([
        header("OTA output range", *point),
        ".include rx_frontend.spice",
        "Vvdd vdd 0 {vdd}",
        f"Vtail tail 0 {operating['ota_tail_v']:.6f}",
        f"Vinn inn 0 {level:.6f}",
        f"Vinp inp 0 {level:.6f}",
        "Xota inp inn out tail vdd vdd 0 ota",
        ".control",
        f"dc vinp {level - 0.06:.6f} {level + 0.06:.6f} 0.0001",
        "wrdata ota.txt v(out)",
        ".endc",
        ".end",
    ]) + "\n"


def run_point(point, netlist, net, base):
    folder = os.path.join(base, "_".join(str(part) for part in point))
    try:
        prepare(folder, netlist)

        # Operating point and loop gain
        found = figures(simulate(folder, "op.sp", operating_deck(point, net)), NAMES_OP)
        row = dict(zip(("process", "passive", "temp", "vdd"), point))
        row.update(found)
        row["loop_dc"], crossing, row["phase_margin_deg"] = loop_file(os.path.join(folder, "loop.txt"))
        row["crossing_mhz"] = crossing / 1e6

        # OTA output range at the same bias
        simulate(folder, "ota.sp", ota_deck(point, found))
        row["ota_floor_v"], row["ota_ceiling_v"], _ = transfer_file(os.path.join(folder, "ota.txt"))
    except (SpiceError, LoopError) as error:
        raise SweepError(f"{folder}: {error}") from None

    # Derived figures
    for side, current in (("3", "i1_ma"), ("4", "i2_ma")):
        small = row[f"r{side}_ohm"] + row[f"rp{side}_ohm"]
        pmos_dc = row[f"vsd{side}_v"] / (row[current] * 1e-3)
        row[f"load{side}_ss_ohm"] = small
        row[f"pmos{side}_share"] = row[f"rp{side}_ohm"] / small
        row[f"pmos{side}_ratio"] = row[f"rp{side}_ohm"] / pmos_dc
    row["vb2_above_floor_v"] = row["vb2_v"] - row["ota_floor_v"]
    row["vb2_below_ceiling_v"] = row["ota_ceiling_v"] - row["vb2_v"]
    return row


NAMES_OP = ("idd_ma", "iref_ua", "i1_ma", "i2_ma", "gm1_ms", "gds1_ms", "m1_margin_v", "m2_margin_v", "vin_v",
            "vlnap_v", "vlnan_v", "vb1_v", "vbcs_v", "vb2_v", "vb_v", "vsd3_v", "vsd4_v", "r3_ohm", "r4_ohm",
            "rp3_ohm", "rp4_ohm", "load3_dc_ohm", "load4_dc_ohm", "ota_inp_v", "ota_inn_v", "ota_tail_v")


def points(quick=False):
    if quick:
        return [TYPICAL, WORST_CURRENT, ("ss", "wcs", 85, 1.08), ("ss", "typ", 0, 1.08),
                ("fs", "typ", 85, 1.08), ("sf", "typ", 0, 1.32)]
    return list(itertools.product(PROCESSES, PASSIVES, TEMPERATURES, SUPPLIES))


def key(row):
    return (row["process"], row["passive"], row["temp"], row["vdd"])


def summary(rows):
    """Markdown tables of the figures that set the bias scheme."""
    table = {key(row): row for row in rows}
    typical = table[TYPICAL]
    lines = ["# Bias sweep", ""]

    # Supply current at 1.2 V
    lines += ["## Supply current at 1.2 V, mA", "", "| process | passives | 0 C | 27 C | 85 C |", "|---|---|---|---|---|"]
    for process, passive in itertools.product(PROCESSES, PASSIVES):
        cells = [f"{table[(process, passive, t, 1.2)]['idd_ma']:.3f}" if (process, passive, t, 1.2) in table else "-"
                 for t in TEMPERATURES]
        lines.append(f"| {process} | {passive} | " + " | ".join(cells) + " |")
    at_12 = [row for row in rows if row["vdd"] == 1.2]
    worst = max(at_12, key=lambda row: row["idd_ma"])
    lines += ["", f"Typical (tt, typ, 27 C, 1.2 V): {typical['idd_ma']:.3f} mA. "
              f"Highest at 1.2 V: {worst['idd_ma']:.3f} mA at {describe(worst)}. "
              f"Worst-to-typical ratio: {worst['idd_ma'] / typical['idd_ma']:.3f}.", ""]

    # Named points
    named = [TYPICAL, WORST_CURRENT, ("ss", "wcs", 85, 1.08), ("ss", "typ", 0, 1.08), ("ss", "typ", 85, 1.08),
             ("fs", "typ", 0, 1.08), ("fs", "typ", 85, 1.08), ("sf", "typ", 0, 1.32), ("ff", "bcs", 85, 1.08)]
    columns = [("iref_ua", "Iref uA", 2), ("i1_ma", "I1 mA", 3), ("i2_ma", "I2 mA", 3), ("gm1_ms", "gm1+gmb1 mS", 2),
               ("vin_v", "Vin V", 3), ("m1_margin_v", "M1 VDS-VDSAT V", 3), ("load3_dc_ohm", "load3 V/I", 1),
               ("load3_ss_ohm", "load3 ss", 1), ("pmos3_share", "PMOS share", 3), ("pmos3_ratio", "PMOS ss/dc", 2),
               ("vb2_v", "Vbias2 V", 3), ("vb2_above_floor_v", "above floor V", 3),
               ("vb2_below_ceiling_v", "below ceiling V", 3), ("phase_margin_deg", "PM deg", 1)]
    lines += ["## Named points", "", "| point | " + " | ".join(title for _, title, _ in columns) + " |",
              "|---|" + "---|" * len(columns)]
    for point in named:
        if point in table:
            row = table[point]
            lines.append(f"| {describe(row)} | " + " | ".join(f"{row[name]:.{digits}f}" for name, _, digits in columns) + " |")

    # Extremes over the whole sweep
    extremes = [("idd_ma", max, "supply current, mA"), ("m1_margin_v", min, "M1 VDS - VDSAT, V"),
                ("m2_margin_v", min, "M2 VDS - VDSAT, V"), ("gm1_ms", min, "gm1 + gmb1, mS"),
                ("gm1_ms", max, "gm1 + gmb1, mS"), ("vin_v", min, "input level, V"), ("vin_v", max, "input level, V"),
                ("pmos3_share", max, "PMOS share of load 3"), ("pmos4_share", max, "PMOS share of load 4"),
                ("pmos3_ratio", max, "PMOS small-signal over V/I, load 3"), ("vsd3_v", max, "VSD of M3, V"),
                ("vb2_above_floor_v", min, "Vbias2 above the OTA floor, V"),
                ("vb2_below_ceiling_v", min, "Vbias2 below the OTA ceiling, V"),
                ("phase_margin_deg", min, "loop phase margin, deg"), ("loop_dc", min, "loop gain at 10 Hz")]
    lines += ["", "## Extremes over every point", "", "| figure | value | at |", "|---|---|---|"]
    for name, pick, title in extremes:
        row = pick(rows, key=lambda row: row[name])
        word = "highest" if pick is max else "lowest"
        lines.append(f"| {word} {title} | {row[name]:.4g} | {describe(row)} |")
    return "\n".join(lines) + "\n"


def describe(row):
    return f"{row['process']}, {row['passive']}, {row['temp']} C, {row['vdd']} V"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the receiver's bias over corners, temperature and supply.")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "netlists", "rx_frontend.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "sweep"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--quick", action="store_true", help="only the named points")
    args = parser.parse_args(argv)

    try:
        kit()
        with open(args.netlist) as handle:
            netlist, net = broken_loop(handle.read())
    except (OSError, SweepError, SpiceError) as error:
        print(f"bias sweep: {error}", file=sys.stderr)
        return 1

    # Simulate every point, one ngspice run a worker
    chosen = points(args.quick)
    print(f"bias sweep: {len(chosen)} points, {args.jobs} workers, into {args.out}")
    os.makedirs(args.out, exist_ok=True)
    rows, failures = [], []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_point, point, netlist, net, args.out): point for point in chosen}
        for count, (future, point) in enumerate(futures.items(), 1):
            try:
                rows.append(future.result())
                print(f"bias sweep: {count}/{len(chosen)} {point} done", flush=True)
            except SweepError as error:
                failures.append(str(error))
                print(f"bias sweep: {count}/{len(chosen)} {point} FAILED: {error}", flush=True)

    # Write the table and the summary
    if rows:
        with open(os.path.join(args.out, "bias_sweep.csv"), "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    if failures or TYPICAL not in {key(row) for row in rows}:
        print(f"bias sweep: {len(failures)} points failed", file=sys.stderr)
        return 1
    text = summary(rows)
    with open(os.path.join(args.out, "bias_sweep.md"), "w") as handle:
        handle.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
