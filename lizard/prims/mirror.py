# Ratioed current mirror

from dataclasses import dataclass
from fractions import Fraction

import klayout.db as kdb

from lizard import device
from lizard.device import label
from lizard.netlist import Mos, Subckt
from lizard.prims.base import PrimError, check_kit
from lizard.prims.pair import check_mos, tie_rows
from lizard.tech import KIT

COUNT_WORDS = {2: "two", 3: "three", 4: "four", 5: "five"}


@dataclass
class MirrorSpec:
    dev: str
    w: int
    l: int
    nf: int
    counts: list
    dummies: int
    diode: bool
    rows: int
    order: list       # device index of each unit (one row) or half unit (two rows) in the first row

    @property
    def drains(self):
        return ["DR"] + [f"D{index}" for index in range(1, len(self.counts))]

    @property
    def ratio(self):
        return ":".join(str(count) for count in self.counts)


def parse_ratio(ratio):
    """Unit counts from '1:4' or (1, 4), or a PrimError naming the rule."""
    if isinstance(ratio, str):
        items = [item.strip() for item in ratio.split(":")]
    else:
        try:
            items = list(ratio)
        except TypeError:
            raise PrimError(f"ratio: {ratio!r} must be unit counts such as 1:4 or (1, 4)") from None
    text = ":".join(str(item) for item in items)
    if len(items) < 2:
        raise PrimError(f"ratio: {text!r} must hold at least two unit counts, the reference first and then "
                        f"one for each output (e.g. 1:4)")
    counts = []
    for item in items:
        if isinstance(item, bool):
            value = None
        elif isinstance(item, int):
            value = item
        elif isinstance(item, str) and item.lstrip("+-").isdigit():
            value = int(item)
        else:
            value = None
        if value is None:
            raise PrimError(f"ratio: {item!r} in {text} is not a whole number; every count must be "
                            f"a whole number of units, 1 or more")
        if value < 1:
            raise PrimError(f"ratio: {value} in {text} is under 1; every count must be "
                            f"a whole number of units, 1 or more")
        counts.append(value)
    return counts


def spread(counts, rows=1):
    """Device index of each unit in row order, every device spread evenly along the row.

    Unit k of a device with c units is placed at the fraction (k + 1/2) / c of
    the row, and the units are laid down in that order. On one row a tie goes
    to the lower index in the left half and to the higher index in the right
    half, so the row is a palindrome; on the first of two rows the lower index
    always goes first."""
    slots = []
    for index, count in enumerate(counts):
        for unit in range(count):
            place = Fraction(2 * unit + 1, 2 * count)
            tie = -index if rows == 1 and place > Fraction(1, 2) else index
            slots.append((place, tie, index))
    return [index for _, _, index in sorted(slots)]


def check_mirror(ratio, dev, w, l, nf, dummies, diode, kit=KIT):
    """Validate mirror arguments (um for w and l) and return a MirrorSpec in nm."""
    check_kit(kit)
    counts = parse_ratio(ratio)
    w_nm, l_nm = check_mos(dev, w, l, nf, dummies, kit)
    text = ":".join(str(count) for count in counts)

    odd = sum(count % 2 for count in counts)
    if odd <= 1:
        rows = 1
    elif nf % 4 == 0:
        rows = 2
    else:
        many = COUNT_WORDS.get(odd, str(odd))
        raise PrimError(f"ratio: {text} has {many} odd unit counts, so no one-row palindrome centres it, "
                        f"and two rows need each unit split into two halves of whole finger pairs, "
                        f"which takes nf a multiple of 4 (nf is {nf})")
    return MirrorSpec(dev, w_nm, l_nm, nf, counts, dummies, bool(diode), rows, spread(counts, rows))


def _draw(layout, spec, name, top_tie):
    cell = layout.create_cell(name)
    cell.owner = layout

    drains = spec.drains
    unit_pairs = spec.nf // 2 // spec.rows
    units = [(drains[index], "G") for index in spec.order for _ in range(unit_pairs)]
    diode_net = "DR" if spec.diode else None
    if spec.rows == 1:
        _, ports, _, _, _ = device.unit_row(cell, spec.dev, spec.w, spec.l, spec.dummies, units,
                                            drains, ["G"], diode=diode_net, top_tie=top_tie)
    else:
        # second row is the first rotated 180 degrees about the centre of the shared body bus
        strap_order = ["S"] + drains + ["G"]
        row_cell = layout.create_cell(f"{name}_row")
        _, ports, tracks, span, bus = device.unit_row(row_cell, spec.dev, spec.w, spec.l, spec.dummies, units,
                                                      drains, ["G"], device.strap_room(len(strap_order)), diode_net,
                                                      top_tie)
        twice_x, twice_y = span[0] + span[1], bus[0] + bus[1]
        cell.insert(kdb.CellInstArray(row_cell.cell_index(), kdb.Trans()))
        cell.insert(kdb.CellInstArray(row_cell.cell_index(), kdb.Trans(kdb.Trans.R180, twice_x, twice_y)))
        for net, centres in list(tracks.items()):
            tracks[net] = centres + [twice_y - y for y in centres]
        device.straps(cell, tracks, span, strap_order)
    # a diode-connected gate is the reference drain, so G gets no label of its own
    for net, (metal, x, y) in ports.items():
        if net == "G" and spec.diode:
            continue
        label(cell, metal, net, x, y)
    return cell


def mirror(ratio=(1, 4), dev="sg13_lv_pmos", w=8.0, l=2.0, nf=2, dummies=2, diode=True, name="mirror",
           kit=KIT, layout=None):
    """Draw a ratioed current mirror and return (cell, subckt)."""
    spec = check_mirror(ratio, dev, w, l, nf, dummies, diode, kit)
    top_tie = tie_rows(spec, lambda trial, top_tie: _draw(trial, spec, name, top_tie))
    cell = _draw(layout or device.new_layout(), spec, name, top_tie)

    drains = spec.drains
    wiring = "diode-connected reference" if spec.diode else "reference drain apart from G"
    title = (f"{name}: {spec.dev} mirror {spec.ratio}, w={spec.w / 1000:g} l={spec.l / 1000:g} nf={spec.nf} "
             f"per unit, {wiring}, {spec.dummies} dummies each end")
    gate = "DR" if spec.diode else "G"
    circuit = Subckt(name, drains + ([] if spec.diode else ["G"]) + ["S", "B"], title=title)
    for drain, count in zip(drains, spec.counts):
        fingers = spec.nf * count
        circuit.add(Mos(f"M{drain[1:]}", drain, gate, "S", "B", spec.dev, spec.w * fingers, spec.l, fingers))
    if spec.dummies:
        count = 2 * spec.dummies * spec.rows
        circuit.add(Mos("MDUM", "S", "B", "S", "B", spec.dev, spec.w * count, spec.l, count))
    return cell, circuit
