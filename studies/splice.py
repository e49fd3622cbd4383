# Extracted cells spliced with the schematics of the others

import argparse
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "studies"))

import layout_estimate  # noqa: E402

from lizard import estimate, rows  # noqa: E402
from lizard.measure import band, fft  # noqa: E402
from lizard.measure.capmatch import Netlist  # noqa: E402
from lizard.measure.layout import MeasureError  # noqa: E402
from lizard.spice import SpiceError, bench_deck, corner, port_bench  # noqa: E402

CELL = "balun_lna"
MIXER = "passive_mixer"
NETLIST = os.path.join(ROOT, "build", "netlists", "rx_frontend.spice")
EXTRACTED = os.path.join(ROOT, "build", "extracted", f"{CELL}.spice")
MIXER_EXTRACTED = os.path.join(ROOT, "build", "extracted", f"{MIXER}.spice")
ESTIMATED = os.path.join(ROOT, "build", "estimate", "estimate.spice")
LOAD = os.path.join(ROOT, "build", "netlists", "mixer_load.spice")
BUDGET = os.path.join(ROOT, "studies", "layout_budget.toml")
OUT = os.path.join(ROOT, "build", "splice")

# each cell's nodes of the budget, as the extracted cell names them, and its inner nets among them
NODES = {"RFIN": "RFIN", "G1": "g1", "G2": "g2", "LNAP": "LNAP", "LNAN": "LNAN"}
INNER = ["g1", "g2"]
MIXER_NODES = {"RFP": "rfp", "RFN": "rfn"}
MIXER_INNER = ["rfp", "rfn"]
TIMING_POINT = ("tt", "typ", 27.0, 1.2)


class SpliceError(RuntimeError):
    """An input that the splice cannot use."""


def read(path, what):
    if not os.path.isfile(path):
        raise SpliceError(f"{path} is missing ({what})")
    with open(path) as handle:
        return handle.read()


def subckt_block(text, name, where):
    found = list(re.finditer(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I))
    if len(found) != 1:
        raise SpliceError(f"{where}: {len(found)} subcircuits {name}, one expected")
    return found[0]


def splice(schematic, extracted, cell=CELL):
    """The block netlist with the cell's schematic subcircuit replaced by the extracted one."""
    old = subckt_block(schematic, cell, "schematic")
    new = subckt_block(extracted, cell, "extracted netlist")
    ports = [re.match(rf"\.subckt {cell} (.*)", block.group(0), re.I).group(1).split() for block in (old, new)]
    if [port.upper() for port in ports[0]] != [port.upper() for port in ports[1]]:
        raise SpliceError(f"{cell}: the extracted ports {' '.join(ports[1])} are not the schematic's "
                          f"{' '.join(ports[0])}")
    body = new.group(0) if new.group(0).endswith("\n") else new.group(0) + "\n"
    return schematic[:old.start()] + body + schematic[old.end():]


def wiring(path, nodes=NODES):
    """Extracted capacitance on each node: every capacitor that touches any piece of the net."""
    try:
        netlist = Netlist(path)
        return {node: netlist.total(net) for node, net in nodes.items()}
    except MeasureError as error:
        raise SpliceError(str(error)) from None


def shorted_wires(text):
    """The extracted netlist with every wire resistor at 1 mOhm.

    A device part is the capacitance that a node would see with ideal wires; the wires'
    resistance in series with a MIM of some pF would otherwise read as a loss of capacitance."""
    return re.sub(r"^(Rw\S*\s+\S+\s+\S+\s+)\S+", r"\g<1>1m", text, flags=re.M)


def shorted_net(text, net):
    """The extracted netlist with the wire resistors of one net's pieces at 1 mOhm."""
    def short(match):
        ends = (match.group(2), match.group(3))
        if any(end.split("__")[0].lower() == net.lower() for end in ends):
            return match.group(1) + "1m"
        return match.group(0)
    return re.sub(r"^(Rw\S*\s+(\S+)\s+(\S+)\s+)\S+", short, text, flags=re.M)


