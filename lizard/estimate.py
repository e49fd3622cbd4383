# Layout capacitance estimate of the RF nodes

import math
import os
import re
from dataclasses import dataclass

from lizard.measure.capmatch import Netlist
from lizard.measure.layout import MeasureError
from lizard.prims import route as route_prim
from lizard.spice import figures, header, prepare, simulate
from lizard.tech import RULES

# node and the subcircuit of rx_frontend that holds it
NODES = {
    "RFIN": "balun_lna",
    "G1": "balun_lna",
    "G2": "balun_lna",
    "LNAP": "balun_lna",
    "LNAN": "balun_lna",
    "RFP": "passive_mixer",
    "RFN": "passive_mixer",
}

# block nets and how a port bench reaches them
LEVELS = {
    "RFIN": "v(rfin)",
    "G1": "v(x1.xlna.g1)",
    "G2": "v(x1.xlna.g2)",
    "LNAP": "v(lnap)",
    "LNAN": "v(lnan)",
    "RFP": "v(x1.xmix.rfp)",
    "RFN": "v(x1.xmix.rfn)",
    "IFIP": "v(ifip)",
    "IFIN": "v(ifin)",
    "IFQP": "v(ifqp)",
    "IFQN": "v(ifqn)",
    "VB1": "v(x1.vb1)",
    "VBCS": "v(x1.vbcs)",
    "VB2": "v(x1.vb2)",
    "VB": "v(x1.vb)",
    "VDD": "v(vdd)",
}
GROUNDED = ("VSS", "LOIP", "LOIN", "LOQP", "LOQN")

FREQUENCY = 4e9
MAGIC_TECH = ("ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")
LVS_DECKS = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "rule_decks")


class EstimateError(RuntimeError):
    """An input the estimate cannot use."""


@dataclass
class Part:
    node: str
    name: str
    source: str
    farad: float


