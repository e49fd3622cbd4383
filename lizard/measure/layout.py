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


# conductors traced by the grouping, lowest first; the MIM joins TopMetal1 through Vmim only
STACK = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
         "Via4", "Metal5", "TopVia1", "TopMetal1"]
MIM_STACK = ["MIM", "Vmim", "TopMetal1"]


def trace(layout, cell, extra=None):
    """Nets of the conductor stack, with labels; returns (l2n, made layers).

    `extra` is (name, Region) of a derived conductor in top-cell coordinates
    that joins Cont, such as the diffusion beside the gates. It is put on a
    scratch layer of the top cell."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    stack = [name for name in STACK if name in LAYERS]
    mim = [name for name in MIM_STACK if name in LAYERS] if "MIM" in LAYERS else []
    made = {}
    for name in stack + mim:
        if name not in made:
            number, datatype = LAYERS[name]
            made[name] = l2n.make_layer(layout.layer(number, datatype), name)
    for name in made:
        l2n.connect(made[name])
    for chain in (stack, mim):
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(made[lower], made[upper])
    if extra is not None:
        name, shapes = extra
        scratch = layout.layer()
        cell.shapes(scratch).insert(shapes)
        made[name] = l2n.make_layer(scratch, name)
        l2n.connect(made[name])
        l2n.connect(made[name], made["Cont"])
    for metal, text in TEXT.items():
        if metal in made:
            number, datatype = LAYERS[text]
            texts = l2n.make_text_layer(layout.layer(number, datatype), text)
            l2n.connect(made[metal], texts)
    l2n.extract_netlist()
    return l2n, made


def labels_at(l2n, layer, point, dbu):
    """Label names of the net under a point in nm, or () when it has none."""
    net = l2n.probe_net(layer, kdb.DPoint(point.x * dbu, point.y * dbu))
    if net is None or not net.name:
        return ()
    return tuple(net.name.split(","))


def add(groups, names, polygon):
    """File a polygon under every label of its net, or under ''."""
    for name in names or ("",):
        groups.setdefault(name, []).append(polygon)


def gates_by_net(layout, cell):
    """Gate polygons (GatPoly over Activ) grouped by the labels of their gate net.

    The gate net is traced through GatPoly, Cont and Metal1 to Metal4 with
    their vias, so diffusion never joins two nets. A gate whose net carries
    no label is grouped under ''; one whose net carries several labels is
    filed under each."""
    l2n, made = trace(layout, cell)
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    groups = {}
    for polygon in gates.each():
        inside = polygon.bbox().center()
        if not polygon.inside(inside):
            raise MeasureError(f"gate at {inside} is not a rectangle the probe can reach")
        add(groups, labels_at(l2n, made["GatPoly"], inside, layout.dbu), polygon)
    return groups


def gate_terminals(layout, cell):
    """Each gate rectangle with the labels of its gate net and of the diffusions on its left and right.

    Diffusions are traced through Cont and the metals, so each side is a net
    of its own even where the Activ runs on under the gate."""
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    diffusion = region(layout, cell, "Activ") - region(layout, cell, "GatPoly")
    l2n, made = trace(layout, cell, ("diffusion", diffusion))
    found = []
    for polygon in gates.each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise MeasureError(f"gate at {box.center()} is not a rectangle")
        y = box.center().y
        gate = labels_at(l2n, made["GatPoly"], box.center(), layout.dbu)
        sides = [labels_at(l2n, made["diffusion"], kdb.Point(x, y), layout.dbu)
                 for x in (box.left - 1, box.right + 1)]
        found.append((polygon, gate, sides))
    return found


def gates_by_drain(layout, cell, source="S"):
    """Gate polygons grouped by the labels of their drain net.

    The side of a gate that is not `source` is its drain. A gate with the
    source on both sides (a dummy) is filed under `source`."""
    groups = {}
    for polygon, _, sides in gate_terminals(layout, cell):
        box = polygon.bbox()
        if any(not names for names in sides):
            raise MeasureError(f"gate at {box.center()} has a diffusion with no labelled net beside it")
        drains = [names for names in sides if source not in names]
        if len(drains) == 2 and drains[0] != drains[1]:
            raise MeasureError(f"gate at {box.center()} lies between two drains, {drains[0]} and {drains[1]}")
        add(groups, drains[0] if drains else (source,), polygon)
    return groups


def bodies_by_net(layout, cell, body=("GatPoly", "SalBlock")):
    """Resistor bodies grouped by the labels of the net their strip is on.

    A body is the overlap of the two named layers. The strip's own layer is
    traced as a conductor, so each half of a series chain is one net that
    carries both its end labels. With body ("MIM", "MIM") the MIM areas are
    grouped by their top plate's net."""
    l2n, made = trace(layout, cell)
    if body[0] not in made:
        raise MeasureError(f"no layer {body[0]} in the technology")
    bodies = region(layout, cell, body[0]) & region(layout, cell, body[1])
    groups = {}
    for polygon in bodies.each():
        inside = polygon.bbox().center()
        if polygon.area() != polygon.bbox().area():
            raise MeasureError(f"resistor body at {inside} is not a rectangle")
        add(groups, labels_at(l2n, made[body[0]], inside, layout.dbu), polygon)
    return groups