def without_capacitors(text):
    """The extracted netlist without its wiring capacitors."""
    return re.sub(r"^Cw\S* .*\n", "", text, flags=re.M)


# nets whose wires are shorted one at a time, as the extracted cell names them
WIRED = ["RFIN", "g1", "g2", "LNAP", "LNAN", "VSS", "VDD"]


def wire_effects(schematic, extracted, points, load, out, jobs):
    """Worst-point gain and NF with the wires' resistance or capacitance taken out, one part at a time."""
    variants = [("as extracted", extracted), ("every wire resistor shorted", shorted_wires(extracted)),
                ("every wiring capacitor removed", without_capacitors(extracted))]
    variants += [(f"{net} wires shorted", shorted_net(extracted, net)) for net in WIRED]
    tasks = [(name, text, bench) for name, text in variants for bench in ("ac", "noise")]

    def run(task):
        name, text, bench = task
        folder = os.path.join(out, re.sub(r"\W+", "_", name), bench)
        figures = rows.run(folder, splice(schematic, text), bench, points[bench], includes=[load])
        return figures["gain_min_db" if bench == "ac" else "nf_max_db"]

    with ThreadPoolExecutor(jobs) as pool:
        found = list(pool.map(run, tasks))
    return {name: (found[2 * index], found[2 * index + 1]) for index, (name, _) in enumerate(variants)}


def effects_table(effects, points):
    lines = [f"| change to the extracted LNA | gain dB at {rows.label(points['ac'])} | "
             f"NF dB at {rows.label(points['noise'])} |", "|---|---|---|"]
    for name, (gain, nf) in effects.items():
        lines.append(f"| {name} | {gain:.2f} | {nf:.2f} |")
    return lines


def with_inner_ports(text, cell=CELL, inner=INNER):
    """The extracted subcircuit with inner nets brought out as ports, so a bench can hold them."""
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.M | re.I)
    if match is None:
        raise SpliceError(f"no subcircuit {cell}")
    for net in inner:
        if not re.search(rf"\s{net}(\s|$)", text, re.M):
            raise SpliceError(f"{cell}: the extracted netlist has no net {net}")
    line = f".subckt {cell} {match.group(1)} {' '.join(inner)}"
    return text[:match.start()] + line + text[match.end():]


