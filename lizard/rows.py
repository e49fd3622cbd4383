# Row benches at one point

import os

from lizard.measure import band, fft
from lizard.spice import SpiceError, bench_deck, figures, header, prepare, simulate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# row: bench, figure and whether its worst is the least or the greatest value
ROWS = {
    "lna_gain": ("ac", "gain_min_db", "least"),
    "s11": ("ac", "s11_max_db", "greatest"),
    "lna_nf": ("noise", "nf_max_db", "greatest"),
}


def run(folder, netlist, bench, point, includes=(), extra="", deck=None):
    """Run a testbench of build/benches on a netlist at one point; return its figures.

    includes are absolute paths added after the netlist (the mixer termination),
    extra is netlist text placed ahead of the bench's control block, and deck
    replaces the bench's own text (a bench changed by the caller)."""
    prepare(folder, netlist)
    body = deck if deck is not None else bench_deck(ROOT, bench)
    if extra:
        if "\n.control" not in body:
            raise SpiceError(f"the {bench} bench has no control block to put the extra lines before")
        body = body.replace("\n.control", f"\n{extra}\n.control", 1)
    lines = [header(f"{bench} bench", *point), ".include rx_frontend.spice"]
    lines += [f".include {path}" for path in includes]
    output = simulate(folder, f"{bench}.sp", "\n".join(lines + [body]))

    # read what the bench's post-processing reads
    if bench == "ac":
        printed = band.ac(os.path.join(folder, "ac.txt"))
    elif bench == "noise":
        printed = band.noise(os.path.join(folder, "noise.txt"))
    elif bench == "tran":
        printed = fft.tran(os.path.join(folder, "tran.txt"))
    elif bench == "dc":
        return figures(output, ["idd_active_ma", "idd_pd_ua"])
    else:
        raise SpiceError(f"no reader for the bench {bench!r}")
    return {name: float(value) for name, value in (line.split(" = ") for line in printed)}


def worst(results, figure, sense):
    """(value, point) of the worst figure over a dict of point to figures; sense is 'least' or 'greatest'."""
    if sense not in ("least", "greatest"):
        raise ValueError(f"sense: {sense!r} is neither 'least' nor 'greatest'")
    if not results:
        raise SpiceError(f"no result to take the worst {figure} from")
    missing = [point for point, found in results.items() if figure not in found]
    if missing:
        raise SpiceError(f"no figure {figure} at {label(missing[0])}")
    pick = min if sense == "least" else max
    point = pick(results, key=lambda item: results[item][figure])
    return results[point][figure], point


def label(point):
    """A point as process/passives/temperature/supply."""
    process, passive, temperature, supply = point
    return f"{process}/{passive}/{temperature:g}/{supply:g}"
