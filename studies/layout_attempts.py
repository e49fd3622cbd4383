# Sizing attempts against the layout estimate

import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "studies"))

import ac_bound  # noqa: E402
import calibrate_termination  # noqa: E402
import layout_estimate  # noqa: E402
from lna_attempts import FIRST, SWITCHES, each  # noqa: E402
from lizard import estimate, rows  # noqa: E402
from lizard.measure import band, bound, fft  # noqa: E402
from lizard.sizes import SizeError, modify  # noqa: E402
from lizard.sizing import termination  # noqa: E402
from lizard.spice import CORNERS, JUDGED, SpiceError  # noqa: E402

FLOORPLANS = os.path.join(ROOT, "studies", "floorplans")
TABLE = os.path.join(ROOT, "doc", "layout_attempts.rst")
VARIANTS = ("schematic", "estimate")

# binding rows in the table's order: bench, figure and the points they are judged at
BINDING = {
    "lna_gain": ("ac", "gain_min_db", "judged"),
    "s11": ("ac", "s11_max_db", "judged"),
    "lna_nf": ("noise", "nf_max_db", "judged"),
    "conversion_gain": ("tran", "cg_db", "corners"),
    "active_current": ("dc", "idd_active_ma", "active"),
    "powerdown_current": ("dc", "idd_pd_ua", "judged"),
}
STRETCH = {"iip3": ("tran", "iip3_dbm"), "lo_rf_feedthrough": ("tran", "lo_rf_db")}

CRF = ("XCRFP", "XCRFN")
EVEN_SWITCHES = each(SWITCHES, "w=10u ng=4")
CRF_28 = each(CRF, "w=28u l=28u")
WIDE_FINGERS = {("balun_lna", "XM1"): "ng=8", ("balun_lna", "XM2"): "ng=24"}
WIDE_PAIRS = {"m1": "pair_lna_m1_w5", "m2": "pair_lna_m2_w5"}
NO_DUMMIES = {key: "" for key in (("balun_lna", "XMD1"), ("balun_lna", "XMD2"), ("passive_mixer", "XMDI"),
                                  ("passive_mixer", "XMDQ"))}

# name, what changed, changes to the drawn schematic, floorplan file of studies/floorplans and, where
# given, the floorplan's cells that the attempt replaces
ATTEMPTS = [
    ("L0", "the first estimate's sizing in the first floorplan, quads with their dummies on the RF nets", FIRST,
     "first"),
    ("L1", "L0 in the compact floorplan: quad dummies on VSS, quads against the Crf MIMs, the LNAP/LNAN and "
           "RFP/RFN pairs spaced 2 um", FIRST, "compact"),
    ("L2", "L1 with the switches in 4 fingers of 2.5 um, as the quad draws them", {**FIRST, **EVEN_SWITCHES},
     "compact"),
    ("L3", "L2 with Crf 28 x 28 um", {**FIRST, **EVEN_SWITCHES, **CRF_28}, "compact"),
    ("L4", "L3 with the switches 8 um in 4 fingers of 2 um", {**FIRST, **CRF_28, **each(SWITCHES, "w=8u ng=4")},
     "compact"),
    ("L5", "L3 with M1 and M2 in fingers of 5 um (8 and 24 fingers)",
     {**FIRST, **EVEN_SWITCHES, **CRF_28, **WIDE_FINGERS}, "compact", WIDE_PAIRS),
    ("L6", "L5 with the switches 8 um in 4 fingers of 2 um, the quad drawn to match",
     {**NO_DUMMIES, ("balun_lna", "XM2"): "ng=24"}, "block", {"m2": "pair_lna_m2_w5"}),
    ("L7", "L6 with M2 back in 48 fingers of 2.5 um", NO_DUMMIES, "block"),
    ("L8", "L7 with the dummies that the layout draws put into the schematic (M1's on RFIN, M2's and the quads' "
           "on VSS), the drawn schematic", {}, "block"),
]


class AttemptsError(RuntimeError):
    """An attempt that cannot be run or a run folder that cannot be read."""


def limits():
    with open(layout_estimate.LIMITS, "rb") as handle:
        return tomllib.load(handle)


def points(specification):
    """Points of each kind: the 20 judged ones, the five corners and the active current's ten."""
    corners = [(corner["process"], corner.get("res", "typ"), corner["temp"], corner["vdd"])
               for corner in specification["corner"]]
    active = [(process, passive, temperature, 1.2) for process, passive in CORNERS for temperature in (0, 85)]
    return {"judged": JUDGED, "corners": corners, "active": active}


