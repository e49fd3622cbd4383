# MIM capacitor array

from dataclasses import dataclass

import klayout.db as kdb

from lizard.device import box, label, new_layout
from lizard.netlist import Subckt, um
from lizard.prims.base import PrimError, check_kit, length_nm
from lizard.tech import GRID, KIT, RULES, up

R = RULES

PORTS = ["TA", "BA", "TB", "BB"]
SHIELD = "SH"

# longest side, at which a unit at the MIM.a width reaches the MIM.g area
LONGEST = R["MIM.g"] // R["MIM.a"] // GRID * GRID

# Metal4 tracks in the channel, top down. The order reads the same backwards
# with A and B swapped, so TA beside BA sees what TB beside BB sees.
TRACKS = ["TA", "BA", "BB", "TB"]
TRACK = 300
TRACK_PITCH = 600
TRACK_CLEAR = 300

# Metal5 stubs and their slots across a column
STUB = 300
SLOT = 800

# Metal5 landing of a top-plate lead and its clearance to the plates
PAD = R["TV1.a"] + 2 * R["TV1.c"]
PAD_CLEAR = 300

# TopMetal1 lead width, and how far it reaches past the Metal5 plate
LEAD = R["TM1.a"]
REACH = PAD_CLEAR + PAD // 2 + R["TV1.a"] // 2 + R["TV1.d"]

# least clear space between MIMs, which leaves M5.f between the plates
GAP = 2000
assert GAP >= 2 * R["MIM.c"] + R["M5.f"]


@dataclass
class CmimSpec:
    units: int
    w: int
    l: int
    rows: list          # letters of each active row, top row first
    dummies: bool


@dataclass
class Cmim:
    """One MIM capacitor, written as the kit's xschem symbol writes it, top plate first."""

    name: str
    top: str
    bottom: str
    w: int          # nm
    l: int          # nm

    def line(self):
        return f"X{self.name} {self.top} {self.bottom} cap_cmim w={um(self.w)} l={um(self.l)} m=1"


def swapped(letters):
    return letters.translate(str.maketrans("AB", "BA"))


