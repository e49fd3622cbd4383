# GDS reading and gate extraction

import os

import klayout.db as kdb

from lizard.tech import LAYERS, TEXT


class MeasureError(RuntimeError):
    """An input that cannot be measured."""


def read(gds):
    """Read a GDS file, raising MeasureError when it is missing or unreadable."""
    if not os.path.isfile(gds):
        raise MeasureError(f"{gds}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise MeasureError(f"{gds}: not a readable layout ({str(error).splitlines()[0]})") from None
    return layout


def find_cell(layout, name, gds="layout"):
    if name is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise MeasureError(f"{gds}: {len(tops)} top cells; name the cell")
        return layout.cell(tops[0])
    cell = layout.cell(name)
    if cell is None:
        raise MeasureError(f"{gds}: no cell {name}")
    return cell


def region(layout, cell, name):
    """Flattened, merged shapes of one layer under `cell`."""
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def gates_by_net(layout, cell):
    """Gate polygons (GatPoly over Activ) grouped by the label of their gate net.

    The gate net is traced through GatPoly, Cont, Metal1 to Metal3 and their
    vias, so diffusion never joins two nets. A gate whose net carries no label
    is grouped under ''."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    made = {}
    for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        number, datatype = LAYERS[name]
        made[name] = l2n.make_layer(layout.layer(number, datatype), name)
    stack = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    for name in stack:
        l2n.connect(made[name])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(made[lower], made[upper])
    for metal, text in TEXT.items():
        if metal in made:
            number, datatype = LAYERS[text]
            texts = l2n.make_text_layer(layout.layer(number, datatype), text)
            l2n.connect(made[metal], texts)
    l2n.extract_netlist()

    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    groups = {}
    for polygon in gates.each():
        inside = polygon.bbox().center()
        if not polygon.inside(inside):
            raise MeasureError(f"gate at {inside} is not a rectangle the probe can reach")
        net = l2n.probe_net(made["GatPoly"], kdb.DPoint(inside.x * layout.dbu, inside.y * layout.dbu))
        name = net.name if net is not None and net.name else ""
        groups.setdefault(name, []).append(polygon)
    return groups
