# Layout estimate of the RF nodes

import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lizard import estimate, rows  # noqa: E402
from lizard.measure import band, fft  # noqa: E402
from lizard.spice import JUDGED, SpiceError, corner, port_bench  # noqa: E402

FLOORPLAN = os.path.join(ROOT, "studies", "floorplans", "block.toml")
GAIN_POINT = ("ss", "wcs", 0.0, 1.08)
LIMITS = os.path.join(ROOT, "signoff", "rx_frontend.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "rx_frontend.toml")
SCHEMATIC = "build/netlists/rx_frontend.spice"
EXTRACTED = os.path.join(ROOT, "build", "extracted")
GDS = os.path.join(ROOT, "build", "gds")

# extracted cell, its ports on the block's nets, the schematic devices it stands for, and the
# schematic's dummies of the same cell where it holds them
PARTS = [
    ("M1", "m1", {"DA": "LNAP", "DB": "LNAP", "GA": "G1", "GB": "G1", "S": "RFIN", "B": "VSS"},
     "balun_lna", ["XM1"], ["XMD1"]),
    ("M2", "m2", {"DA": "LNAN", "DB": "LNAN", "GA": "G2", "GB": "G2", "S": "VSS", "B": "VSS"},
     "balun_lna", ["XM2"], ["XMD2"]),
    ("I quad", "quad", {"LOP": "LOIP", "LON": "LOIN", "RFP": "RFP", "RFN": "RFN", "IFP": "IFIP", "IFN": "IFIN",
                        "B": "VSS"}, "passive_mixer", ["XSI1", "XSI2", "XSI3", "XSI4"], ["XMDI"]),
    ("Q quad", "quad", {"LOP": "LOQP", "LON": "LOQN", "RFP": "RFP", "RFN": "RFN", "IFP": "IFQP", "IFN": "IFQN",
                        "B": "VSS"}, "passive_mixer", ["XSQ1", "XSQ2", "XSQ3", "XSQ4"], ["XMDQ"]),
]


def read_floorplan(path, overrides=()):
    """Cells and routes of a floorplan file, with KEY=CELL overrides of its cells."""
    try:
        with open(path, "rb") as handle:
            plan = tomllib.load(handle)
    except OSError as error:
        raise estimate.EstimateError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise estimate.EstimateError(f"{path}: {error}") from None
    cells = dict(plan.get("cells", {}))
    for override in overrides:
        key, separator, cell = override.partition("=")
        if not separator or key not in ("m1", "m2", "quad") or not cell:
            raise estimate.EstimateError(f"cell: {override!r} is not m1, m2 or quad = CELL")
        cells[key] = cell
    missing = [key for key in ("m1", "m2", "quad") if not isinstance(cells.get(key), str)]
    if missing:
        raise estimate.EstimateError(f"{path}: [cells] has no {', '.join(missing)}")
    routes = plan.get("route", [])
    for route in routes:
        if not isinstance(route.get("nets"), list) or not isinstance(route.get("cell"), str) \
                or not isinstance(route.get("length_um"), (int, float)):
            raise estimate.EstimateError(f"{path}: a [[route]] needs nets, cell and length_um")
    return cells, routes


def extracted(cell):
    path = os.path.join(EXTRACTED, f"{cell}.spice")
    if not os.path.isfile(path):
        raise estimate.EstimateError(f"{path} is missing: run signoff extract signoff/prims.toml {cell}")
    return path


def layout_parts(netlist, floorplan, point, out, jobs):
    """Every part that the drawn block adds to the nodes."""
    cells, routes = floorplan
    parts = estimate.mim_plates(netlist, estimate.plate_coefficients(), estimate.bottom_terminal())

    # wiring and devices of the extracted cells
    print(f"estimate: operating levels at {rows.label(point)}")
    levels = estimate.operating_levels(os.path.join(out, "levels"), netlist, point, port_bench())

    def cell_parts(item):
        name, key, ports, subckt, devices, dummies = item
        cell = cells[key]
        path = extracted(cell)
        found = []
        for node, farad in estimate.wiring(path, ports).items():
            found.append(estimate.Part(node, f"{name} wiring", f"{cell} extracted, wiring capacitors", farad))
        lines = estimate.schematic_devices(netlist, subckt, devices, dummies)
        folder = os.path.join(out, "devices", name.replace(" ", "_").lower())
        for node, farad in estimate.device_parts(folder, path, cell, ports, lines, levels, point).items():
            found.append(estimate.Part(node, f"{name} devices beyond the schematic's",
                                       f"{cell} devices against the schematic's, {rows.label(point)}", farad))
        return found

    print(f"estimate: wiring and devices of {len(PARTS)} extracted cells")
    with ThreadPoolExecutor(jobs) as pool:
        for found in pool.map(cell_parts, PARTS):
            parts += found

    # routes of the floorplan
    for route in routes:
        cell = route["cell"]
        figures = estimate.route_figures(extracted(cell), os.path.join(GDS, f"{cell}.gds"), cell)
        parts += estimate.route_parts(route, figures)
    return estimate.check_parts(parts)


def write_config(netlist, path):
    """A copy of the sign-off configuration whose schematic is another netlist, for signoff sim --schematic."""
    with open(CONFIG) as handle:
        config = handle.read()
    relative = os.path.relpath(netlist, ROOT)
    if config.count(SCHEMATIC) != 1 or relative.startswith(".."):
        raise estimate.EstimateError(f"cannot point {CONFIG} at {relative}")
    with open(path, "w") as handle:
        handle.write(config.replace(SCHEMATIC, relative))
    return os.path.relpath(path, ROOT)


def limits(path=LIMITS):
    with open(path, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    return {spec["name"]: spec for spec in specs}


def run_rows(netlist, load, out, jobs):
    """ac and noise at every judged point, then tran at the worst gain point."""
    tasks = [(bench, point) for bench in ("ac", "noise") for point in JUDGED]
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(tasks, pool.map(
            lambda task: rows.run(os.path.join(out, f"{task[0]}_{'_'.join(map(str, task[1]))}"), netlist,
                                  task[0], task[1], includes=[load]), tasks)))
    found = {}
    for row, (bench, figure, sense) in rows.ROWS.items():
        found[row] = rows.worst({point: results[(bench, point)] for point in JUDGED}, figure, sense)
    gain_point = found["lna_gain"][1]
    tran = rows.run(os.path.join(out, "tran"), netlist, "tran", gain_point)
    found["conversion_gain"] = (tran["cg_db"], gain_point)
    found["tran_lna_gain"] = (tran["lna_gain_db"], gain_point)
    found["ac_gain_4g5"] = (results[("ac", gain_point)]["gain_4g5_db"], gain_point)
    return found


def margin(spec, value):
    """Distance to the limit, positive when met."""
    if "min" in spec:
        return value - spec["min"]
    return spec["max"] - value


def parts_table(parts):
    lines = ["| node | part | source | fF |", "|---|---|---|---|"]
    for node in estimate.NODES:
        mine = [part for part in parts if part.node == node]
        for part in mine:
            lines.append(f"| {node} | {part.name} | {part.source} | {part.farad * 1e15:.2f} |")
        lines.append(f"| {node} | **total** | | **{sum(part.farad for part in mine) * 1e15:.2f}** |")
    return lines


def rows_table(schematic, estimated, specs):
    lines = ["| row | limit | schematic | with the estimate | margin with the estimate |", "|---|---|---|---|---|"]
    for row in ("lna_gain", "s11", "lna_nf", "conversion_gain"):
        spec = specs[row]
        limit = f"{'min' if 'min' in spec else 'max'} {spec.get('min', spec.get('max')):g} {spec['unit']}"
        cells = [f"{value:.2f} ({rows.label(point)})" for value, point in (schematic[row], estimated[row])]
        lines.append(f"| {row} | {limit} | {cells[0]} | {cells[1]} | {margin(spec, estimated[row][0]):+.2f} |")
    for key, name in (("tran_lna_gain", "LNA gain at 4.5 GHz with the mixer switching (tran)"),
                      ("ac_gain_4g5", "LNA gain at 4.5 GHz with the termination (ac)")):
        cells = [f"{value:.2f} ({rows.label(point)})" for value, point in (schematic[key], estimated[key])]
        lines.append(f"| {name} | | {cells[0]} | {cells[1]} | |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add the layout's estimated capacitance to the RF nodes and run "
                                                 "the rows.")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "netlists", "rx_frontend.spice"))
    parser.add_argument("--load", default=os.path.join(ROOT, "build", "netlists", "mixer_load.spice"))
    parser.add_argument("--floorplan", default=FLOORPLAN)
    parser.add_argument("--corner", default=",".join(str(part) for part in GAIN_POINT),
                        help="point of the device parts, process,passives,temperature,supply")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "estimate"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--parts-only", action="store_true", help="print the parts and skip the rows")
    parser.add_argument("--cell", action="append", default=[], metavar="KEY=CELL",
                        help="use another extracted cell for m1, m2 or quad than the floorplan names")
    parser.add_argument("--cells", action="store_true", help="print the cells the floorplan needs extracted")
    args = parser.parse_args(argv)

    try:
        floorplan = read_floorplan(args.floorplan, args.cell)
        if args.cells:
            cells, routes = floorplan
            print(" ".join(sorted(set(cells.values()) | {route["cell"] for route in routes})))
            return 0
        point = corner(args.corner)
        with open(args.netlist) as handle:
            netlist = handle.read()
        parts = layout_parts(netlist, floorplan, point, args.out, args.jobs)
        totals = estimate.totals(parts)
        estimated_netlist = estimate.with_estimate(netlist, totals)
        changed = f" with {', '.join(args.cell)}" if args.cell else ""
        lines = [f"Layout estimate of {os.path.relpath(args.floorplan, ROOT)}{changed}, written by "
                 f"studies/layout_estimate.py", ""] + parts_table(parts)
        print("\n".join(lines))
        if not args.parts_only:
            if not os.path.isfile(args.load):
                raise estimate.EstimateError(f"{args.load} is missing: run make netlists")
            load = os.path.abspath(args.load)
            print(f"estimate: ac and noise at {len(JUDGED)} points and tran at the worst gain point, schematic")
            schematic = run_rows(netlist, load, os.path.join(args.out, "schematic"), args.jobs)
            print("estimate: the same with the estimate added")
            estimated = run_rows(estimated_netlist, load, os.path.join(args.out, "estimated"), args.jobs)
            table = rows_table(schematic, estimated, limits())
            print("\n".join(table))
            lines += [""] + table
    except (OSError, SpiceError, estimate.EstimateError, band.BandError, fft.FftError) as error:
        print(f"estimate: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "estimate.spice"), "w") as handle:
        handle.write(estimated_netlist)

    try:
        write_config(os.path.join(args.out, "estimate.spice"), os.path.join(args.out, "rx_frontend.toml"))
    except (OSError, estimate.EstimateError) as error:
        print(f"estimate: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(args.out, "estimate.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"estimate: wrote {os.path.join(args.out, 'estimate.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