def kit_path(parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EstimateError("PDK_ROOT is not set")
    return os.path.join(root, *parts)


def read_text(path, what):
    if not os.path.isfile(path):
        raise EstimateError(f"{path}: no such file ({what})")
    with open(path, errors="replace") as handle:
        return handle.read()


# MIM bottom plates

def plate_coefficients(path=None):
    """Metal5 area (aF/um2) and perimeter (aF/um) capacitance to substrate from the kit's Magic extraction rules."""
    path = path or kit_path(MAGIC_TECH)
    text = read_text(path, "the kit's Magic extraction rules")

    # keep the nominal variant, the one that a plain extraction uses
    sections = re.split(r"^variants\s+(.*)$", text, flags=re.M)
    nominal = [body for names, body in zip(sections[1::2], sections[2::2]) if names.strip() == "()"]
    if len(nominal) != 1:
        raise EstimateError(f"{path}: {len(nominal)} sections for the nominal variant (), one expected")
    text = nominal[0]
    found = {}
    for keyword in ("defaultareacap", "defaultperimeter"):
        lines = re.findall(rf"^\s*{keyword}\s+allm5\s+metal5\s+(.*)$", text, re.M)
        if len(lines) != 1:
            raise EstimateError(f"{path}: {len(lines)} lines of {keyword} for allm5 metal5, one expected")
        fields = lines[0].split()
        try:
            value = float(fields[0]) if len(fields) == 1 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise EstimateError(f"{path}: {keyword} allm5 metal5 {lines[0].strip()!r} is not one positive number")
        found[keyword] = value
    return found["defaultareacap"], found["defaultperimeter"]


def bottom_terminal(folder=None):
    """Index of the cap_cmim terminal that the kit's LVS deck connects to Metal5."""
    folder = folder or kit_path(LVS_DECKS)
    extractor = read_text(os.path.join(folder, "custom_mim_extractor.lvs"), "the kit's MIM extractor")
    terminals = re.findall(r'add_terminal\(RBA::DeviceTerminalDefinition\.new\("(\w+)"\)\)', extractor)
    connections = read_text(os.path.join(folder, "cap_connections.lvs"), "the kit's MIM connections")
    metal5 = re.findall(r"^\s*connect\(cmim_(\w+),\s*metal5_con\)", connections, re.M)
    if len(metal5) != 1:
        raise EstimateError(f"{folder}: the deck connects {len(metal5)} cap_cmim layers to Metal5, one expected")
    name = f"mim_{metal5[0]}"
    if terminals[:2] != ["mim_top", "mim_btm"] or name not in terminals[:2]:
        raise EstimateError(f"{folder}: cap_cmim terminals {terminals[:2]} do not name the plate {name}")
    return terminals.index(name)


def plate_farad(w_um, l_um, coefficients):
    """Metal5 plate of a MIM of w x l um, which encloses the MIM by MIM.c on every side."""
    area_cap, perimeter_cap = coefficients
    margin = 2 * RULES["MIM.c"] / 1000
    width, length = w_um + margin, l_um + margin
    return (area_cap * width * length + perimeter_cap * 2 * (width + length)) * 1e-18


def subcircuit(netlist, name):
    block = re.search(rf"^\.subckt {name} .*?^\.ends", netlist, re.M | re.S | re.I)
    if block is None:
        raise EstimateError(f"the netlist has no subcircuit {name}")
    return block


def size_um(line, key):
    match = re.search(rf"\b{key}=([0-9.]+)u\b", line)
    if match is None:
        raise EstimateError(f"{line.split()[0]}: no {key}= in um")
    return float(match.group(1))


def mim_plates(netlist, coefficients, bottom):
    """A part for every MIM whose Metal5 plate faces one of the nodes."""
    parts = []
    for subckt in sorted(set(NODES.values())):
        for line in subcircuit(netlist, subckt).group(0).splitlines():
            fields = line.split()
            if len(fields) < 4 or "cap_cmim" not in fields:
                continue
            node = fields[1 + bottom].upper()
            if NODES.get(node) != subckt:
                continue
            w, l = size_um(line, "w"), size_um(line, "l")
            parts.append(Part(node, f"{fields[0]} Metal5 plate ({w:g} x {l:g} um MIM)",
                              "kit's Magic area and perimeter coefficients", plate_farad(w, l, coefficients)))
    return parts


# routes

@dataclass
class RouteFigures:
    cell: str
    length_um: float
    ground: float      # F per um of one net to everything but its partner
    mutual: float      # F per um between the two nets


def route_figures(extracted, gds, cell):
    """Per-um capacitance of one net of an extracted route pair, ground and mutual apart."""
    try:
        netlist = Netlist(extracted)
        drawn = route_prim.measure(gds, cell)
        a, b = netlist.net("A1"), netlist.net("B1")
    except MeasureError as error:
        raise EstimateError(str(error)) from None
    length = drawn["A"].length / 1000
    mutual = ground = 0.0
    for first, second, farad in netlist.capacitors:
        nets = {netlist.find(first), netlist.find(second)}
        if nets == {a, b}:
            mutual += farad
        elif a in nets and len(nets) == 2:
            ground += farad
    if length <= 0 or mutual <= 0 or ground <= 0:
        raise EstimateError(f"{extracted}: no ground or mutual capacitance on A over {length:g} um")
    return RouteFigures(cell, length, ground / length, mutual / length)


def route_parts(route, figures):
    """Parts of one floorplan route: a pair counts its coupling twice when the nets swing in antiphase."""
    nets, length = route["nets"], float(route["length_um"])
    if length <= 0:
        raise EstimateError(f"route {'/'.join(nets)}: length_um {length:g} must be above zero")
    unknown = [net for net in nets if net not in NODES]
    if unknown or len(nets) not in (1, 2):
        raise EstimateError(f"route {'/'.join(nets)}: one or two of the nodes {', '.join(NODES)} expected")
    if len(nets) == 1:
        factor, how = 1, "partner at AC ground"
    elif route.get("antiphase", False):
        factor, how = 2, "antiphase, coupling twice"
    else:
        factor, how = 1, "coupling once"
    farad = (figures.ground + factor * figures.mutual) * length
    source = f"{figures.cell}, {length:g} um, {how}"
    return [Part(net, f"route {'/'.join(nets)}", source, farad) for net in nets]


# wiring and devices of extracted cells

def wiring(extracted, ports):
    """Extracted wiring capacitance on each block net, ports that map to one net joined."""
    try:
        netlist = Netlist(extracted)
        found = {}
        for net in sorted(set(ports.values())):
            members = [port for port, block_net in ports.items() if block_net == net]
            for other in members[1:]:
                netlist.join(members[0], other)
            if net in NODES:
                found[net] = netlist.total(members[0])
    except MeasureError as error:
        raise EstimateError(str(error)) from None
    return found


def port_order(text, cell):
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.M | re.I)
    if match is None:
        raise EstimateError(f"no subcircuit {cell}")
    return match.group(1).split()


def without_wiring(text):
    """An extracted netlist without its wiring capacitors, which the wiring part counts."""
    return re.sub(r"^Cw\S* .*\n", "", text, flags=re.M)


