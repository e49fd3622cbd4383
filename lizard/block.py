# Parts of a cell layout: device rows, rppd strips, MIMs, wires and via stacks

import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

from lizard import device
from lizard.device import box, layer
from lizard.prims.cmim import cut_array
from lizard.prims.quad import via_column
from lizard.schematic import NetlistError, read_subckt
from lizard.tech import GRID, RULES, TEXT

R = RULES

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut between each metal and the one above: name, size, space, enclosure below and above
CUTS = {
    "Metal1": ("Via1", R["V1.a"], 290, R["V1.c1"], R["M2.c1"]),
    "Metal2": ("Via2", R["V2.a"], 290, R["V2.c1"], R["M3.c1"]),
    "Metal3": ("Via3", R["V3.a"], 290, R["V3.c1"], R["M4.c1"]),
    "Metal4": ("Via4", R["V4.a"], 290, R["V4.c1"], R["M5.c1"]),
    "Metal5": ("TopVia1", R["TV1.a"], R["TV1.b"], R["TV1.c"], R["TV1.d"]),
}

# smallest pad that lands one cut with its enclosures on both metals
PAD = 400

# MIM leads: TopMetal1 lead and its landing, 3 x 3 TopVia1; Metal5 tab of the bottom plate, 4 x 4 Via4
LEAD_PAD = 3400
TAB = 2000


class LayoutError(ValueError):
    """A size or placement that the cell layout cannot draw."""


def on_grid(value):
    return int(value) // GRID * GRID


