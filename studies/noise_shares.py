# Noise contributions at one frequency and corner

import argparse
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lizard.measure import band  # noqa: E402
from lizard.spice import SpiceError, corner, header, prepare, simulate, without_cells  # noqa: E402

NOISE_LINE = re.compile(r"^noise v\(lnap, lnan\) vsrc lin \d+ \S+ \S+\s*$", re.M | re.I)
CONTROL = """.control
noise v(lnap, lnan) vsrc lin 1 {frequency:g} {frequency:g} 1
setplot noise1
display
print all
.endc
"""
VALUE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")


class SharesError(RuntimeError):
    """A run whose contributions cannot be read."""


def deck(bench, frequency):
    """The noise testbench with one frequency and every generator kept."""
    control = re.search(r"^\.control\s*$.*?^\.endc\s*$", bench, re.M | re.S | re.I)
    if control is None or not NOISE_LINE.search(control.group(0)):
        raise SharesError("the noise bench has no control block with its noise line")
    return bench[:control.start()] + CONTROL.format(frequency=frequency) + bench[control.end():]


def read(output):
    """Total output density and each generator's, from `print all` of a one-point noise plot."""
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if match and match.group(1).startswith(("onoise_", "inoise_")):
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SharesError(f"{line.strip()!r} is not a number") from None
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise SharesError(f"no {name} in the output")
    return values


def device_of(name):
    """The instance a device's generator belongs to, without the testbench's X1 (x1.xlna.xm2... is xlna.xm2)."""
    parts = name[len("onoise_"):].split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    instances = [index for index, part in enumerate(parts) if part.startswith("x")]
    if not instances:
        return ".".join(parts)
    return ".".join(parts[1 if parts[0] == "x1" else 0:instances[-1] + 1])


def totals(values):
    """Each device's total output density; a name that extends another by _suffix is one of its generators."""
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    return {name: values[name] for name in names
            if not any(name != other and name.startswith(other + "_") for other in names)}


def shares(values):
    """Each device's share of the output noise power, the 290 K source included."""
    total = values["onoise_spectrum"] ** 2
    gain = total / values["inoise_spectrum"] ** 2
    source = 4 * band.BOLTZMANN * band.T0 * band.PORT_OHM * gain
    grouped = {}
    for name, density in totals(values).items():
        grouped[device_of(name)] = grouped.get(device_of(name), 0.0) + density ** 2
    summed = sum(grouped.values())
    if not np.isclose(summed, total, rtol=0.01, atol=0.0):
        raise SharesError(f"the devices add up to {summed:.4g} V2/Hz, the total is {total:.4g}")
    grouped["source (port at 290 K)"] = source
    everything = total + source
    return {name: power / everything for name, power in sorted(grouped.items(), key=lambda item: -item[1])}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Each device's share of the LNA output noise at one point.")
    parser.add_argument("--corner", default="ff,bcs,85,1.08", help="process,passives,temperature,supply")
    parser.add_argument("--frequency", type=float, default=5e9)
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "netlists", "rx_frontend.spice"))
    parser.add_argument("--load", default=os.path.join(ROOT, "build", "netlists", "mixer_load.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "noise_shares"))
    parser.add_argument("--least", type=float, default=0.005, help="smallest share listed")
    args = parser.parse_args(argv)

    try:
        point = corner(args.corner)
        with open(os.path.join(ROOT, "build", "benches", "noise.spice")) as handle:
            bench = handle.read()
        with open(args.netlist) as handle:
            netlist = handle.read()
        with open(args.load) as handle:
            load = handle.read()
        prepare(args.out, netlist)
        with open(os.path.join(args.out, "mixer_load.spice"), "w") as handle:
            handle.write(load)
        text = "\n".join([header("noise shares", *point), ".include rx_frontend.spice", ".include mixer_load.spice",
                          deck(without_cells(bench), args.frequency)])
        table = shares(read(simulate(args.out, "shares.sp", text)))
    except (OSError, SpiceError, SharesError) as error:
        print(f"shares: {error}", file=sys.stderr)
        return 1

    # Report the shares, largest first
    print(f"output noise power at {args.frequency / 1e9:g} GHz, {args.corner}")
    print("| device | share |")
    print("|---|---|")
    rest = 0.0
    for name, share in table.items():
        if share >= args.least:
            print(f"| {name} | {100 * share:.1f} % |")
        else:
            rest += share
    print(f"| {len([s for s in table.values() if s < args.least])} others | {100 * rest:.1f} % |")
    figure = 10 * np.log10(1 / table["source (port at 290 K)"])
    print(f"nf_db = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