def capacitance_deck(point, body, nets, levels, probe):
    lines = [header(f"capacitance at {probe}", *point), body]
    for net in sorted(nets):
        level = 0.0 if net in GROUNDED else levels[net]
        lines.append(f"V{net} {net} 0 dc {level:.6g}" + (" ac 1" if net == probe else ""))
    lines += [".control", "op", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let c_ff = -imag(i(v{probe.lower()})) / (2 * pi * {FREQUENCY:g}) * 1e15", "echo c_ff = $&c_ff",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_parts(folder, extracted, cell, ports, schematic_lines, levels, point):
    """Capacitance that the extracted cell's devices put on each node beyond the schematic's devices.

    Both are simulated with every terminal at the block's operating level, so the
    difference holds dummy fingers, the finger split and the diffusion areas."""
    text = read_text(extracted, f"the extracted {cell}")
    order = port_order(text, cell)
    missing = [port for port in order if port not in ports]
    if missing:
        raise EstimateError(f"{cell}: no block net for the port {', '.join(missing)}")
    nets = set(ports.values())
    unknown = [net for net in nets if net not in GROUNDED and net not in levels]
    if unknown:
        raise EstimateError(f"{cell}: no operating level of {', '.join(sorted(unknown))}")
    drawn = without_wiring(text) + "X1 " + " ".join(ports[port] for port in order) + f" {cell}\n"
    schematic = "\n".join(schematic_lines) + "\n"
    found = {}
    for node in sorted(net for net in nets if net in NODES):
        values = []
        for kind, body in (("drawn", drawn), ("schematic", schematic)):
            where = os.path.join(folder, f"{cell}_{node}_{kind}".lower())
            prepare(where, body)
            deck = capacitance_deck(point, ".include rx_frontend.spice", nets, levels, node)
            values.append(figures(simulate(where, "cap.sp", deck), ["c_ff"])["c_ff"] * 1e-15)
        found[node] = values[0] - values[1]
    return found


def schematic_devices(netlist, subckt, names, optional=()):
    """Lines of named devices of a subcircuit, as the schematic has them; optional names may be absent."""
    text = subcircuit(netlist, subckt).group(0)
    lines = []
    for name in list(names) + list(optional):
        line = re.search(rf"^{name} .*$", text, re.M)
        if line is None:
            if name in optional:
                continue
            raise EstimateError(f"{subckt} has no device {name}")
        lines.append(line.group(0))
    return lines


def operating_levels(folder, netlist, point, bench):
    """DC level of every block net that the device parts drive, from the block's operating point."""
    prepare(folder, netlist)
    lines = [header("operating levels", *point), ".include rx_frontend.spice", bench, ".control", "op"]
    for net, probe in LEVELS.items():
        lines += [f"let level_{net.lower()} = {probe}", f"echo level_{net.lower()} = $&level_{net.lower()}"]
    lines += [".endc", ".end"]
    found = figures(simulate(folder, "levels.sp", "\n".join(lines) + "\n"),
                    [f"level_{net.lower()}" for net in LEVELS])
    return {net: found[f"level_{net.lower()}"] for net in LEVELS}


# the estimate in the netlist

def holds(block, node):
    """Whether an element line of a subcircuit names the node."""
    for line in block.splitlines()[1:]:
        fields = line.split()
        if fields and fields[0][0] in "XxCcRrMm" and node.upper() in (field.upper() for field in fields[1:]):
            return True
    return False


def with_estimate(netlist, totals):
    """The netlist with each node's total as a grounded capacitor inside the subcircuit that holds it."""
    for node, farad in totals.items():
        if node not in NODES:
            raise EstimateError(f"{node} is not one of the nodes {', '.join(NODES)}")
        if not math.isfinite(farad) or farad < 0:
            raise EstimateError(f"{node}: {farad} F is not a capacitance")
        block = subcircuit(netlist, NODES[node])
        if not holds(block.group(0), node):
            raise EstimateError(f"{NODES[node]} holds no node {node}")
        text = block.group(0)
        end = text.rindex("\n.ends") if "\n.ends" in text else text.rindex("\n")
        text = text[:end] + f"\nCest_{node.lower()} {node} VSS {farad * 1e15:.4f}f" + text[end:]
        netlist = netlist[:block.start()] + text + netlist[block.end():]
    return netlist


def totals(parts):
    found = {node: 0.0 for node in NODES}
    for part in parts:
        found[part.node] += part.farad
    return found


def check_parts(parts):
    bad = [part for part in parts if not math.isfinite(part.farad)]
    if bad:
        raise EstimateError(f"{bad[0].node}: the part {bad[0].name} is not a number")
    return parts

