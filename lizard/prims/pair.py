# Matched MOS pair

import math
from dataclasses import dataclass

import klayout.db as kdb

from lizard import device
from lizard.device import label
from lizard.netlist import Mos, Subckt
from lizard.prims.base import PrimError, check_kit, length_nm
from lizard.tech import DEVICES, KIT, RULES

R = RULES

PORTS = ["DA", "DB", "GA", "GB", "S", "B"]

# narrowest finger that holds a contact with its Activ enclosure
WMIN_CONTACTED = R["Cnt.a"] + 2 * R["Cnt.c"]


@dataclass
class PairSpec:
    dev: str
    w: int
    l: int
    nf: int
    rows: list
    dummies: int
    kit: str

    @property
    def letters(self):
        return "".join(self.rows)


def check_mos(dev, w, l, nf, dummies, kit=KIT):
    """Validate the kit, device and finger sizes (um for w and l); return (w, l) in nm."""
    check_kit(kit)
    if dev not in DEVICES:
        raise PrimError(f"dev: unknown device {dev!r}; known devices are {', '.join(sorted(DEVICES))}")
    facts = DEVICES[dev]
    w_nm, l_nm = length_nm("w", w), length_nm("l", l)
    lmin = facts["lmin"]
    if l_nm < lmin:
        raise PrimError(f"l: {l} um is under the minimum length {lmin / 1000:g} um of {dev} ({facts['lrule']})")
    if l_nm % 10:
        raise PrimError(f"l: {l} um must be a multiple of 10 nm so that the gate centre lies on the grid")
    wmin = max(facts["wmin"], WMIN_CONTACTED)
    if w_nm < wmin:
        raise PrimError(f"w: {w} um is under the minimum finger width {wmin / 1000:g} um "
                        f"(one contact with its Activ enclosure, Cnt.a + 2 Cnt.c)")
    if not isinstance(dummies, int) or dummies < 0:
        raise PrimError(f"dummies: {dummies} must be a whole number of fingers, 0 or more")
    if not isinstance(nf, int) or nf < 2 or nf % 2:
        raise PrimError(f"nf: {nf} must be an even number of fingers, 2 or more (units of two fingers share a drain)")
    return w_nm, l_nm


def check_pair(dev, w, l, nf, pattern, dummies, kit=KIT):
    """Validate pair arguments (um for w and l) and return a PairSpec in nm."""
    w_nm, l_nm = check_mos(dev, w, l, nf, dummies, kit)

    rows = pattern.split("/") if isinstance(pattern, str) else []
    if not rows or any(not row for row in rows) or len(rows) > 2:
        raise PrimError(f"pattern: {pattern!r} must be one row, or two rows split by '/'")
    if any(set(row) - {"A", "B"} for row in rows):
        raise PrimError(f"pattern: {pattern!r} may hold only the letters A and B")
    letters = "".join(rows)
    if letters.count("A") != letters.count("B"):
        raise PrimError(f"pattern: {pattern!r} must hold as many A as B")
    if len(rows) == 2 and len(rows[0]) != len(rows[1]):
        raise PrimError(f"pattern: the two rows of {pattern!r} must be equally long")
    units = nf // 2
    per_pattern = letters.count("A")
    if units % per_pattern:
        raise PrimError(f"nf: {nf} fingers ({units} units of two) cannot be divided evenly by the pattern "
                        f"{pattern!r}, which places {per_pattern} units of each device")
    repeat = units // per_pattern
    return PairSpec(dev, w_nm, l_nm, nf, [row * repeat for row in rows], dummies, kit)


def tie_rows(spec, draw):
    """Whether a PMOS primitive needs tie rows above its tracks to meet LU.a.

    draw(layout, top_tie) draws the primitive into a layout and returns its
    cell. The decision is measured on trial drawings, and a PrimError names
    LU.a when P+Activ stays out of reach with the tie rows too."""
    if DEVICES[spec.dev]["polarity"] != "p":
        return False
    for top_tie in (False, True):
        distance = device.tie_distance(draw(device.new_layout(), top_tie))
        if distance <= device.TIE_REACH:
            return top_tie
    reach = device.TIE_REACH / 1000
    where = "out of reach of every NWell tie" if math.isinf(distance) else \
        f"{distance / 1000:.3f} um from the nearest NWell tie"
    raise PrimError(f"w: {spec.w / 1000:g} um fingers leave P+Activ {where} even with a tie row above the "
                    f"tracks, and LU.a allows {reach:g} um; use narrower fingers and a larger nf")


def _row(cell, spec, letters, extend=0, top_tie=False):
    units = [("D" + letter, "G" + letter) for letter in letters]
    return device.unit_row(cell, spec.dev, spec.w, spec.l, spec.dummies, units,
                           ["DA", "DB"], ["GA", "GB"], extend, top_tie=top_tie)


# strap order from the outside in, the same at both ends
STRAPS = ["S", "DA", "DB", "GA", "GB"]


def _draw(layout, spec, name, top_tie):
    cell = layout.create_cell(name)
    cell.owner = layout
    if len(spec.rows) == 1:
        _, ports, _, _, _ = _row(cell, spec, spec.rows[0], top_tie=top_tie)
    else:
        # second row mirrored under the first, sharing its body bus
        extend = device.strap_room(len(STRAPS))
        upper = layout.create_cell(f"{name}_row1")
        lower = layout.create_cell(f"{name}_row2")
        _, ports, tracks, span, bus = _row(upper, spec, spec.rows[0], extend, top_tie)
        _, _, tracks_lower, _, _ = _row(lower, spec, spec.rows[1], extend, top_tie)
        shift = bus[0] + bus[1]
        cell.insert(kdb.CellInstArray(upper.cell_index(), kdb.Trans()))
        cell.insert(kdb.CellInstArray(lower.cell_index(), kdb.Trans(kdb.Trans.M0, 0, shift)))
        for net, centres in tracks_lower.items():
            tracks[net] = tracks[net] + [shift - y for y in centres]
        device.straps(cell, tracks, span, STRAPS)
    for text, (metal, x, y) in ports.items():
        label(cell, metal, text, x, y)
    return cell


def pair(dev="sg13_lv_nmos", w=2.0, l=0.13, nf=8, pattern="ABBA", dummies=2, name="pair",
         kit=KIT, layout=None):
    """Draw a matched pair and return (cell, subckt)."""
    spec = check_pair(dev, w, l, nf, pattern, dummies, kit)
    top_tie = tie_rows(spec, lambda trial, top_tie: _draw(trial, spec, name, top_tie))
    cell = _draw(layout or device.new_layout(), spec, name, top_tie)

    circuit = Subckt(name, PORTS, title=f"{name}: {dev} pair, w={w} l={l} nf={nf} pattern {pattern}, {dummies} dummies each end")
    for letter in "AB":
        circuit.add(Mos(f"M{letter}", f"D{letter}", f"G{letter}", "S", "B", dev,
                        spec.w * spec.nf, spec.l, spec.nf))
    if spec.dummies:
        count = 2 * spec.dummies * len(spec.rows)
        circuit.add(Mos("MDUM", "S", "B", "S", "B", dev, spec.w * count, spec.l, count))
    return cell, circuit
