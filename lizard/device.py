# MOS rows, contacts, taps and vias

from dataclasses import dataclass

import klayout.db as kdb

from lizard.tech import DEVICES, LAYERS, RULES, TEXT

R = RULES

# S/D strip width on Metal1, wide enough to land a Via1
STRIP = R["V1.a"] + 2 * R["V1.c"]

# track width on Metal2
TRACK = 300


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    shape = kdb.Box(x0, y0, x1, y1)
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def label(cell, metal, text, x, y):
    cell.shapes(layer(cell.layout(), TEXT[metal])).insert(kdb.Text(text, kdb.Trans(x, y)))


def contact_count(span, size=None, space=None):
    """Contacts that fit in a span already reduced by the enclosures."""
    size = size or R["Cnt.a"]
    space = space or R["Cnt.b"]
    if span < size:
        return 0
    return (span + space) // (size + space)


def contact_line(cell, across, start, end, vertical):
    """Contacts centred on `across`, spread evenly inside start..end.

    vertical draws a column (across is x), otherwise a row (across is y).
    Returns the (low, high) span of each contact along the line."""
    size, space = R["Cnt.a"], R["Cnt.b"]
    count = contact_count(end - start)
    if count == 0:
        raise ValueError(f"no contact fits in {end - start} nm")
    used = count * size + (count - 1) * space
    first = start + ((end - start - used) // 2 // 5) * 5
    spans = []
    for index in range(count):
        low = first + index * (size + space)
        if vertical:
            box(cell, "Cont", across - size // 2, low, across + size // 2, low + size)
        else:
            box(cell, "Cont", low, across - size // 2, low + size, across + size // 2)
        spans.append((low, low + size))
    return spans


def contacts_y(cell, x, y0, y1):
    """A column of contacts centred on x inside the conducting span y0..y1."""
    return contact_line(cell, x, y0, y1, vertical=True)


def contacts_x(cell, y, x0, x1):
    """A row of contacts centred on y inside the conducting span x0..x1."""
    return contact_line(cell, y, x0, x1, vertical=False)


def via1(cell, x, y):
    half = R["V1.a"] // 2
    box(cell, "Via1", x - half, y - half, x + half, y + half)


def via2(cell, x, y):
    half = R["V2.a"] // 2
    box(cell, "Via2", x - half, y - half, x + half, y + half)


@dataclass
class Row:
    """Placement of one MOS row: diffusion and gate centres in nm."""

    dev: str
    w: int
    l: int
    diff_x: list
    gate_x: list
    activ: kdb.Box
    strip_bottom: int
    strip_top: int


def inner_diffusion():
    return 2 * R["Cnt.f"] + R["Cnt.a"]


def outer_diffusion():
    return max(R["Cnt.f"] + R["Cnt.a"] + R["Cnt.c"], R["Act.c"])


def check_device(dev):
    if dev not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise ValueError(f"dev: unknown device {dev!r} (known: {known})")
    return DEVICES[dev]


def mos_row(cell, dev, w, l, fingers, x0=0, y0=0):
    """Draw a row of `fingers` gates with contacted diffusions between them.

    Draws Activ, the gate fingers with their top end cap, a contact column in
    every diffusion and a Metal1 strip over each. The gate bottoms stop at the
    Activ edge less Gat.c and the caller joins them. Returns the Row."""
    check_device(dev)
    if l % 2:
        raise ValueError("l: the gate length must be an even number of nm")
    inner, outer = inner_diffusion(), outer_diffusion()
    length = 2 * outer + fingers * l + (fingers - 1) * inner
    activ = box(cell, "Activ", x0, y0, x0 + length, y0 + w)

    gate_x = [x0 + outer + l // 2 + index * (l + inner) for index in range(fingers)]
    diff_x = [x0 + outer - R["Cnt.f"] - R["Cnt.a"] // 2]
    diff_x += [x + l // 2 + inner // 2 for x in gate_x[:-1]]
    diff_x += [x0 + length - outer + R["Cnt.f"] + R["Cnt.a"] // 2]

    for x in gate_x:
        box(cell, "GatPoly", x - l // 2, y0 - R["Gat.c"], x + l // 2, y0 + w + R["Gat.c"])

    strip_bottom = strip_top = None
    for x in diff_x:
        spans = contacts_y(cell, x, y0 + R["Cnt.c"], y0 + w - R["Cnt.c"])
        strip_bottom = spans[0][0] - R["M1.c1"]
        strip_top = spans[-1][1] + R["M1.c1"]
    return Row(dev, w, l, diff_x, gate_x, activ, strip_bottom, strip_top)


def strip(cell, x, y0, y1, width=STRIP):
    """A vertical Metal1 strip centred on x."""
    return box(cell, "Metal1", x - width // 2, y0, x + width // 2, y1)


def gate_contact(cell, x, y_top, half_width):
    """A poly bar under Activ holding one contact centred on x.

    y_top is the bar's upper edge. Returns the contact's Metal1 pad box."""
    size = R["Cnt.a"]
    bar_bottom = y_top - size - 2 * R["Cnt.d"]
    bar = box(cell, "GatPoly", x - half_width, bar_bottom, x + half_width, y_top)
    bottom = bar_bottom + R["Cnt.d"]
    box(cell, "Cont", x - size // 2, bottom, x + size // 2, bottom + size)
    pad = box(cell, "Metal1", x - STRIP // 2, bottom - R["M1.c1"], x + STRIP // 2, bottom + size + R["M1.c1"])
    return bar, pad


def tap(cell, kind, x0, y0, x1, y1, from_bottom=False):
    """A tap: Activ with a contact array, Metal1 over it and its implant.

    kind 'ptap' gets pSD; 'ntap' stays N+ and must sit in NWell. The array is
    centred, or starts at the bottom edge with from_bottom, so that a mirrored
    copy sharing that edge puts its contacts on the same places."""
    box(cell, "Activ", x0, y0, x1, y1)
    cx0, cy0, cx1, cy1 = x0 + R["Cnt.c"], y0 + R["Cnt.c"], x1 - R["Cnt.c"], y1 - R["Cnt.c"]
    size, space = R["Cnt.a"], R["Cnt.b"]
    columns, rows = contact_count(cx1 - cx0), contact_count(cy1 - cy0)
    if columns == 0 or rows == 0:
        raise ValueError("tap too small for a contact")
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = cx0 + ((cx1 - cx0 - width) // 2 // 5) * 5
    bottom = cy0 if from_bottom else cy0 + ((cy1 - cy0 - height) // 2 // 5) * 5
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            box(cell, "Cont", x, y, x + size, y + size)
    metal = box(cell, "Metal1", x0, y0, x1, y1)
    if kind == "ptap":
        e = R["pSD.c1"]
        box(cell, "pSD", x0 - e, y0 - e, x1 + e, y1 + e)
    elif kind != "ntap":
        raise ValueError(f"kind: {kind!r} is neither 'ptap' nor 'ntap'")
    return metal
