# MOS rows, contacts, taps and vias

import math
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


# Metal2 track spacing and the clear space between Activ and the first track
TRACK_SPACE = 250
TRACK_CLEAR = 300

# end tap column width
TAP_WIDTH = 440

# Metal3 strap width
STRAP = 300

# LU.a reach from an NWell tie, and the step the kit deck grows the ties by
TIE_REACH = 20_000
TIE_STEP = 100


def unit_row(cell, dev, w, l, dummies, units, drains, gates, extend=0, diode=None, top_tie=False):
    """Draw one row of two-finger units with its taps and tracks; Activ bottom at y = 0.

    units holds (drain net, gate net) for each unit in row order. The Metal2
    tracks above the row are S, the drains in the given order and S again;
    the gate tracks below the row follow `gates` from the row down. Dummy
    fingers at both ends have their gates on B. Units whose drain net is
    `diode` get their drain strip joined to their gate pad. Tracks run
    `extend` nm past the outermost strips on both sides, room for the straps
    that join two rows. top_tie adds a body tap row above the Metal2 tracks,
    joined to the end taps, for fingers too tall for LU.a. Returns the row,
    port label places, the track centres of each net, the tracks' x span and
    the body bus's y span."""
    polarity = DEVICES[dev]["polarity"]
    tapkind = "ptap" if polarity == "n" else "ntap"
    k = dummies
    fingers = 2 * k + 2 * len(units)

    tap_width = TAP_WIDTH
    row_x0 = tap_width + R["Act.b"]
    row = mos_row(cell, dev, w, l, fingers, x0=row_x0)

    # nets of diffusions and gates
    diff_net = ["S"] * (fingers + 1)
    gate_net = ["B"] * fingers
    for index, (drain, gate) in enumerate(units):
        first = k + 2 * index
        diff_net[first + 1] = drain
        gate_net[first] = gate_net[first + 1] = gate

    # Metal2 tracks above the row: S, the drains, S
    count = len(drains) + 2
    centres = [w + TRACK_CLEAR + TRACK // 2 + index * (TRACK + TRACK_SPACE) for index in range(count)]
    track_of = {"S": (centres[0], centres[-1])}
    for drain, centre in zip(drains, centres[1:-1]):
        track_of[drain] = (centre,)
    reach = R["V1.a"] // 2 + R["V1.c1"]
    x_left = row.diff_x[0] - R["V1.a"] // 2 - R["M2.c1"] - extend
    x_right = row.diff_x[-1] + R["V1.a"] // 2 + R["M2.c1"] + extend
    for centre in centres:
        box(cell, "Metal2", x_left, centre - TRACK // 2, x_right, centre + TRACK // 2)

    # S/D strips up to their tracks; drains all end over the upper drain track
    for x, net in zip(row.diff_x, diff_net):
        top = centres[-1] + reach if net == "S" else centres[-2] + reach
        strip(cell, x, row.strip_bottom, top)
        for centre in track_of[net]:
            via1(cell, x, centre)

    # gate bars, contacts and pads below the row
    contact_top = min(row.strip_bottom - R["M1.b"] - R["M1.c1"], -R["Cnt.e"])
    bar_top = contact_top + R["Cnt.d"]
    assert bar_top <= -R["Gat.d"]
    pads = []
    groups = []
    if k:
        groups.append(("B", 0, k - 1))
    for index in range(len(units)):
        first = k + 2 * index
        groups.append((gate_net[first], first, first + 1))
    if k:
        groups.append(("B", fingers - k, fingers - 1))
    for net, first, last in groups:
        x0 = row.gate_x[first] - l // 2
        x1 = row.gate_x[last] + l // 2
        centre = (x0 + x1) // 2
        half = max((x1 - x0) // 2, R["Cnt.a"] // 2 + R["Cnt.d"])
        _, pad = gate_contact(cell, centre, bar_top, half)
        pads.append((net, centre, pad))

    # diode links from drain strips down to their own gate pads
    for (drain, _), (_, x, pad) in zip(units, pads[1 if k else 0:]):
        if drain == diode:
            strip(cell, x, pad.top, row.strip_bottom)

    # Metal2 gate tracks below the pads
    pad_bottom = min(pad.bottom for _, _, pad in pads)
    gate_centres = [pad_bottom - TRACK_SPACE - TRACK // 2 - index * (TRACK + TRACK_SPACE) for index in range(len(gates))]
    for centre in gate_centres:
        box(cell, "Metal2", x_left, centre - TRACK // 2, x_right, centre + TRACK // 2)
    gate_track = dict(zip(gates, gate_centres))
    stub_bottom = gate_centres[-1] - reach
    for net, x, pad in pads:
        if net == "B":
            continue
        strip(cell, x, stub_bottom, pad.top)
        via1(cell, x, gate_track[net])

    # body taps at both ends, joined by a tap bus under the gate tracks
    bus_top = stub_bottom - R["M1.e"]
    bus_bottom = bus_top - TRACK
    tap_x = [(0, tap_width), (row.activ.right + R["Act.b"], row.activ.right + R["Act.b"] + tap_width)]
    tap_top = w
    if top_tie:
        tie_bottom = centres[-1] + reach + R["M1.e"]
        tap_top = tie_bottom + TRACK
    taps = [kdb.Box(x0, bus_bottom, x1, tap_top) for x0, x1 in tap_x]
    taps.append(kdb.Box(tap_x[0][1], bus_bottom, tap_x[1][0], bus_top))

    # tie row above the tracks, reached up the end taps
    if top_tie:
        taps.append(kdb.Box(tap_x[0][1], tie_bottom, tap_x[1][0], tap_top))
    for tap_box in taps:
        tap(cell, tapkind, tap_box.left, tap_box.bottom, tap_box.right, tap_box.top, from_bottom=True)

    # dummy gate pads to the taps
    for net, x, pad in pads:
        if net != "B":
            continue
        if x < row.activ.center().x:
            box(cell, "Metal1", tap_x[0][1] - 10, pad.bottom, pad.right, pad.top)
        else:
            box(cell, "Metal1", pad.left, pad.bottom, tap_x[1][0] + 10, pad.top)

    # implants and well
    gate_span = kdb.Box(row.gate_x[0] - l // 2, 0, row.gate_x[-1] + l // 2, w)
    if polarity == "p":
        psd = row.activ.enlarged(R["pSD.c"], 0) + gate_span.enlarged(0, R["pSD.i"])
        psd = psd + kdb.Box(psd.left, bar_top - R["Cnt.a"] - 2 * R["Cnt.d"] - R["pSD.c1"], psd.right, psd.top)
        box(cell, "pSD", psd.left, psd.bottom, psd.right, psd.top)
        well = row.activ.enlarged(R["NW.c"], R["NW.c"])
        for tap_box in taps:
            well = well + tap_box.enlarged(R["NW.e"], R["NW.e"])
        well = well + kdb.Box(well.left, psd.bottom, well.right, psd.top)
        box(cell, "NWell", well.left, well.bottom, well.right, well.top)

    x_mid = (row.diff_x[0] + row.diff_x[-1]) // 2
    ports = {"S": ("Metal2", x_mid, centres[0])}
    for drain in drains:
        ports[drain] = ("Metal2", x_mid, track_of[drain][0])
    for gate in gates:
        ports[gate] = ("Metal2", x_mid, gate_track[gate])
    ports["B"] = ("Metal1", x_mid, (bus_top + bus_bottom) // 2)
    tracks = {"S": list(track_of["S"])}
    for drain in drains:
        tracks[drain] = [track_of[drain][0]]
    for gate in gates:
        tracks[gate] = [gate_track[gate]]
    return row, ports, tracks, (x_left, x_right), (bus_bottom, bus_top)


def tie_distance(cell):
    """Largest distance in nm from P+Activ in NWell to an NWell tie, as LU.a measures it.

    The ties are grown inside NWell in steps of TIE_STEP with square corners,
    as the kit deck grows them, and the last step is refined to the nm. Returns
    0 without P+Activ in NWell and math.inf when no tie reaches some of it."""
    layout = cell.layout()

    def merged(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(index)).merged()

    well, activ, psd = merged("NWell"), merged("Activ"), merged("pSD")
    target = activ & psd & well
    reached = (activ - psd) & well
    if target.is_empty():
        return 0
    if reached.is_empty():
        return math.inf

    # grow a step at a time until every P+Activ is reached
    distance = 0
    while not (target - reached).is_empty():
        grown = grow(reached, well, TIE_STEP)
        if grown.area() == reached.area():
            return math.inf
        previous, reached = reached, grown
        distance += TIE_STEP

    # refine the last step by halving
    low, high = 0, TIE_STEP
    while high - low > 1:
        middle = (low + high) // 2
        if (target - grow(previous, well, middle)).is_empty():
            high = middle
        else:
            low = middle
    return distance - TIE_STEP + high


def grow(region, well, step):
    """One LU.a growth step, square at the corners (the deck's acute_limit) and clipped to the well."""
    return (region.sized(step, 3) & well).merged()


def straps(cell, tracks, span, order):
    """Metal3 straps at both ends of the tracks, one per net, all of one length.

    order names the nets from the outside in, the same at both ends."""
    pitch = STRAP + R["M3.b"]
    ys = [y for centres in tracks.values() for y in centres]
    y0 = min(ys) - R["V2.a"] // 2 - R["M3.c1"]
    y1 = max(ys) + R["V2.a"] // 2 + R["M3.c1"]
    edge = R["V2.a"] // 2 + R["V2.c1"]
    for index, net in enumerate(order):
        for x in (span[0] + edge + index * pitch, span[1] - edge - index * pitch):
            box(cell, "Metal3", x - STRAP // 2, y0, x + STRAP // 2, y1)
            for y in tracks[net]:
                via2(cell, x, y)


def strap_room(count):
    """Track length each side that holds `count` straps."""
    return count * (STRAP + R["M3.b"]) + R["M2.b"]