def wire(cell, metal, points, width):
    """A Manhattan wire through `points` (nm), each segment carried width/2 past its ends."""
    half = width // 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise LayoutError(f"wire on {metal}: segment {(x0, y0)} to {(x1, y1)} is not Manhattan")
        box(cell, metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via_stack(cell, area, low, high):
    """Cut arrays from metal `low` up to `high` inside `area`, with the area drawn on every metal between."""
    first, last = METALS.index(low), METALS.index(high)
    if first >= last:
        raise LayoutError(f"via stack from {low} to {high} does not go up")
    for index in range(first, last + 1):
        box(cell, METALS[index], area.left, area.bottom, area.right, area.top)
    for index in range(first, last):
        name, size, space, below, above = CUTS[METALS[index]]
        margin = max(below, above)
        inner = area.enlarged(-margin, -margin)
        if inner.width() < size or inner.height() < size:
            raise LayoutError(f"via stack: {area} is too small for {name} with its enclosures")
        cut_array(cell, name, size, space, inner)


def pad_at(x, y, size=PAD):
    half = size // 2
    return kdb.Box(on_grid(x - half), on_grid(y - half), on_grid(x - half) + size, on_grid(y - half) + size)


def clear_texts(layout):
    """Drop every label below the top cell, so that only the cell's own ports name nets."""
    for metal in TEXT.values():
        index = layer(layout, metal)
        for child in layout.each_cell():
            child.shapes(index).clear()


# RF rows: sources strapped on Metal2, buses on Metal3

@dataclass
class RfRow:
    """A device drawn for low access resistance, placed at (x, y); boxes in row nm."""

    cell: kdb.Cell
    drain: kdb.Box      # Metal3 drain bus above the row
    source: kdb.Box     # Metal3 source bus below the gate bar
    gate: kdb.Box       # Metal3 gate bus below the source bus
    taps: list          # Metal1 of the two end taps
    x: int = 0
    y: int = 0

    def at(self, found):
        return found.moved(self.x, self.y)

    def bbox(self):
        return self.cell.bbox().moved(self.x, self.y)


# Metal2 strap over a diffusion strip, and the Metal3 buses (nm, from the Activ edges)
STRAP2 = 260
DRAIN_BUS = (300, 1300)
SOURCE_BUS = (-2400, -500)
GATE_BUS = (-4000, -3000)
GATE_DROP = 500


def rf_row(layout, name, dev, finger, l, nf, dummies):
    """One device of `nf` fingers of `finger` nm, `dummies` dummy fingers at each end.

    Sources and drains alternate, the outer diffusions are sources, and dummy
    diffusions are tied to the source. Every source strip carries a Metal2 strap
    with a column of Via1 over its whole length, down to the source bus. Drain
    strips stay on Metal1 up to the drain bus, which keeps the drain's wiring
    capacitance to the sources low. One poly bar joins every active gate
    under the row, with a contact at every diffusion between them, and Metal2 stubs
    at the drain columns take it down to the gate bus. Dummy gates go to the end
    taps, which are the body."""
    if nf < 2 or nf % 2:
        raise LayoutError(f"{name}: {nf} fingers; a row is drawn with sources at both ends, so nf must be even")
    polarity = device.check_device(dev)["polarity"]
    tapkind = "ptap" if polarity == "n" else "ntap"
    if tapkind != "ptap":
        raise LayoutError(f"{name}: RF rows are drawn for NMOS only, {dev} is a PMOS")
    cell = layout.create_cell(name)
    k = dummies
    fingers = nf + 2 * k
    row = device.mos_row(cell, dev, finger, l, fingers, x0=device.TAP_WIDTH + R["Act.b"])
    active = range(k, k + nf + 1)
    drains = [index for index in active if (index - k) % 2]

    # source strips strapped on Metal2 over their length; drain strips on Metal1 alone, up to the drain bus
    vias = (row.strip_bottom + 150, row.strip_top - R["V1.c1"])
    landing = (finger + DRAIN_BUS[0] + 150, finger + DRAIN_BUS[1] - 150)
    for index, x in enumerate(row.diff_x):
        if index in drains:
            device.strip(cell, x, row.strip_bottom, landing[1] + R["V1.c1"] + R["V1.a"] // 2)
            box(cell, "Metal2", x - STRAP2 // 2, finger + DRAIN_BUS[0], x + STRAP2 // 2, finger + DRAIN_BUS[1])
            via_column(cell, x, *landing)
        else:
            device.strip(cell, x, row.strip_bottom, row.strip_top)
            via_column(cell, x, *vias)
            box(cell, "Metal2", x - STRAP2 // 2, SOURCE_BUS[0], x + STRAP2 // 2, row.strip_top)

    # drain and source buses
    drain_x = [row.diff_x[index] for index in drains]
    source_x = [x for index, x in enumerate(row.diff_x) if index not in drains]
    drain = box(cell, "Metal3", drain_x[0] - 500, finger + DRAIN_BUS[0], drain_x[-1] + 500, finger + DRAIN_BUS[1])
    source = box(cell, "Metal3", source_x[0] - 500, SOURCE_BUS[0], source_x[-1] + 500, SOURCE_BUS[1])
    for x in drain_x:
        cut_array(cell, "Via2", R["V2.a"], 290, kdb.Box(x - 95, drain.bottom + 50, x + 95, drain.top - 50))
    for x in source_x:
        cut_array(cell, "Via2", R["V2.a"], 290, kdb.Box(x - 95, source.bottom + 50, x + 95, source.top - 50))

    # gate bar with a contact at every diffusion between the active gates
    contact_top = min(row.strip_bottom - R["M1.b"] - R["M1.c1"], -R["Cnt.e"])
    bar_top = contact_top + R["Cnt.d"]
    bar_bottom = bar_top - R["Cnt.a"] - 2 * R["Cnt.d"]
    first, last = row.gate_x[k] - l // 2, row.gate_x[k + nf - 1] + l // 2
    box(cell, "GatPoly", first, bar_bottom, last, bar_top)
    size = R["Cnt.a"]
    inner = [row.diff_x[index] for index in range(k + 1, k + nf)]
    for x in inner:
        box(cell, "Cont", x - size // 2, contact_top - size, x + size // 2, contact_top)
    pad_bottom, pad_top = contact_top - size - R["M1.c1"], contact_top + R["M1.c1"]
    reach = R["V1.a"] // 2 + R["V1.c1"]
    box(cell, "Metal1", inner[0] - reach, pad_bottom - GATE_DROP, inner[-1] + reach, pad_top)

    # gate stubs at the drain columns down to the gate bus
    gate = box(cell, "Metal3", drain_x[0] - 500, GATE_BUS[0], drain_x[-1] + 500, GATE_BUS[1])
    stub_top = pad_top - R["V1.c1"] + R["M2.c1"]
    for x in drain_x:
        via_column(cell, x, pad_bottom - GATE_DROP + R["V1.c1"], pad_top - R["V1.c1"])
        box(cell, "Metal2", x - STRAP2 // 2, GATE_BUS[0], x + STRAP2 // 2, stub_top)
        cut_array(cell, "Via2", R["V2.a"], 290, kdb.Box(x - 95, gate.bottom + 50, x + 95, gate.top - 50))

    # dummy gates to the end taps
    tap_x = [(0, device.TAP_WIDTH), (row.activ.right + R["Act.b"], row.activ.right + R["Act.b"] + device.TAP_WIDTH)]
    if k:
        for low, high, tap_edge in ((0, k - 1, tap_x[0][1]), (fingers - k, fingers - 1, tap_x[1][0])):
            x0, x1 = row.gate_x[low] - l // 2, row.gate_x[high] + l // 2
            centre = (x0 + x1) // 2 // GRID * GRID
            half = max((x1 - x0) // 2, R["Cnt.a"] // 2 + R["Cnt.d"])
            _, pad = device.gate_contact(cell, centre, bar_top, half)
            box(cell, "Metal1", min(pad.left, tap_edge - 10), pad.bottom, max(pad.right, tap_edge + 10), pad.top)

    # end taps over the row's height, below the buses' reach of the ring
    taps = []
    for x0, x1 in tap_x:
        taps.append(device.tap(cell, tapkind, x0, pad_bottom, x1, finger))
    return RfRow(cell, drain, source, gate, taps)


# rppd strips

# poly head past the body, contact row at Rppd.c from the salicide block
HEAD = R["Rppd.c"] + R["Cnt.a"] + R["Cnt.d"]
PAD_IN = R["Rppd.c"] - R["M1.c1"]
PAD_OUT = R["Rppd.c"] + R["Cnt.a"] + R["M1.c1"]
IMPLANT = max(R["Rppd.b"], R["Rppd.d"])


@dataclass
class Strip:
    """An rppd strip, body from y = 0 to l along y; pads are the Metal1 heads (low end, high end)."""

    cell: kdb.Cell
    w: int
    l: int
    pads: tuple
    outline: kdb.Box


def rppd_strip(layout, name, w, l, reach=600):
    """An rppd body of w x l nm with a contact row and a Metal1 pad at each end, `reach` nm past the head."""
    if w < R["Rppd.a"]:
        raise LayoutError(f"{name}: w {w / 1000:g} um is under the rppd minimum {R['Rppd.a'] / 1000:g} um (Rppd.a)")
    if l < R["Rppd.e"]:
        raise LayoutError(f"{name}: l {l / 1000:g} um is under the rppd minimum {R['Rppd.e'] / 1000:g} um (Rppd.e)")
    cell = layout.create_cell(name)
    box(cell, "GatPoly", 0, -HEAD, w, l + HEAD)
    for y in (l + R["Rppd.c"] + R["Cnt.a"] // 2, -R["Rppd.c"] - R["Cnt.a"] // 2):
        low, high = R["Cnt.d"], w - R["Cnt.d"]
        count = (high - low + R["Cnt.b"]) // (R["Cnt.a"] + R["Cnt.b"])
        used = count * R["Cnt.a"] + (count - 1) * R["Cnt.b"]
        first = on_grid(low + (high - low - used) // 2)
        for index in range(count):
            x = first + index * (R["Cnt.a"] + R["Cnt.b"])
            box(cell, "Cont", x, y - R["Cnt.a"] // 2, x + R["Cnt.a"], y + R["Cnt.a"] // 2)
    box(cell, "SalBlock", -R["Sal.c"], 0, w + R["Sal.c"], l)
    outline = kdb.Box(0, -HEAD, w, l + HEAD).enlarged(IMPLANT, IMPLANT)
    for implant in ("pSD", "EXTBlock"):
        box(cell, implant, outline.left, outline.bottom, outline.right, outline.top)
    low = box(cell, "Metal1", 0, -PAD_OUT - reach, w, -PAD_IN)
    high = box(cell, "Metal1", 0, l + PAD_IN, w, l + PAD_OUT + reach)
    return Strip(cell, w, l, (low, high), outline)


# MIM capacitors

# Metal5 clearance beside a plate wider than 10 um (M5.f), with room to spare
PLATE_CLEAR = 1000


@dataclass
class Mim:
    """A MIM of w x l nm at the origin; lead boxes are Metal4 pads of the top and bottom plates."""

    cell: kdb.Cell
    mim: kdb.Box
    plate: kdb.Box
    top: kdb.Box
    bottom: kdb.Box


def side_point(plate, side, along, offset):
    """A point `offset` nm outside the plate's `side`, `along` nm from its low corner."""
    if side == "north":
        return plate.left + along, plate.top + offset
    if side == "south":
        return plate.left + along, plate.bottom - offset
    if side == "east":
        return plate.right + offset, plate.bottom + along
    if side == "west":
        return plate.left - offset, plate.bottom + along
    raise LayoutError(f"side: {side!r} is not north, south, east or west")


def mim(layout, name, w, l, top_side, top_along, bottom_side, bottom_along):
    """A MIM with its top plate led out on `top_side` and its bottom plate on `bottom_side`, both to Metal4."""
    if min(w, l) < R["MIM.a"]:
        raise LayoutError(f"{name}: {w / 1000:g} x {l / 1000:g} um is under the MIM width {R['MIM.a'] / 1000:g} um (MIM.a)")
    if w * l > R["MIM.g"]:
        raise LayoutError(f"{name}: {w / 1000:g} x {l / 1000:g} um is over the MIM area "
                          f"{R['MIM.g'] / 1e6:g} um2 of one device (MIM.g)")
    cell = layout.create_cell(name)
    core = kdb.Box(0, 0, w, l)
    plate = core.enlarged(R["MIM.c"], R["MIM.c"])
    box(cell, "MIM", 0, 0, w, l)
    box(cell, "Metal5", plate.left, plate.bottom, plate.right, plate.top)
    top = core.enlarged(max(0, (R["TM1.a"] - w + 1) // 2), max(0, (R["TM1.a"] - l + 1) // 2))
    box(cell, "TopMetal1", top.left, top.bottom, top.right, top.top)
    inner = core.enlarged(-R["MIM.d"], -R["MIM.d"]) & top.enlarged(-R["TV1.d"], -R["TV1.d"])
    cut_array(cell, "Vmim", R["TV1.a"], R["TV1.b"], inner)

    # top plate: TopMetal1 lead out past the plate, TopVia1 onto a Metal5 pad, down to Metal4
    x, y = side_point(plate, top_side, top_along, PLATE_CLEAR + LEAD_PAD // 2)
    lead = pad_at(x, y, LEAD_PAD)
    centre = lead.center()
    half = LEAD_PAD // 2
    inside = {"north": (centre.x - half, core.top - l // 4, centre.x + half, centre.y),
              "south": (centre.x - half, centre.y, centre.x + half, core.bottom + l // 4),
              "east": (core.right - w // 4, centre.y - half, centre.x, centre.y + half),
              "west": (centre.x, centre.y - half, core.left + w // 4, centre.y + half)}
    box(cell, "TopMetal1", *inside[top_side])
    via_stack(cell, lead, "Metal4", "TopMetal1")

    # bottom plate: a Metal5 tab past the plate, down to Metal4
    x, y = side_point(plate, bottom_side, bottom_along, TAB // 2)
    tab = pad_at(x, y, TAB)
    grow = {"north": (tab.left, plate.top, tab.right, tab.top), "south": (tab.left, tab.bottom, tab.right, plate.bottom),
            "east": (plate.right, tab.bottom, tab.right, tab.top), "west": (tab.left, tab.bottom, plate.left, tab.top)}
    box(cell, "Metal5", *grow[bottom_side])
    via_stack(cell, tab, "Metal4", "Metal5")
    return Mim(cell, core, plate, lead, tab)


def place(parent, child, x, y, rotation=0):
    parent.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(int(rotation), False, x, y)))


# the cell's devices, checked against what its layout script places

def read_cell(netlist, cell, ports):
    """The devices of subcircuit `cell` by name, its ports checked against the drawn ones."""
    found_ports, devices = read_subckt(netlist, cell)
    if [port.upper() for port in found_ports] != ports:
        raise LayoutError(f"{netlist}: {cell} ports {' '.join(found_ports)} are not the drawn {' '.join(ports)}")
    return {device.name: device for device in devices}


def check_devices(netlist, cell, found, expected):
    """Refuse a device that is not placed, drawn on other nets or with m, and a placed device that is missing."""
    for device in found.values():
        if device.name not in expected:
            raise LayoutError(f"X{device.name}: {device.model} is not a device that {cell}.py places")
        model, nets = expected[device.name]
        if device.model != model or [net.upper() for net in device.nets] != nets:
            raise LayoutError(f"X{device.name}: {device.model} on {' '.join(device.nets)} is not the drawn "
                              f"{model} on {' '.join(nets)}")
        if device.count("m", 1) != 1:
            raise LayoutError(f"X{device.name}: m={device.count('m')}; the layout draws one device per line")
    missing = sorted(set(expected) - set(found))
    if missing:
        raise LayoutError(f"{netlist}: {cell} has no {', '.join('X' + name for name in missing)}")


# command line of a cell's layout script

def cell_main(draw, cell, argv=None):
    """Read the netlist, draw the cell and write its GDS; a netlist the script cannot draw exits 2."""
    parser = argparse.ArgumentParser(description=f"Draw {cell} from its xschem netlist.")
    parser.add_argument("netlist", help=f"xschem netlist holding .subckt {cell} (build/netlists/{cell}.spice)")
    parser.add_argument("gds", help="GDS to write")
    args = parser.parse_args(argv)
    try:
        layout, top = draw(args.netlist)
    except (LayoutError, NetlistError) as error:
        print(f"{cell}.py: {error}", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(args.gds, options)
    box_um = top.dbbox()
    print(f"wrote {args.gds}: {box_um.width():.1f} x {box_um.height():.1f} um")
    return 0