def device_parts(netlist, extracted_text, point, out, cell=CELL, inner=INNER):
    """Capacitance of the drawn devices on each node beyond the schematic's, at the operating point."""
    path = os.path.join(out, f"{cell}_ports.spice")
    os.makedirs(out, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(with_inner_ports(shorted_wires(extracted_text), cell, inner))
    order = estimate.port_order(read(path, "extracted cell"), cell)
    ports = {port: port.upper() for port in order}
    names = [line.split()[0] for line in subckt_block(netlist, cell, "schematic").group(0).splitlines()[1:]
             if line[:1] in "Xx"]
    lines = estimate.schematic_devices(netlist, cell, names)
    levels = estimate.operating_levels(os.path.join(out, "levels"), netlist, point, port_bench())
    return estimate.device_parts(os.path.join(out, "devices", cell), path, cell, ports, lines, levels, point)


def read_budget(path=BUDGET, nodes=NODES):
    try:
        with open(path, "rb") as handle:
            budget = tomllib.load(handle)["budget"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SpliceError(f"{path}: {error}") from None
    missing = [node for node in nodes if not isinstance(budget.get(node), (int, float))]
    if missing:
        raise SpliceError(f"{path}: no budget for {', '.join(missing)}")
    return {node: float(budget[node]) * 1e-15 for node in nodes}


def nodes_table(wires, devices, budget):
    lines = ["| node | extracted wiring fF | devices beyond the schematic's fF | total fF | budget fF | over by fF |",
             "|---|---|---|---|---|---|"]
    for node in wires:
        total = wires[node] + devices[node]
        over = total - budget[node]
        lines.append(f"| {node} | {wires[node] * 1e15:.2f} | {devices[node] * 1e15:.2f} | {total * 1e15:.2f} | "
                     f"{budget[node] * 1e15:.1f} | {max(over, 0) * 1e15:.2f} |")
    return lines


def rows_table(results, specs):
    names = list(results)
    lines = ["| row | limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for row in ("lna_gain", "s11", "lna_nf", "conversion_gain"):
        spec = specs[row]
        limit = f"{'min' if 'min' in spec else 'max'} {spec.get('min', spec.get('max')):g} {spec['unit']}"
        cells = [f"{results[name][row][0]:.2f} ({rows.label(results[name][row][1])})" for name in names]
        lines.append(f"| {row} | {limit} | " + " | ".join(cells) + " |")
    return lines


# tran settings: step and record start; the stop is the start plus the 20 ns record
BENCH_TRAN = "tran 4p 30n 10n 4p"
SETTINGS = {"4 ps, 10 ns": ("4p", "10n"), "5 ps, 10 ns": ("5p", "10n"), "4 ps, 8 ns": ("4p", "8n"),
            "5 ps, 8 ns": ("5p", "8n")}


def tran_deck(step, start):
    """The tran bench with another step and record start, the record still 20 ns long."""
    deck = bench_deck(ROOT, "tran")
    if deck.count(BENCH_TRAN) != 1:
        raise SpliceError(f"the tran bench has no line {BENCH_TRAN!r} to change")
    stop = f"{float(start[:-1]) + 20:g}n"
    return deck.replace(BENCH_TRAN, f"tran {step} {stop} {start} {step}")


def time_tran(runs, out, point=TIMING_POINT):
    """Each (name, netlist, solver, setting) run of tran, one after the other on one core."""
    cpus = sorted(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {cpus[0]})
    found = {}
    try:
        for name, netlist, solver, setting in runs:
            extra = ".options klu" if solver == "klu" else ""
            deck = tran_deck(*SETTINGS[setting])
            folder = os.path.join(out, f"{name}_{solver}_{setting}".replace(" ", "").replace(",", "_"))
            start = time.perf_counter()
            figures = rows.run(folder, netlist, "tran", point, extra=extra, deck=deck)
            found[(name, solver, setting)] = (time.perf_counter() - start, figures)
            print(f"splice: tran {name}, {solver}, {setting}: {found[(name, solver, setting)][0]:.1f} s")
    finally:
        os.sched_setaffinity(0, set(cpus))
    return found


def timing_runs(schematic, spliced):
    """The solver on the spliced netlist, then each lever on both netlists with KLU."""
    runs = [("spliced", spliced, "default", "4 ps, 10 ns"), ("spliced", spliced, "klu", "4 ps, 10 ns")]
    for setting in list(SETTINGS)[1:]:
        runs.append(("spliced", spliced, "klu", setting))
    for setting in SETTINGS:
        runs.append(("schematic", schematic, "klu", setting))
    return runs


def timing_table(timed, point):
    names = ["cg_db", "lna_gain_db", "iip3_dbm", "iip2_dbm", "lo_rf_db"]
    base = {name: figures for (name, solver, setting), (_, figures) in timed.items()
            if solver == "klu" and setting == "4 ps, 10 ns"}
    lines = [f"tran at {rows.label(point)}, one core",
             "| netlist | solver | step, start | seconds | " + " | ".join(names) + " | largest move of cg, lna_gain, iip3 dB |",
             "|---|---|---|---|" + "---|" * len(names) + "---|"]
    for (name, solver, setting), (seconds, figures) in timed.items():
        move = max(abs(figures[key] - base[name][key]) for key in ("cg_db", "lna_gain_db", "iip3_dbm"))
        lines.append(f"| {name} | {solver} | {setting} | {seconds:.1f} | "
                     + " | ".join(f"{figures[key]:.2f}" for key in names) + f" | {move:.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Join the extracted balun_lna and passive_mixer with the other "
                                                 "cells' schematics and run the rows.")
    parser.add_argument("--extracted", default=EXTRACTED)
    parser.add_argument("--mixer", default=MIXER_EXTRACTED, help="the extracted passive_mixer")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--estimated", default=ESTIMATED, help="the schematic with the layout estimate "
                        "(make estimate writes it)")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", default=",".join(str(part) for part in layout_estimate.GAIN_POINT),
                        help="operating point of the device parts, process,passives,temperature,supply")
    parser.add_argument("--nodes-only", action="store_true", help="print the node capacitances and skip the rows")
    parser.add_argument("--netlists-only", action="store_true",
                        help="write the spliced netlists (splice.spice, both.spice) and stop")
    parser.add_argument("--time-tran", action="store_true",
                        help="also time tran at tt with and without KLU, and with a coarser step and an earlier start")
    args = parser.parse_args(argv)

    try:
        schematic = read(args.netlist, "run make netlists")
        extracted_text = read(args.extracted, f"run signoff extract signoff/rx_frontend.toml {CELL}")
        spliced = splice(schematic, extracted_text)
        os.makedirs(args.out, exist_ok=True)
        spliced_path = os.path.join(args.out, "splice.spice")
        with open(spliced_path, "w") as handle:
            handle.write(spliced)

        mixer_text = read(args.mixer, f"run signoff extract signoff/rx_frontend.toml {MIXER}")
        mixer_spliced = splice(schematic, mixer_text, MIXER)
        both = splice(spliced, mixer_text, MIXER)
        with open(os.path.join(args.out, "both.spice"), "w") as handle:
            handle.write(both)
        if args.netlists_only:
            print(f"splice: wrote {spliced_path} and {os.path.join(args.out, 'both.spice')}")
            return 0

        print(f"splice: node capacitance of {os.path.relpath(args.extracted, ROOT)} and "
              f"{os.path.relpath(args.mixer, ROOT)}")
        point = corner(args.corner)
        wires = wiring(args.extracted)
        wires.update(wiring(args.mixer, MIXER_NODES))
        devices = device_parts(schematic, extracted_text, point, os.path.join(args.out, "nodes"))
        mixer_parts = device_parts(schematic, mixer_text, point, os.path.join(args.out, "nodes"), MIXER, MIXER_INNER)
        devices.update({node: mixer_parts[node] for node in MIXER_NODES})
        lines = [f"Splice of {os.path.relpath(args.extracted, ROOT)} and {os.path.relpath(args.mixer, ROOT)}, "
                 "written by studies/splice.py", ""]
        lines += nodes_table(wires, devices, read_budget(nodes=list(NODES) + list(MIXER_NODES)))
        print("\n".join(lines[2:]))

        if not args.nodes_only:
            estimated = read(args.estimated, "run make estimate")
            load = os.path.abspath(LOAD)
            read(load, "run make netlists")
            results = {}
            variants = (("schematic", schematic), ("with the estimate", estimated), ("spliced", spliced),
                        ("spliced, the mixer's estimate", splice(estimated, extracted_text)),
                        ("mixer spliced", mixer_spliced), ("both spliced", both))
            for name, text in variants:
                print(f"splice: ac and noise at every judged point and tran at the worst gain point, {name}")
                folder = os.path.join(args.out, re.sub(r"\W+", "_", name))
                results[name] = layout_estimate.run_rows(text, load, folder, args.jobs)
            table = rows_table(results, layout_estimate.limits())
            print("\n".join(table))
            lines += [""] + table

            points = {"ac": results["spliced"]["lna_gain"][1], "noise": results["spliced"]["lna_nf"][1]}
            print("splice: the wires' resistance and capacitance apart, at the spliced worst points")
            table = effects_table(wire_effects(schematic, extracted_text, points, load,
                                               os.path.join(args.out, "wires"), args.jobs), points)
            print("\n".join(table))
            lines += [""] + table

        if args.time_tran:
            print("splice: timing tran on one core")
            timed = time_tran(timing_runs(schematic, spliced), os.path.join(args.out, "timing"))
            table = timing_table(timed, TIMING_POINT)
            print("\n".join(table))
            lines += [""] + table
    except (OSError, SpliceError, SpiceError, estimate.EstimateError, band.BandError, fft.FftError) as error:
        print(f"splice: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(args.out, "splice.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"splice: wrote {os.path.join(args.out, 'splice.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