def termination_for(netlist_path, folder, jobs):
    """The termination calibrated to this sizing's switching mixer, written into the attempt's folder."""
    calibration = os.path.join(folder, "termination.toml")
    load = os.path.join(folder, "mixer_load.spice")
    if calibrate_termination.main(["--netlist", netlist_path, "--write", calibration,
                                   "--out", os.path.join(folder, "calibration"), "--jobs", str(jobs)]):
        raise AttemptsError(f"{folder}: the termination could not be calibrated")
    if termination.main([netlist_path, load, "--folder", os.path.join(folder, "termination"),
                         "--calibration", calibration]):
        raise AttemptsError(f"{folder}: the termination could not be fitted")
    return load


def run_variant(netlist, load, folder, kinds, jobs):
    """Every bench at its points on one netlist; returns {(bench, point): figures}."""
    tasks = [("ac", point) for point in kinds["judged"]] + [("noise", point) for point in kinds["judged"]]
    tasks += [("tran", point) for point in kinds["corners"]]
    tasks += [("dc", point) for point in sorted(set(kinds["judged"]) | set(kinds["active"]), key=str)]

    def one(task):
        bench, point = task
        where = os.path.join(folder, f"{bench}_{'_'.join(map(str, point))}")
        return rows.run(where, netlist, bench, point, includes=[load] if bench in ("ac", "noise") else [])

    with ThreadPoolExecutor(jobs) as pool:
        return dict(zip(tasks, pool.map(one, tasks)))


def figure_lines(variant, results, kinds):
    """Lines 'variant row point value' for every binding and stretch row."""
    lines = []
    for row, (bench, figure, kind) in BINDING.items():
        for point in kinds[kind]:
            lines.append(f"{variant} {row} {rows.label(point)} {results[(bench, point)][figure]:.6g}")
    for row, (bench, figure) in STRETCH.items():
        for point in kinds["corners"]:
            lines.append(f"{variant} {row} {rows.label(point)} {results[(bench, point)][figure]:.6g}")
    return lines


def entries():
    """Every attempt as (name, text, changes, plan, cells)."""
    return [tuple(item) + ({},) * (5 - len(item)) for item in ATTEMPTS]


