# Small test layouts and shared checks

import klayout.db as kdb
import pytest

from lizard.device import box, label, new_layout
from lizard.tech import GRID


def gates(path, a, b, width=2000, length=130):
    """Gate strips over one Activ, net GA joined above and GB below.

    a and b list (x of the left edge, width) for each gate of GA and GB; each
    gate has an Activ island of its own width, so gates must lie 330 nm apart."""
    layout = new_layout()
    cell = layout.create_cell("small")
    for (x, w), net in [(item, "GA") for item in a] + [(item, "GB") for item in b]:
        box(cell, "Activ", x - 100, 0, x + length + 100, w)
        if net == "GA":
            box(cell, "GatPoly", x, -180, x + length, width + 600)
        else:
            box(cell, "GatPoly", x, -600, x + length, w + 180)
    # short each net with a poly bar and give it a labelled pad
    for net, ys, items in (("GA", (width + 600, width + 900), a), ("GB", (-900, -600), b)):
        left = min(x for x, _ in items)
        right = max(x for x, _ in items) + length
        box(cell, "GatPoly", left, ys[0], right + 300, ys[1])
        box(cell, "Cont", right + 70, ys[0] + 70, right + 230, ys[0] + 230)
        box(cell, "Metal1", right + 20, ys[0] + 20, right + 280, ys[0] + 280)
        label(cell, "Metal1", net, right + 150, ys[0] + 150)
    layout.write(str(path))
    return str(path)


def remove(cell_layout, cell, layer_names, cut):
    """Subtract a box from the named layers of a cell."""
    from lizard.device import layer
    for name in layer_names:
        index = layer(cell_layout, name)
        shapes = kdb.Region(cell.shapes(index)) - kdb.Region(cut)
        cell.shapes(index).clear()
        cell.shapes(index).insert(shapes)


def drain_gates(path, islands, width=1000, length=130):
    """One-gate islands, each with its drain net on the left and S on the right.

    islands lists (x of the gate's left edge, drain net)."""
    layout = new_layout()
    cell = layout.create_cell("small")
    for x, net in islands:
        box(cell, "Activ", x - 400, 0, x + length + 400, width)
        box(cell, "GatPoly", x, -180, x + length, width + 180)
        for left, name in ((x - 270, net), (x + length + 110, "S")):
            box(cell, "Cont", left, 420, left + 160, 580)
            box(cell, "Metal1", left - 50, 370, left + 210, 630)
            label(cell, "Metal1", name, left + 80, 500)
    layout.write(str(path))
    return str(path)


def strips(path, items, width=500, length=3000, block=(600, 2400)):
    """Vertical poly strips under one SalBlock band, each end labelled.

    items lists (x of the strip's left edge, net of its lower end, net of its
    upper end)."""
    layout = new_layout()
    cell = layout.create_cell("small")
    for x, lower, upper in items:
        box(cell, "GatPoly", x, 0, x + width, length)
        for y, name in ((200, lower), (length - 200, upper)):
            box(cell, "Cont", x + width // 2 - 80, y - 80, x + width // 2 + 80, y + 80)
            box(cell, "Metal1", x + width // 2 - 130, y - 130, x + width // 2 + 130, y + 130)
            label(cell, "Metal1", name, x + width // 2, y)
    left = min(x for x, _, _ in items) - 200
    right = max(x for x, _, _ in items) + width + 200
    box(cell, "SalBlock", left, block[0], right, block[1])
    layout.write(str(path))
    return str(path)


def mims(path, items, side=5000):
    """Square MIM units, each with a Vmim and a TopMetal1 plate labelled with its net.

    items lists (x, y of the lower left corner, top-plate net)."""
    layout = new_layout()
    cell = layout.create_cell("small")
    for x, y, net in items:
        box(cell, "Metal5", x - 600, y - 600, x + side + 600, y + side + 600)
        box(cell, "MIM", x, y, x + side, y + side)
        box(cell, "Vmim", x + 1000, y + 1000, x + side - 1000, y + side - 1000)
        box(cell, "TopMetal1", x + 500, y + 500, x + side - 500, y + side - 500)
        label(cell, "TopMetal1", net, x + side // 2, y + side // 2)
    layout.write(str(path))
    return str(path)


def off_grid(layout):
    """Every point of a shape, text or instance placement that is off the grid: [(cell name, point)]."""
    bad = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    points = [shape.text.trans.disp]
                elif shape.is_box():
                    points = [shape.box.p1, shape.box.p2]
                else:
                    points = list(shape.polygon.each_point_hull())
                    for hole in range(shape.polygon.holes()):
                        points += list(shape.polygon.each_point_hole(hole))
                bad += [(cell.name, point) for point in points if point.x % GRID or point.y % GRID]
        for instance in cell.each_inst():
            displacement = instance.trans.disp
            if displacement.x % GRID or displacement.y % GRID:
                bad.append((cell.name, displacement))
    return bad


def check_on_grid(layout):
    """Check a 1 nm database unit and every point of the layout on the grid."""
    assert layout.dbu == pytest.approx(0.001)
    assert off_grid(layout) == []


def nm(text):
    """A netlist length in um (2u, 0.13u) as whole nm."""
    return round(float(text.rstrip("u")) * 1000)


def instances(path):
    """Subcircuit instance lines of a netlist: [(name, [nets], model, {parameter: text})]."""
    found = []
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields or not fields[0].startswith("X"):
                continue
            words = [field for field in fields if "=" not in field]
            values = dict(field.split("=") for field in fields if "=" in field)
            found.append((words[0], words[1:-1], words[-1], values))
    return found


def mos_lines(path):
    """MOS lines (named XM...) of a netlist: [(name, [drain, gate, source, bulk], model, w nm, l nm, ng)]."""
    return [(name, nets, model, nm(values["w"]), nm(values["l"]), int(values["ng"]))
            for name, nets, model, values in instances(path) if name.startswith("XM")]


def wires(path, bridge=False, cut=False, labels=("A1", "A2", "B1", "B2")):
    """Two Metal3 wires 20 um long, labelled at both ends.

    bridge shorts them with a Metal3 box, and cut opens wire A in the middle."""
    layout = new_layout()
    cell = layout.create_cell("small")
    box(cell, "Metal3", 0, 0, 20000, 300)
    box(cell, "Metal3", 0, 1000, 20000, 1300)
    if bridge:
        box(cell, "Metal3", 10000, 0, 10300, 1300)
    if cut:
        cell.shapes(layout.layer(30, 0)).clear()
        box(cell, "Metal3", 0, 0, 9000, 300)
        box(cell, "Metal3", 11000, 0, 20000, 300)
        box(cell, "Metal3", 0, 1000, 20000, 1300)
    places = {"A1": (150, 150), "A2": (19850, 150), "B1": (150, 1150), "B2": (19850, 1150), "X": (5000, 1150), "Y": (5000, 5000)}
    for name in labels:
        label(cell, "Metal3", name, *places[name])
    layout.write(str(path))
    return str(path)
