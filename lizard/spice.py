# ngspice runs at one corner

import os
import re
import shutil
import subprocess

TIMEOUT = 600

# Points the AC and DC rows are judged at: each corner of the limits at both temperatures and supplies
CORNERS = (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"), ("sf", "typ"), ("fs", "typ"))
JUDGED = [(process, passive, temperature, supply) for process, passive in CORNERS
          for temperature in (0, 85) for supply in (1.08, 1.32)]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class SpiceError(RuntimeError):
    """A run that failed or printed no usable figure."""


def kit():
    """The kit's ngspice folder (models and .spiceinit)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isdir(os.path.join(folder, "models")):
        raise SpiceError(f"{folder}: no models folder")
    return folder


def header(title, process, passive, temperature, supply):
    """Title line, corner libraries, temperature and supply of a deck run in a prepared folder."""
    return "\n".join([
        f"* {title} at {process}, res and cap {passive}, {temperature} C, {supply} V",
        f".lib models/cornerMOSlv.lib mos_{process}",
        f".lib models/cornerRES.lib res_{passive}",
        f".lib models/cornerCAP.lib cap_{passive}",
        f".temp {temperature}",
        f".param vdd={supply}",
    ])


def prepare(folder, netlist):
    """A run folder holding the netlist, the kit's .spiceinit and a link to its models."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "rx_frontend.spice"), "w") as handle:
        handle.write(netlist)
    source = kit()
    shutil.copy(os.path.join(source, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    link = os.path.join(folder, "models")
    if not os.path.islink(link):
        os.symlink(os.path.join(source, "models"), link)


def simulate(folder, name, text):
    """Run one deck with one thread; return its output, raising SpiceError on any failure."""
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE", PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT, env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice took more than {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    with open(path + ".log", "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\s*error|fatal|failed", output, re.M | re.I):
        raise SpiceError(f"{path}: ngspice failed, see {path}.log")
    return output


def figures(output, names):
    """The named `name = value` figures of a run; every one must be there and finite."""
    found = {}
    for name, value in FIGURE.findall(output):
        try:
            found[name] = float(value)
        except ValueError:
            raise SpiceError(f"figure {name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"no figure {', '.join(missing)}")
    bad = [name for name in names if found[name] != found[name] or abs(found[name]) == float("inf")]
    if bad:
        raise SpiceError(f"figure {', '.join(bad)} is not finite")
    return {name: found[name] for name in names}


def port_bench(source="0", block="100p"):
    """rx_frontend with PD low, a 50 Ohm port at RFIN, the LO phases at VSS and 50 fF on each IF output."""
    return "\n".join([
        "Vvdd vdd 0 {vdd}",
        "Vpd pd 0 0",
        f"Vsrc src 0 {source}",
        "Rport src pin 50",
        f"Cblk pin rfin {block}",
        "Vlo lo 0 0",
        "X1 rfin lo lo lo lo ifip ifin ifqp ifqn lnap lnan pd vdd 0 rx_frontend",
        "Cip ifip 0 50f",
        "Cin ifin 0 50f",
        "Cqp ifqp 0 50f",
        "Cqn ifqn 0 50f",
    ]) + "\n"


def bench_deck(root, name):
    """A netlisted testbench of build/benches without its own copies of the cells."""
    path = os.path.join(root, "build", "benches", f"{name}.spice")
    if not os.path.isfile(path):
        raise SpiceError(f"{path} is missing: run make netlists")
    with open(path) as handle:
        return without_cells(handle.read())


def without_cells(deck):
    """A testbench deck with its own copies of the cells removed, so that a netlist can be included instead."""
    return re.sub(r"^\.subckt .*?^\.ends\s*$", "", deck, flags=re.M | re.S | re.I)


def corner(text):
    """A point given as process,passives,temperature,supply."""
    fields = text.split(",")
    if len(fields) != 4:
        raise SpiceError(f"corner {text!r} is not process,passives,temperature,supply")
    process, passive, temperature, supply = fields
    try:
        return process, passive, float(temperature), float(supply)
    except ValueError:
        raise SpiceError(f"corner {text!r} has a temperature or supply that is not a number") from None
