# rppd resistor array

import itertools
from dataclasses import dataclass

import klayout.db as kdb

from lizard.device import box, label, layer, new_layout
from lizard.netlist import Subckt, um
from lizard.prims.base import PrimError, check_kit, length_nm
from lizard.tech import GRID, KIT, RULES

R = RULES

PORTS = ["A1", "A2", "B1", "B2", "SUB"]
JOINS = ("series", "parallel")

# clear space between strips, wider beside stubs over 10 um wide (M1.f)
GAP = 400
GAP_WIDE = R["M1.f"]
WIDE = 10_000

# GatPoly head past the body, which puts the contact row exactly Rppd.c from SalBlock
HEAD = R["Rppd.c"] + R["Cnt.a"] + R["Cnt.d"]

# Metal1 head pad, measured from the body end outwards
PAD_IN = R["Rppd.c"] - R["M1.c1"]
PAD_OUT = R["Rppd.c"] + R["Cnt.a"] + R["M1.c1"]

# Metal2 tracks and their clearance to the head pads
TRACK = 300
TRACK_SPACE = 250
TRACK_CLEAR = 250
PITCH = TRACK + TRACK_SPACE

# tap ring width and its clearances to the EXTBlock, the tracks and the stub ends.
# The ring's pSD sits pSD.c1 outside its Activ and must clear the array's
# EXTBlock and pSD by EXTB.c and pSD.b.
RING = 300
RING_CLEAR = 400
STUB_CLEAR = 300
assert RING_CLEAR >= max(R["EXTB.c"], R["pSD.b"]) + R["pSD.c1"]

# most rank pairs whose order is searched, past which the order alternates
SEARCH = 12


@dataclass
class RppdSpec:
    units: int
    w: int
    l: int
    pattern: str
    dummies: int
    join: str

    @property
    def letters(self):
        return "D" * self.dummies + self.pattern + "D" * self.dummies

    @property
    def gap(self):
        return GAP_WIDE if self.w > WIDE else GAP

    def share(self, letter):
        """The half's resistance in strips, n in series and 1/n in parallel."""
        count = self.pattern.count(letter)
        return count if self.join == "series" else 1 / count


@dataclass
class Rppd:
    """One rppd strip, written as the kit's xschem symbol writes it."""

    name: str
    end1: str
    end2: str
    body: str
    w: int          # nm
    l: int          # nm

    def line(self):
        return f"X{self.name} {self.end1} {self.end2} {self.body} rppd w={um(self.w)} l={um(self.l)} m=1 b=0"


def check_rppd(units, w, l, pattern, dummies, join, kit=KIT):
    """Validate the arguments (um for w and l) and return an RppdSpec in nm."""
    check_kit(kit)
    w_nm, l_nm = length_nm("w", w), length_nm("l", l)
    if w_nm < R["Rppd.a"]:
        raise PrimError(f"w: {w} um is under the rppd minimum width {R['Rppd.a'] / 1000:g} um (Rppd.a)")
    if l_nm < R["Rppd.e"]:
        raise PrimError(f"l: {l} um is under the rppd minimum length {R['Rppd.e'] / 1000:g} um "
                        "(Rppd.e, the SalBlock length)")
    if not isinstance(units, int) or isinstance(units, bool) or units < 2:
        raise PrimError(f"units: {units} must be a whole number of strips, 2 or more")
    if not isinstance(pattern, str) or not pattern or set(pattern) - {"A", "B"}:
        raise PrimError(f"pattern: {pattern!r} may hold only the letters A and B")
    if len(pattern) != units:
        raise PrimError(f"pattern: {pattern!r} places {len(pattern)} strips, but units is {units}; "
                        "the pattern must give a letter to every unit")
    for letter in "AB":
        if letter not in pattern:
            raise PrimError(f"pattern: {pattern!r} gives half {letter} no strip; each half needs at least one")
    count_a, count_b = pattern.count("A"), pattern.count("B")
    if count_a != count_b and pattern != pattern[::-1]:
        raise PrimError(f"pattern: {pattern!r} gives A {count_a} strips and B {count_b}; unequal halves need "
                        "a symmetric pattern (a palindrome such as ABBBBA) so that their centroids coincide")
    if join not in JOINS:
        raise PrimError(f"join: {join!r} must be 'series' or 'parallel'")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise PrimError(f"dummies: {dummies} must be a whole number of strips, 0 or more")
    return RppdSpec(units, w_nm, l_nm, pattern, dummies, join)