def run_attempt(name, changes, plan, cells, base, out, jobs):
    """Run one attempt into its folder and write its figures file."""
    folder = os.path.join(out, name)
    os.makedirs(folder, exist_ok=True)
    netlist = modify(base, changes)
    netlist_path = os.path.join(folder, "rx_frontend.spice")
    with open(netlist_path, "w") as handle:
        handle.write(netlist)

    print(f"attempts: {name}: calibrating the termination")
    load = os.path.abspath(termination_for(netlist_path, folder, jobs))
    floorplan = layout_estimate.read_floorplan(os.path.join(FLOORPLANS, f"{plan}.toml"),
                                               [f"{key}={cell}" for key, cell in cells.items()])
    print(f"attempts: {name}: layout estimate with the floorplan {plan}")
    parts = layout_estimate.layout_parts(netlist, floorplan, layout_estimate.GAIN_POINT,
                                         os.path.join(folder, "parts"), jobs)
    totals = estimate.totals(parts)
    estimated = estimate.with_estimate(netlist, totals)

    kinds = points(limits())
    lines = [f"# attempt {name}, written by studies/layout_attempts.py"]
    lines += [f"node {node} {farad * 1e15:.4f}" for node, farad in totals.items()]
    for variant, text in zip(VARIANTS, (netlist, estimated)):
        print(f"attempts: {name}: every bench on the {variant}")
        results = run_variant(text, load, os.path.join(folder, variant), kinds, jobs)
        lines += figure_lines(variant, results, kinds)

    # hold ac against the switching gain at the schematic's worst gain point
    print(f"attempts: {name}: ac against the switching receiver")
    worst_point, ac, switching = ac_bound.measure(netlist, load, os.path.join(folder, "bound"), jobs)
    for point in bound.compare(ac, switching):
        lines.append(f"bound {rows.label(worst_point)} {point.frequency / 1e9:g} {point.difference:.4f}")
    path = os.path.join(folder, "figures.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


# the table, from run folders only

def read_figures(path):
    """{variant: {row: {point: value}}} and the node totals of one figures file."""
    if not os.path.isfile(path):
        raise AttemptsError(f"{path}: no figures file")
    found = {variant: {} for variant in VARIANTS}
    nodes, spots = {}, {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                if fields[0] == "node" and len(fields) == 3:
                    nodes[fields[1]] = float(fields[2])
                    continue
                if fields[0] == "bound" and len(fields) == 4:
                    spots.setdefault(fields[1], {})[float(fields[2])] = float(fields[3])
                    continue
                variant, row, point, value = fields
                found[variant].setdefault(row, {})[point] = float(value)
            except (KeyError, ValueError):
                raise AttemptsError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if len(spots) != 1:
        raise AttemptsError(f"{path}: the ac bound is given at {len(spots)} worst points, one expected")
    found["bound"] = next(iter(spots.items()))
    return found, nodes


def worst(values, spec):
    """(value, point, margin) of the worst figure of one row; the margin is positive when met."""
    if "min" in spec:
        point = min(values, key=values.get)
        return values[point], point, values[point] - spec["min"]
    point = max(values, key=values.get)
    return values[point], point, spec["max"] - values[point]


def summary(path, specs):
    """The worst figure, point and margin of every binding row for both variants of one run folder."""
    found, nodes = read_figures(path)
    table = {}
    for variant in VARIANTS:
        for row in list(BINDING) + list(STRETCH):
            values = found[variant].get(row)
            if not values:
                raise AttemptsError(f"{path}: no figures of {row} on the {variant}")
            table[(variant, row)] = worst(values, specs[row])
    table["bound"] = found["bound"]
    return table, nodes


def bound_cell(entry):
    """ac less the switching gain at each spot, and whether all lie in the window under it."""
    point, spots = entry
    verdict = "in" if all(-bound.WINDOW_DB <= value <= 0 for value in spots.values()) else "outside"
    values = ", ".join(f"{value:+.2f}" for _, value in sorted(spots.items()))
    process, passive, temperature, supply = point.split("/")
    return (f"{values} dB at {', '.join(f'{spot:g}' for spot in sorted(spots))} GHz, {process}, {passive}, "
            f"{temperature} °C, {supply} V, {verdict} the {bound.WINDOW_DB:g} dB window")


def cell(entry, unit):
    value, point, margin = entry
    process, passive, temperature, supply = point.split("/")
    return f"{value:.2f} {unit} at {process}, {passive}, {temperature} °C, {supply} V, margin {margin:+.2f}"


def write_table(attempts, out, path, specs):
    """The attempts table as an RST include, from the run folders of the named attempts."""
    lines = [".. Generated by python3 studies/layout_attempts.py from its run folders; do not edit.", "",
             ".. list-table:: Sizing attempts, worst figure of every row with its point and margin",
             "   :header-rows: 1", "", "   * - attempt", "     - netlist"]
    lines += [f"     - ``{row}``" for row in BINDING] + ["     - ``ac`` less the switching gain"]
    for name, text in attempts:
        table, nodes = summary(os.path.join(out, name, "figures.txt"), specs)
        for variant in VARIANTS:
            first = f"{name}: {text}" if variant == "schematic" else f"{name}, nodes (fF): " + ", ".join(
                f"{node} {value:.1f}" for node, value in nodes.items())
            lines += [f"   * - {first}", f"     - {'schematic' if variant == 'schematic' else 'with the estimate'}"]
            lines += [f"     - {cell(table[(variant, row)], specs[row]['unit'])}" for row in BINDING]
            lines.append(f"     - {bound_cell(table['bound'])}" if variant == "schematic" else "     -")
    stretch = [".. list-table:: Stretch rows of the same attempts, worst of the five corners", "   :header-rows: 1",
               "", "   * - attempt", "     - netlist"] + [f"     - ``{row}``" for row in STRETCH]
    for name, _ in attempts:
        table, _ = summary(os.path.join(out, name, "figures.txt"), specs)
        for variant in VARIANTS:
            stretch += [f"   * - {name}", f"     - {'schematic' if variant == 'schematic' else 'with the estimate'}"]
            stretch += [f"     - {cell(table[(variant, row)], specs[row]['unit'])}" for row in STRETCH]
    text = "\n".join(lines + [""] + stretch) + "\n"
    with open(path, "w") as handle:
        handle.write(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sizing attempts with and without the layout estimate.")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "netlists", "rx_frontend.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout_attempts"))
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", help="comma-separated attempt names to run; the table takes every attempt")
    parser.add_argument("--table-only", action="store_true", help="write the table from the run folders")
    parser.add_argument("--cells", action="store_true", help="print the cells the attempts need extracted")
    args = parser.parse_args(argv)

    try:
        if args.cells:
            needed = set()
            for _, _, _, plan, cells in entries():
                found, routes = layout_estimate.read_floorplan(os.path.join(FLOORPLANS, f"{plan}.toml"),
                                                               [f"{key}={cell}" for key, cell in cells.items()])
                needed |= set(found.values()) | {route["cell"] for route in routes}
            print(" ".join(sorted(needed)))
            return 0
        specs = {spec["name"]: spec for spec in limits()["spec"]}
        if not args.table_only:
            with open(args.netlist) as handle:
                base = handle.read()
            chosen = [item for item in entries() if not args.only or item[0] in args.only.split(",")]
            for name, text, changes, plan, cells in chosen:
                print(f"attempts: {name}: {text}")
                run_attempt(name, changes, plan, cells, base, args.out, args.jobs)
        text = write_table([(item[0], item[1]) for item in entries()], args.out, args.table, specs)
    except (OSError, SpiceError, SizeError, AttemptsError, estimate.EstimateError, termination.FitError,
            band.BandError, fft.FftError) as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"attempts: wrote {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
