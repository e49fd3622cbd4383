# Small hand-drawn layouts for the measurement tests

import klayout.db as kdb

from lizard.device import box, label, new_layout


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