def on_grid(low, high, size):
    """Left edge of a run of length `size` centred in low..high, on the grid."""
    return low + ((high - low - size) // 2 // GRID) * GRID


def cut_row(cell, name, size, space, x0, x1, y):
    """A row of square cuts centred on y, spread evenly inside x0..x1."""
    count = (x1 - x0 + space) // (size + space)
    if count < 1:
        raise ValueError(f"no {name} fits in {x1 - x0} nm")
    first = on_grid(x0, x1, count * size + (count - 1) * space)
    for index in range(count):
        left = first + index * (size + space)
        box(cell, name, left, y - size // 2, left + size, y + size // 2)


def cut_column(cell, size, space, y0, y1, x):
    """A column of contacts centred on x, spread evenly inside y0..y1."""
    count = (y1 - y0 + space) // (size + space)
    first = on_grid(y0, y1, count * size + (count - 1) * space)
    for index in range(count):
        bottom = first + index * (size + space)
        box(cell, "Cont", x - size // 2, bottom, x + size // 2, bottom + size)


def chains(spec):
    """Nets at the two ends of every strip of each half, in x order.

    Returns {letter: [(strip index, top net, bottom net)]}. A series chain
    enters its first strip at the top and turns at alternate ends."""
    ends = {}
    for letter in "AB":
        strips = [index for index, item in enumerate(spec.letters) if item == letter]
        if spec.join == "parallel":
            ends[letter] = [(index, f"{letter}1", f"{letter}2") for index in strips]
            continue
        nets = [f"{letter}1"] + [f"J{letter}{k}" for k in range(1, len(strips))] + [f"{letter}2"]
        chain = []
        for k, index in enumerate(strips):
            enter, leave = nets[k], nets[k + 1]
            chain.append((index, enter, leave) if k % 2 == 0 else (index, leave, enter))
        ends[letter] = chain
    return ends


def side_nets(spec, ends):
    """{side: {letter: [(net, stub weight)]}} in chain order.

    The weight is the stub resistance that a rank of track adds to the half,
    in stubs carrying the whole current: a series track takes one or two stubs
    at full current, a parallel track n stubs at 1/n each."""
    found = {"top": {}, "bottom": {}}
    for letter, chain in ends.items():
        for side, column in (("top", 1), ("bottom", 2)):
            nets = []
            for item in chain:
                if item[column] not in nets:
                    nets.append(item[column])
            uses = [sum(item[column] == net for item in chain) for net in nets]
            found[side][letter] = [(net, 1 / len(chain) if spec.join == "parallel" else use)
                                   for net, use in zip(nets, uses)]
    return found


def track_order(spec, ends):
    """Track nets of each side, listed from the strips outwards.

    The halves' tracks are paired rank by rank. The order within each pair is
    chosen so that the stub length up to the vias, weighted as in side_nets,
    is in the same proportion as the halves' strips."""
    found = side_nets(spec, ends)
    pairs = [(side, rank) for side in ("top", "bottom")
             for rank in range(min(len(found[side]["A"]), len(found[side]["B"])))]

    def build(flips):
        order, flipped = {}, dict(zip(pairs, flips))
        for side in ("top", "bottom"):
            order[side] = []
            for rank in range(max(len(found[side][letter]) for letter in "AB")):
                letters = "BA" if flipped.get((side, rank)) else "AB"
                order[side] += [found[side][letter][rank] + (letter,)
                                for letter in letters if rank < len(found[side][letter])]
        return order

    def imbalance(order):
        stub = {"A": 0.0, "B": 0.0}
        for tracks in order.values():
            for rank, (_, weight, letter) in enumerate(tracks):
                stub[letter] += rank * weight
        return abs(stub["A"] / spec.share("A") - stub["B"] / spec.share("B"))

    if len(pairs) > SEARCH:
        best = build([rank % 2 == 1 for _, rank in pairs])
    else:
        best = min((build(flips) for flips in itertools.product((False, True), repeat=len(pairs))), key=imbalance)
    return {side: [net for net, _, _ in tracks] for side, tracks in best.items()}


def wire_length(join, centres, left, right):
    """Metal2 length that a half's current sees, each piece weighted by the
    square of the share of the current it carries.

    `centres` are the half's strip centres in x order, fed from a label at
    `left` on the first port's track and taken out at `right` on the second's.
    A series chain in x order sees right - left. In parallel, the track piece
    between strips k and k + 1 carries (n - k) / n of the current above the
    strips and k / n below them."""
    ends = (centres[0] - left) + (right - centres[-1])
    pieces = list(zip(centres, centres[1:]))
    if join == "series":
        return ends + sum(b - a for a, b in pieces)
    n = len(centres)
    return ends + sum((b - a) * (((n - k) / n) ** 2 + (k / n) ** 2) for k, (a, b) in enumerate(pieces, 1))


def tails(spec, lefts, left, right):
    """Length in nm added to each end of a half's port tracks, {letter: nm}.

    The half whose wire is short for its share of the resistance gets its
    port tracks lengthened at the outer ends, so that each half's wire is in
    the same proportion as its strips."""
    lengths = {}
    for letter in "AB":
        centres = [x + spec.w / 2 for x, item in zip(lefts, spec.letters) if item == letter]
        lengths[letter] = wire_length(spec.join, centres, left, right)
    target = max(lengths[letter] / spec.share(letter) for letter in "AB")
    return {letter: int(round((target * spec.share(letter) - lengths[letter]) / 2 / GRID)) * GRID
            for letter in "AB"}


def tap_ring(cell, inner):
    """Draw a closed p-tap ring of width RING around `inner` and return its outer box."""
    outer = inner.enlarged(RING, RING)
    shape = kdb.Region(outer) - kdb.Region(inner)
    layout = cell.layout()
    for name in ("Activ", "Metal1"):
        cell.shapes(layer(layout, name)).insert(shape)
    e = R["pSD.c1"]
    cell.shapes(layer(layout, "pSD")).insert(kdb.Region(outer.enlarged(e, e)) - kdb.Region(inner.enlarged(-e, -e)))

    # place contacts along the centre line, the corners held by the horizontal rows
    middle = RING // 2
    size, space, enclosure = R["Cnt.a"], R["Cnt.b"], R["Cnt.c"]
    for y in (outer.bottom + middle, outer.top - middle):
        cut_row(cell, "Cont", size, space, outer.left + enclosure, outer.right - enclosure, y)
    for x in (outer.left + middle, outer.right - middle):
        cut_column(cell, size, space, outer.bottom + enclosure + size + space, outer.top - enclosure - size - space, x)
    return outer


def rppd_array(units=4, w=1.0, l=10.0, pattern="ABBA", dummies=1, join="series", name="rppd_array",
               kit=KIT, layout=None):
    """Draw rppd strips in two halves, joined in series or parallel, and return (cell, subckt)."""
    spec = check_rppd(units, w, l, pattern, dummies, join, kit)
    layout = layout or new_layout()
    cell = layout.create_cell(name)
    cell.owner = layout
    w, l = spec.w, spec.l
    count = len(spec.letters)
    lefts = [index * (w + spec.gap) for index in range(count)]
    right = lefts[-1] + w

    # draw the strips, their contact rows and the salicide block
    for x in lefts:
        box(cell, "GatPoly", x, -HEAD, x + w, l + HEAD)
        for y in (l + R["Rppd.c"] + R["Cnt.a"] // 2, -R["Rppd.c"] - R["Cnt.a"] // 2):
            cut_row(cell, "Cont", R["Cnt.a"], R["Cnt.b"], x + R["Cnt.d"], x + w - R["Cnt.d"], y)
    box(cell, "SalBlock", -R["Sal.c"], 0, right + R["Sal.c"], l)

    # cover the array with pSD and EXTBlock
    margin = max(R["Rppd.b"], R["Rppd.d"])
    block = kdb.Box(0, -HEAD, right, l + HEAD).enlarged(margin, margin)
    for implant in ("pSD", "EXTBlock"):
        box(cell, implant, block.left, block.bottom, block.right, block.top)

    # lay the Metal2 tracks, the port tracks lengthened by their tails
    ends = chains(spec)
    active = [index for index, letter in enumerate(spec.letters) if letter != "D"]
    track_x0, track_x1 = lefts[active[0]], lefts[active[-1]] + w
    extra = tails(spec, lefts, track_x0 + TRACK // 2, track_x1 - TRACK // 2)
    first = PAD_OUT + TRACK_CLEAR + TRACK // 2
    centres, spans, outer = {}, {}, {}
    order = track_order(spec, ends)
    for side, sign, base in (("top", 1, l), ("bottom", -1, 0)):
        nets = order[side]
        for rank, net in enumerate(nets):
            y = base + sign * (first + rank * PITCH)
            x0, x1 = track_x0, track_x1
            if net in PORTS and net.endswith("1"):
                x0 -= extra[net[0]]
            elif net in PORTS:
                x1 += extra[net[0]]
            centres[side, net] = y
            spans[net] = (x0, x1)
            box(cell, "Metal2", x0, y - TRACK // 2, x1, y + TRACK // 2)
        outer[side] = base + sign * (first + (len(nets) - 1) * PITCH + R["V1.a"] // 2 + R["V1.c1"])

    # run a stub from every head out to the outermost track, with vias on its own
    for chain in ends.values():
        for index, top_net, bottom_net in chain:
            x = lefts[index]
            box(cell, "Metal1", x, l + PAD_IN, x + w, outer["top"])
            box(cell, "Metal1", x, -PAD_IN, x + w, outer["bottom"])
            for side, net in (("top", top_net), ("bottom", bottom_net)):
                cut_row(cell, "Via1", R["V1.a"], R["V1.b"], x + R["M2.c1"], x + w - R["M2.c1"], centres[side, net])

    # close a tap ring on SUB around everything
    reach = (min(x0 for x0, _ in spans.values()), max(x1 for _, x1 in spans.values()))
    inner = kdb.Box(min(block.left, reach[0]) - RING_CLEAR,
                    min(block.bottom - RING_CLEAR, outer["bottom"] - STUB_CLEAR),
                    max(block.right, reach[1]) + RING_CLEAR,
                    max(block.top + RING_CLEAR, outer["top"] + STUB_CLEAR))
    ring = tap_ring(cell, inner)

    # tie the dummy heads to the ring
    for index, letter in enumerate(spec.letters):
        if letter != "D":
            continue
        x = lefts[index]
        x0, x1 = (ring.left + RING // 2, x + w) if index < count // 2 else (x, ring.right - RING // 2)
        box(cell, "Metal1", x0, l + PAD_IN, x1, l + PAD_OUT)
        box(cell, "Metal1", x0, -PAD_IN, x1, -PAD_OUT)

    # label the first ends at the left end of their tracks, the second ends at the right
    for (side, net), y in centres.items():
        if net in PORTS:
            x = spans[net][0] + TRACK // 2 if net.endswith("1") else spans[net][1] - TRACK // 2
            label(cell, "Metal2", net, x, y)
    label(cell, "Metal1", "SUB", on_grid(ring.left, ring.right, 0), ring.bottom + RING // 2)

    # list the strips as the kit's rppd devices, dummies shorted to SUB
    circuit = Subckt(name, PORTS, title=f"{name}: rppd array, {units} strips w={w / 1000:g} l={l / 1000:g} "
                                         f"pattern {pattern} in {join}, {dummies} dummies each end")
    for letter, chain in ends.items():
        for number, (_, top_net, bottom_net) in enumerate(chain, 1):
            circuit.add(Rppd(f"R{letter}{number}", top_net, bottom_net, "SUB", w, l))
    for number in range(1, 2 * spec.dummies + 1):
        circuit.add(Rppd(f"RD{number}", "SUB", "SUB", "SUB", w, l))
    return cell, circuit