def check_cmim(units, pattern, w, l, dummies, kit=KIT):
    """Validate the arguments (um for w and l) and return a CmimSpec in nm."""
    check_kit(kit)
    if not isinstance(units, int) or isinstance(units, bool) or units < 2:
        raise PrimError(f"units: {units} must be a whole number of units, 2 or more")
    if units % 2:
        raise PrimError(f"units: {units} is odd; halves A and B take units/2 each")

    # check the unit against the MIM rules
    w_nm, l_nm = length_nm("w", w), length_nm("l", l)
    for argument, value, size in (("w", w, w_nm), ("l", l, l_nm)):
        if size < R["MIM.a"]:
            raise PrimError(f"{argument}: {value} um is under the MIM minimum width {R['MIM.a'] / 1000:g} um (MIM.a)")
        if size > LONGEST:
            raise PrimError(f"{argument}: {value} um is over the longest MIM side {LONGEST / 1000:g} um, at which "
                            f"the other side's minimum {R['MIM.a'] / 1000:g} um (MIM.a) reaches the largest area "
                            f"{R['MIM.g'] / 1e6:g} um2 (MIM.g)")
    area = w_nm * l_nm / 1e6
    if w_nm * l_nm < R["MIM.f"]:
        raise PrimError(f"w, l: a unit of {w} um by {l} um holds {area:g} um2, under the MIM minimum area "
                        f"{R['MIM.f'] / 1e6:g} um2 per device (MIM.f)")
    if w_nm * l_nm > R["MIM.g"]:
        raise PrimError(f"w, l: a unit of {w} um by {l} um holds {area:g} um2, over the MIM maximum area "
                        f"{R['MIM.g'] / 1e6:g} um2 per device (MIM.g)")

    # arrange the halves
    if pattern == "cc":
        if units % 4:
            raise PrimError(f"units: {units} cannot be drawn with pattern 'cc', which places two rows, the second "
                            "the first with A and B swapped, and so takes a multiple of 4 units (4, 8, 12, ...)")
        top = "".join("ABBA"[index % 4] for index in range(units // 2))
        rows = [top, swapped(top)]
    else:
        if not isinstance(pattern, str) or not pattern or set(pattern) - {"A", "B"}:
            raise PrimError(f"pattern: {pattern!r} must be 'cc' or one row of the letters A and B, such as ABBA")
        if len(pattern) != units:
            raise PrimError(f"pattern: {pattern!r} places {len(pattern)} units, but units is {units}")
        if pattern.count("A") != pattern.count("B"):
            raise PrimError(f"pattern: {pattern!r} gives A {pattern.count('A')} units and B {pattern.count('B')}; "
                            "each half takes units/2")
        where = {letter: [index for index, item in enumerate(pattern) if item == letter] for letter in "AB"}
        if sum(where["A"]) != sum(where["B"]):
            means = {letter: sum(where[letter]) / len(where[letter]) for letter in "AB"}
            raise PrimError(f"pattern: {pattern!r} is not common-centroid: the mean place of A is {means['A']:g} "
                            f"and of B {means['B']:g}; a row must centre both halves on one place, as ABBA does")
        rows = [pattern]
    return CmimSpec(units, w_nm, l_nm, rows, bool(dummies))


def split(total):
    """Two grid lengths that add up to `total`, the first no longer than the second."""
    first = total // 2 // GRID * GRID
    return first, total - first


def widen(low, high, least):
    """Grow the span low..high about its middle until it is `least` long."""
    if high - low >= least:
        return low, high
    before, after = split(least - (high - low))
    return low - before, high + after


def cut_array(cell, name, size, space, area):
    """Square cuts spread evenly over a box, centred on the grid."""
    columns = (area.width() + space) // (size + space)
    rows = (area.height() + space) // (size + space)
    if columns < 1 or rows < 1:
        raise ValueError(f"no {name} fits in {area}")
    left = area.left + (area.width() - columns * size - (columns - 1) * space) // 2 // GRID * GRID
    bottom = area.bottom + (area.height() - rows * size - (rows - 1) * space) // 2 // GRID * GRID
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            box(cell, name, x, y, x + size, y + size)


@dataclass
class Unit:
    """One grid place: its letter (A, B or D) and, next to the channel, its lead slots."""

    letter: str
    mim: kdb.Box
    reference: int              # x of the slots, the MIM centre on the grid
    side: int = 0               # -1 when the leads run down into the channel, +1 up
    top_slot: int = 0
    bottom_slot: int = 0

    @property
    def plate(self):
        return self.mim.enlarged(R["MIM.c"], R["MIM.c"])

    def metal(self):
        """TopMetal1 over the MIM, widened to TM1.a and over the lead."""
        low, high = widen(self.mim.left, self.mim.right, R["TM1.a"])
        if self.side:
            centre = self.reference + self.top_slot
            low, high = min(low, centre - LEAD // 2), max(high, centre + LEAD // 2)
        bottom, top = widen(self.mim.bottom, self.mim.top, R["TM1.a"])
        return kdb.Box(low, bottom, high, top)


def slots(rows):
    """Slots of the top- and bottom-plate stubs of each active row, relative to the column.

    Two rows share the channel, so each column takes four slots: the upper
    unit's two on the left and the lower unit's two on the right. A single
    row alternates its pair so that neighbouring stubs are of one kind."""
    if len(rows) == 2:
        return {0: [(-3 * SLOT // 2, -SLOT // 2)] * len(rows[0]),
                1: [(3 * SLOT // 2, SLOT // 2)] * len(rows[1])}
    return {0: [(-SLOT // 2, SLOT // 2) if index % 2 == 0 else (SLOT // 2, -SLOT // 2)
                for index in range(len(rows[0]))]}


def pitches(spec, lead_slots):
    """Column and row pitch, and the channel height between the Metal5 plates."""
    w, l = spec.w, spec.l
    centre = w // 2 // GRID * GRID
    widest = max(abs(slot) for pairs in lead_slots.values() for top, bottom in pairs for slot in (top, bottom))

    # TopMetal1 of neighbours apart by TM1.b, lead included
    left, right = widen(0, w, R["TM1.a"])
    for pairs in lead_slots.values():
        for top, _ in pairs:
            left = min(left, centre + top - LEAD // 2)
            right = max(right, centre + top + LEAD // 2)
    column = max(w + GAP, right - left + R["TM1.b"])

    # channel stubs apart from the shield's Metal5 beside them
    column = max(column, w + R["MIM.c"] + R["M5.f"] + widest + PAD // 2 - centre)
    column = w + up(column - w)

    bottom, top = widen(0, l, R["TM1.a"])
    row = max(l + GAP, top - bottom + R["TM1.b"])
    row = l + up(row - l)

    tracks = len(TRACKS) * TRACK_PITCH - (TRACK_PITCH - TRACK)
    channel = max(2 * REACH + R["TM1.b"], tracks + 2 * (REACH + TRACK_CLEAR))
    channel = 2 * up(channel / 2)
    return column, row, channel


def cmim_array(units=8, pattern="cc", w=5.0, l=5.0, dummies=True, name="cmim_array", kit=KIT, layout=None):
    """Draw unit MIM capacitors in two common-centroid halves and return (cell, subckt)."""
    spec = check_cmim(units, pattern, w, l, dummies, kit)
    layout = layout or new_layout()
    cell = layout.create_cell(name)
    cell.owner = layout
    w, l = spec.w, spec.l
    lead_slots = slots(spec.rows)
    column, row, channel = pitches(spec, lead_slots)

    # stack the grid rows from the bottom up, the channel under the upper active row
    edge = 1 if spec.dummies else 0
    active = list(reversed(spec.rows))
    grid = ["D" * len(active[0])] * edge + active + ["D" * len(active[0])] * edge
    grid = [("D" + letters + "D") if edge else letters for letters in grid]
    upper = edge + len(active) - 1
    lower = upper - 1 if len(active) == 2 else None

    # place the rows, the channel in place of one gap
    bottoms, y = [], 0
    for index in range(len(grid)):
        if index == upper and index > 0:
            y += channel + 2 * R["MIM.c"] - (row - l)
        bottoms.append(y)
        y += row
    channel_top = bottoms[upper] - R["MIM.c"]
    channel_bottom = channel_top - channel
    middle = (channel_top + channel_bottom) // 2

    places = {}
    for index, letters in enumerate(grid):
        for number, letter in enumerate(letters):
            x = number * column
            mim = kdb.Box(x, bottoms[index], x + w, bottoms[index] + l)
            unit = Unit(letter, mim, x + w // 2 // GRID * GRID)
            if letter != "D" and index in (upper, lower):
                key = 0 if index == upper else 1
                unit.side = -1 if index == upper else 1
                unit.top_slot, unit.bottom_slot = lead_slots[key][number - edge]
            places[index, number] = unit

    # draw each unit: MIM, Metal5 plate, Vmim cuts and TopMetal1
    for unit in places.values():
        mim, metal = unit.mim, unit.metal()
        box(cell, "MIM", mim.left, mim.bottom, mim.right, mim.top)
        plate = unit.plate
        box(cell, "Metal5", plate.left, plate.bottom, plate.right, plate.top)
        box(cell, "TopMetal1", metal.left, metal.bottom, metal.right, metal.top)
        inner = mim.enlarged(-R["MIM.d"], -R["MIM.d"]) & metal.enlarged(-R["TV1.d"], -R["TV1.d"])
        cut_array(cell, "Vmim", R["TV1.a"], R["TV1.b"], inner)

    # lay the Metal4 tracks across the whole array
    track_y = {net: middle + (len(TRACKS) - 1 - 2 * rank) * TRACK_PITCH // 2 for rank, net in enumerate(TRACKS)}
    stub_x = [unit.reference + slot for unit in places.values() if unit.side
              for slot in (unit.top_slot, unit.bottom_slot)]
    track_left = min(-R["MIM.c"], min(stub_x) - PAD // 2 - R["M5.b"])
    track_right = max(places[len(grid) - 1, len(grid[0]) - 1].plate.right, max(stub_x) + PAD // 2 + R["M5.b"])
    for y in track_y.values():
        box(cell, "Metal4", track_left, y - TRACK // 2, track_right, y + TRACK // 2)

    # run the leads of each active unit across the channel
    via = R["V4.a"] // 2
    for unit in places.values():
        if not unit.side:
            continue
        step = unit.side
        near = channel_top if step < 0 else channel_bottom
        far = channel_bottom if step < 0 else channel_top

        # drop the top plate through TopVia1 onto a Metal5 pad
        x = unit.reference + unit.top_slot
        landing = near + step * (PAD_CLEAR + PAD // 2)
        edge_y = unit.mim.bottom if step < 0 else unit.mim.top
        inside = edge_y - step * (unit.mim.height() // 2 // GRID * GRID)
        box(cell, "TopMetal1", x - LEAD // 2, inside, x + LEAD // 2, near + step * REACH)
        box(cell, "TopVia1", x - R["TV1.a"] // 2, landing - R["TV1.a"] // 2, x + R["TV1.a"] // 2,
            landing + R["TV1.a"] // 2)
        box(cell, "Metal5", x - PAD // 2, landing - PAD // 2, x + PAD // 2, landing + PAD // 2)

        # run both stubs to the far side, each with a Via4 on its own track only
        box(cell, "Metal5", x - STUB // 2, landing, x + STUB // 2, far - step * PAD_CLEAR)
        x_bottom = unit.reference + unit.bottom_slot
        box(cell, "Metal5", x_bottom - STUB // 2, edge_y, x_bottom + STUB // 2, far - step * PAD_CLEAR)
        for stub, net in ((x, "T" + unit.letter), (x_bottom, "B" + unit.letter)):
            y = track_y[net]
            box(cell, "Via4", stub - via, y - via, stub + via, y + via)

    # tie the dummy ring together, both plates on SH
    if spec.dummies:
        for (index, number), unit in places.items():
            if unit.letter != "D":
                continue
            right = places.get((index, number + 1))
            if right is not None and right.letter == "D":
                bridge(cell, unit, right, horizontal=True, plates_only=False)
            above = places.get((index + 1, number))
            if above is not None and above.letter == "D":
                bridge(cell, unit, above, horizontal=False, plates_only=index + 1 == upper)

    # label the ports at the left end of their tracks
    for net, y in track_y.items():
        label(cell, "Metal4", net, track_left + TRACK // 2, y)
    if spec.dummies:
        corner = places[0, 0].mim.center()
        label(cell, "Metal5", SHIELD, corner.x // GRID * GRID, corner.y // GRID * GRID)

    # list one cap_cmim per unit, top plate first
    ports = PORTS + ([SHIELD] if spec.dummies else [])
    shape = "/".join(spec.rows)
    circuit = Subckt(name, ports, title=f"{name}: cap_cmim array, {spec.units} units w={w / 1000:g} l={l / 1000:g} "
                                         f"pattern {shape}, {'dummy ring on SH' if spec.dummies else 'no dummies'}")
    for letter in "AB":
        count = sum(letters.count(letter) for letters in spec.rows)
        for number in range(1, count + 1):
            circuit.add(Cmim(f"C{letter}{number}", f"T{letter}", f"B{letter}", w, l))
    count = sum(letters.count("D") for letters in grid)
    for number in range(1, count + 1):
        circuit.add(Cmim(f"CD{number}", SHIELD, SHIELD, w, l))
    return cell, circuit


def bridge(cell, first, second, horizontal, plates_only):
    """Join two neighbouring dummies: Metal5 across the gap and, unless plates_only,
    TopMetal1 across it with TopVia1 down to the Metal5 in the middle."""
    one, two = first.plate, second.plate
    if horizontal:
        box(cell, "Metal5", one.right, one.bottom, two.left, one.top)
    else:
        box(cell, "Metal5", one.left, one.top, one.right, two.bottom)
    if plates_only:
        return
    one, two = first.metal(), second.metal()
    size, space, enclosure = R["TV1.a"], R["TV1.b"], R["TV1.d"]
    if horizontal:
        middle = (first.mim.right + second.mim.left) // 2 // GRID * GRID
        box(cell, "TopMetal1", one.right, one.bottom, two.left, one.top)
        cuts = kdb.Box(middle - size // 2, one.bottom + enclosure, middle + size - size // 2, one.top - enclosure)
    else:
        middle = (first.mim.top + second.mim.bottom) // 2 // GRID * GRID
        box(cell, "TopMetal1", one.left, one.top, one.right, two.bottom)
        cuts = kdb.Box(one.left + enclosure, middle - size // 2, one.right - enclosure, middle + size - size // 2)
    cut_array(cell, "TopVia1", size, space, cuts)
