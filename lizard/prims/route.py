# Shielded differential route

import heapq
from dataclasses import dataclass

import klayout.db as kdb

from lizard import device
from lizard.device import box, label, new_layout
from lizard.measure.layout import MeasureError, find_cell, read, trace
from lizard.netlist import Subckt
from lizard.prims.base import PrimError, check_kit, length_nm
from lizard.tech import GRID, KIT, LAYERS, RULES, TEXT, nm, up

R = RULES

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
ROUTE_LAYERS = ["Metal2", "Metal3", "Metal4"]
SHIELD = "SH"

# default track width and space, nm
WIDTH = 300
SPACE = 300

# least pitch of the vias that join the side shields to the bottom shield
FENCE = 1000


def level(metal):
    return METALS.index(metal) + 1


def metal_rule(metal, letter):
    name = f"M{level(metal)}.{letter}"
    return name, R[name]


@dataclass
class Via:
    """The cut between one metal and the next, with both enclosures."""

    name: str
    size: int
    space: int
    enclosure: int      # larger of the two side enclosures
    reach: int          # via centre to the end of either metal

    @classmethod
    def above(cls, metal):
        n = level(metal)
        enclosure = max(R[f"V{n}.c"], R[f"M{n + 1}.c"])
        reach = R[f"V{n}.a"] // 2 + max(R[f"V{n}.c1"], R[f"M{n + 1}.c1"])
        return cls(f"Via{n}", R[f"V{n}.a"], R[f"V{n}.b"], enclosure, reach)


@dataclass
class RouteSpec:
    points: list        # (x, y) in nm
    layer: str
    hop: str            # metal of the crossovers, the one above the route
    shield: str         # metal of the bottom shield, or None
    width: int
    space: int
    a: str
    b: str

    @property
    def pitch(self):
        return self.width + self.space

    @property
    def offset(self):
        """Distance of each track centre from the path."""
        return self.pitch // 2

    @property
    def lift(self):
        """Distance from a crossing to the via of the net that hops over it."""
        return self.width // 2 + self.space + Via.above(self.layer).reach

    @property
    def band(self):
        """Half width of the band from one side shield's outer edge to the other's."""
        return 3 * self.offset + self.width // 2

    @property
    def bend_room(self):
        """Straight taken up next to a bend."""
        return max(self.offset + self.lift + Via.above(self.layer).reach, self.band)

    @property
    def cross_room(self):
        """Straight taken up on each side of a crossover's centre."""
        return self.lift + Via.above(self.layer).reach

    @property
    def piece(self):
        """Shortest stretch of track between two structures."""
        area = max(metal_rule(self.layer, "d")[1], metal_rule(self.hop, "d")[1])
        return max(self.pitch, up(area / self.width))

    @property
    def fence_metals(self):
        """Metals from the bottom shield up to the route, which the fence vias join."""
        if self.shield is None:
            return []
        return METALS[level(self.shield) - 1:level(self.layer)]


# path and arguments

def unit(first, second):
    dx, dy = second[0] - first[0], second[1] - first[1]
    return ((dx > 0) - (dx < 0), (dy > 0) - (dy < 0))


def left_of(direction):
    return (-direction[1], direction[0])


def shifted(point, *moves):
    x, y = point
    for distance, (ux, uy) in moves:
        x += distance * ux
        y += distance * uy
    return (x, y)


def span(first, second):
    return abs(second[0] - first[0]) + abs(second[1] - first[1])


def um_text(point):
    return f"({point[0] / 1000:g}, {point[1] / 1000:g})"


def metal_name(value):
    """'M2' or 'Metal2' as 'Metal2', or None when it names no metal."""
    if isinstance(value, str):
        if value in METALS:
            return value
        if len(value) == 2 and value[0] == "M" and value[1].isdigit() and 1 <= int(value[1]) <= len(METALS):
            return METALS[int(value[1]) - 1]
    return None


def allowed_shields():
    return "; ".join(f"a {route} route takes {', '.join(f'M{n}' for n in range(1, level(route)))}"
                     for route in ROUTE_LAYERS)


def least_width(route, hop, shield):
    """Narrowest track that every metal and via of the route accepts: (nm, what, rule)."""
    metals = [route, hop] + (METALS[level(shield) - 1:level(route) - 1] if shield else [])
    found = []
    for metal in metals:
        rule, value = metal_rule(metal, "a")
        found.append((value, f"the {metal} minimum width", rule))
    lowers = [route] + (METALS[level(shield) - 1:level(route) - 1] if shield else [])
    for lower in lowers:
        n = level(lower)
        for rule, holder in ((f"V{n}.c", lower), (f"M{n + 1}.c", METALS[n])):
            value = R[f"V{n}.a"] + 2 * R[rule]
            found.append((value, f"the width that encloses a Via{n} in {holder}", rule))
    best = found[0]
    for item in found[1:]:
        if item[0] > best[0]:
            best = item
    return best


def least_space(metal, width):
    """Least space beside a track of this width: (nm, what, rule)."""
    if width > 10_000:
        rule, value = metal_rule(metal, "f")
        return value, f"the {metal} space beside a line wider than 10 um", rule
    if width > 390:
        rule, value = metal_rule(metal, "e")
        return value, f"the {metal} space beside a line wider than 0.39 um", rule
    rule, value = metal_rule(metal, "b")
    return value, f"the {metal} minimum space", rule


def wide_space(metal, width):
    """Space that a plate of this width needs from another on the same metal."""
    if metal == "Metal1":
        return R["M1.f"] if width > 10_000 else R["M1.e"] if width > 300 else R["M1.b"]
    return least_space(metal, width)[0]


def parse_points(path):
    """Points of the path in nm; each item is (x, y) in um or the text 'X,Y'."""
    if isinstance(path, (str, bytes)) or not hasattr(path, "__len__"):
        raise PrimError(f"path: {path!r} must be a list of points (x, y) in um")
    points = []
    for index, item in enumerate(path, start=1):
        try:
            x, y = item.split(",") if isinstance(item, str) else item
            x, y = float(x), float(y)
        except (TypeError, ValueError):
            raise PrimError(f"path: point {index} {item!r} must be two lengths in um, written X,Y "
                            "on the command line (e.g. 40,0)") from None
        try:
            points.append((nm(x), nm(y)))
        except ValueError:
            raise PrimError(f"path: point {index} ({x:g}, {y:g}) is off the {GRID} nm grid") from None
    return points


def check_path(points):
    """Refuse paths that are too short, diagonal, doubled back or running straight on."""
    if len(points) < 2:
        raise PrimError(f"path: {len(points)} point{'s' if len(points) != 1 else ''} given; "
                        "a route needs at least two")
    for index, (first, second) in enumerate(zip(points, points[1:]), start=1):
        if first == second:
            raise PrimError(f"path: points {index} and {index + 1} are both {um_text(first)}; "
                            "consecutive points must differ")
        if first[0] != second[0] and first[1] != second[1]:
            raise PrimError(f"path: the segment from {um_text(first)} to {um_text(second)} is diagonal; "
                            "every segment must run along x or along y")
    for index in range(1, len(points) - 1):
        before = unit(points[index - 1], points[index])
        after = unit(points[index], points[index + 1])
        if before == after:
            raise PrimError(f"path: the route runs straight on at point {index + 1} {um_text(points[index])}; "
                            "leave that point out")
        if before == (-after[0], -after[1]):
            raise PrimError(f"path: the route turns back on itself at point {index + 1} "
                            f"{um_text(points[index])}; every bend must be 90 degrees")


def check_route(a="A", b="B", path=None, layer="Metal3", width=WIDTH / 1000, space=SPACE / 1000, shield="M2",
                kit=KIT):
    """Validate the arguments (um for lengths) and return a RouteSpec in nm."""
    check_kit(kit)

    # check the net names
    for argument, net in (("a", a), ("b", b)):
        if not isinstance(net, str) or not net.isidentifier():
            raise PrimError(f"{argument}: {net!r} must be a SPICE name (letters, digits, '_')")
        if net == SHIELD:
            raise PrimError(f"{argument}: {SHIELD} is the shield net; name the signal otherwise")
    if a == b:
        raise PrimError(f"a, b: both nets are named {a!r}; the two nets need names of their own")

    # check the layers
    if layer not in ROUTE_LAYERS:
        raise PrimError(f"layer: {layer!r} is not a route layer; the route runs on {', '.join(ROUTE_LAYERS)}, "
                        "with its crossovers on the metal above")
    hop = METALS[level(layer)]
    if shield is not None:
        metal = metal_name(shield)
        if metal == layer:
            raise PrimError(f"shield: {shield} is the route's own layer {layer}; the bottom shield must lie "
                            f"on a metal below the route ({allowed_shields()})")
        if metal is None or level(metal) > level(layer):
            raise PrimError(f"shield: {shield!r} is not a metal below {layer}; {allowed_shields()}")
        shield = metal

    # check the track width and space
    width_nm, space_nm = length_nm("width", width), length_nm("space", space)
    least, what, rule = least_width(layer, hop, shield)
    if width_nm < least:
        raise PrimError(f"width: {width} um is under {least / 1000:g} um, {what} ({rule})")
    least, what, rule = least_space(layer, width_nm)
    if space_nm < least:
        raise PrimError(f"space: {space} um is under {least / 1000:g} um, {what} ({rule})")
    for argument, value, size in (("width", width, width_nm), ("space", space, space_nm)):
        if size % (2 * GRID):
            raise PrimError(f"{argument}: {value} um must be a multiple of {2 * GRID} nm, so that the track "
                            f"centres and vias lie on the {GRID} nm grid")

    points = parse_points(path)
    check_path(points)
    spec = RouteSpec(points, layer, hop, shield, width_nm, space_nm, a, b)
    check_room(spec)
    return spec


def ends_room(spec, index):
    """Straight taken up at both ends of segment index: a bend takes bend_room, a port nothing."""
    last = len(spec.points) - 2
    return (spec.bend_room if index > 0 else 0, spec.bend_room if index < last else 0)


def crossover_length(spec, index):
    """Shortest segment that holds a crossover at its middle."""
    return 2 * (max(ends_room(spec, index)) + spec.piece + spec.cross_room)


def check_room(spec):
    """Refuse segments too short for their bends and bands that come too close."""
    points = spec.points
    for index, (first, second) in enumerate(zip(points, points[1:])):
        need = sum(ends_room(spec, index)) + spec.piece
        if span(first, second) < need:
            what = {0: "its ends", 1: "the bend at one end", 2: "the bends at both its ends"}[
                sum(1 for room in ends_room(spec, index) if room)]
            raise PrimError(f"path: the segment from {um_text(first)} to {um_text(second)} is "
                            f"{span(first, second) / 1000:g} um long, under the {need / 1000:g} um that holds "
                            f"{what} with {spec.width / 1000:g} um tracks at {spec.space / 1000:g} um space")

    # keep apart the bands of segments that do not meet
    bands = [band_box(spec, index) for index in range(len(points) - 1)]
    plate = spec.shield or spec.layer
    gap = max(spec.space, wide_space(plate, 2 * spec.band), wide_space(spec.layer, spec.width))
    for first in range(len(bands)):
        for second in range(first + 2, len(bands)):
            apart = separation(bands[first], bands[second])
            if apart < gap:
                raise PrimError(
                    f"path: the segments from {um_text(points[first])} to {um_text(points[first + 1])} and from "
                    f"{um_text(points[second])} to {um_text(points[second + 1])} come "
                    f"{max(apart, 0) / 1000:g} um apart; their shielded bands, {2 * spec.band / 1000:g} um wide, "
                    f"need {gap / 1000:g} um between them")


def separation(first, second):
    """Clear distance between two boxes along x or y, negative when they overlap."""
    dx = max(first.left - second.right, second.left - first.right)
    dy = max(first.bottom - second.top, second.bottom - first.top)
    return max(dx, dy)


def band_box(spec, index):
    """The band of one segment, out to the side shields and through its bends."""
    points = spec.points
    first, second = points[index], points[index + 1]
    direction = unit(first, second)
    before = spec.band if index > 0 else 0
    after = spec.band if index < len(points) - 2 else 0
    start = shifted(first, (-before, direction))
    end = shifted(second, (after, direction))
    x0, x1 = sorted((start[0], end[0]))
    y0, y1 = sorted((start[1], end[1]))
    if direction[0]:
        return kdb.Box(x0, y0 - spec.band, x1, y1 + spec.band)
    return kdb.Box(x0 - spec.band, y0, x1 + spec.band, y1)


# balancing

def turns_of(points):
    """+1 for each left bend, -1 for each right bend."""
    turns = []
    for index in range(1, len(points) - 1):
        before = unit(points[index - 1], points[index])
        after = unit(points[index], points[index + 1])
        turns.append(before[0] * after[1] - before[1] * after[0])
    return turns


def balance(turns, roomy):
    """Bends to cross at and segments to cross over in, as (crossed bends, crossover segments).

    A plain bend makes the inner net two pitches shorter than the outer one. A
    crossed bend swaps the nets and leaves them equal, and so does a
    crossover on a straight, which adds one pitch to both. The choice keeps
    the lengths equal with an even number of hops, so that both nets can hop
    equally often, and then takes the fewest hops and the fewest crossovers.
    Returns None when no choice fits the straights that hold a crossover."""
    # state: (side of a, a's length beyond the path's in pitches, hops odd) -> ((hops, crossovers), choices)
    states = {(1, 0, 0): ((0, 0), ())}

    def keep(found, key, candidate):
        if key not in found or candidate[0] < found[key][0]:
            found[key] = candidate

    for index in range(len(turns) + 1):
        if roomy[index]:
            grown = dict(states)
            for (side, excess, odd), ((hops, crossovers), choices) in states.items():
                keep(grown, (-side, excess, 1 - odd), ((hops + 1, crossovers + 1), choices + (("over", index),)))
            states = grown
        if index == len(turns):
            break
        turn = turns[index]
        following = {}
        for (side, excess, odd), ((hops, crossovers), choices) in states.items():
            keep(following, (side, excess + side * turn, odd), ((hops, crossovers), choices))
            keep(following, (-side, excess, 1 - odd), ((hops + 1, crossovers), choices + (("bend", index),)))
        states = following

    finals = [value for (side, excess, odd), value in states.items() if excess == 0 and odd == 0]
    if not finals:
        return None
    choices = min(finals, key=lambda item: item[0])[1]
    return ({index for kind, index in choices if kind == "bend"},
            {index for kind, index in choices if kind == "over"})


@dataclass
class Hop:
    net: str
    start: int      # arc position of the first via, nm
    end: int        # arc position of the second via


@dataclass
class Track:
    """One net's centre line and where it hops onto the metal above."""

    net: str
    points: list
    hops: list


def arc_positions(points):
    positions = [0]
    for first, second in zip(points, points[1:]):
        positions.append(positions[-1] + span(first, second))
    return positions


def plan_tracks(spec):
    """Centre line of each net with the stretches where it hops onto the metal above."""
    points = spec.points
    turns = turns_of(points)
    roomy = [span(points[index], points[index + 1]) >= crossover_length(spec, index)
             for index in range(len(points) - 1)]
    found = balance(turns, roomy)
    if found is None:
        longest = max(range(len(points) - 1), key=lambda index: span(points[index], points[index + 1]))
        raise PrimError(f"path: the nets need a crossover to stay alike, and no segment holds one; a crossover "
                        f"takes a segment of {crossover_length(spec, longest) / 1000:g} um, and the longest, from "
                        f"{um_text(points[longest])} to {um_text(points[longest + 1])}, is "
                        f"{span(points[longest], points[longest + 1]) / 1000:g} um")
    crossed, crossovers = found

    # trace both centre lines through the crossovers and bends
    d, pitch = spec.offset, spec.pitch
    directions = [unit(first, second) for first, second in zip(points, points[1:])]
    normals = [left_of(direction) for direction in directions]
    lines = {spec.a: [], spec.b: []}
    side = {spec.a: 1, spec.b: -1}
    marks = {spec.a: [], spec.b: []}        # (kind, vertex index, inner) where a hop may start
    for net in lines:
        lines[net].append(shifted(points[0], (side[net] * d, normals[0])))

    for index, direction in enumerate(directions):
        if index in crossovers:
            middle = shifted(points[index], (span(points[index], points[index + 1]) // 2 // GRID * GRID, direction))
            for net in lines:
                marks[net].append(("over", len(lines[net])))
                lines[net].append(shifted(middle, (side[net] * d, normals[index])))
                lines[net].append(shifted(middle, (-side[net] * d, normals[index])))
                side[net] = -side[net]
        if index == len(directions) - 1:
            break
        turn = turns[index]
        for net in lines:
            before = side[net]
            after = -before if index in crossed else before
            if index in crossed:
                marks[net].append(("bend", len(lines[net]), before == turn))
            lines[net].append(shifted(points[index + 1], (before * d, normals[index]), (after * d, normals[index + 1])))
            side[net] = after
    for net in lines:
        lines[net].append(shifted(points[-1], (side[net] * d, normals[-1])))

    # alternate the hops between the nets along the path
    tracks = {net: Track(net, lines[net], []) for net in lines}
    positions = {net: arc_positions(lines[net]) for net in lines}
    for number in range(len(marks[spec.a])):
        net = spec.a if number % 2 == 0 else spec.b
        mark = marks[net][number]
        start = positions[net][mark[1]]

        # the net on the inside of a crossed bend meets the other net one pitch before its own corner
        if mark[0] == "bend" and mark[2]:
            start -= pitch
        tracks[net].hops.append(Hop(net, start - spec.lift, start + pitch + spec.lift))
    return tracks


def cut(points, start, end):
    """The part of a polyline between two arc positions."""
    positions = arc_positions(points)
    part = []
    for index, (first, second) in enumerate(zip(points, points[1:])):
        low, high = positions[index], positions[index + 1]
        if high <= start or low >= end:
            continue
        direction = unit(first, second)
        head = shifted(first, (max(start - low, 0), direction))
        tail = shifted(first, (min(end, high) - low, direction))
        if not part:
            part.append(head)
        part.append(tail)
    return part


def at(points, position):
    """Point and direction of a polyline at an arc position."""
    positions = arc_positions(points)
    for index, (first, second) in enumerate(zip(points, points[1:])):
        if positions[index] <= position <= positions[index + 1]:
            direction = unit(first, second)
            return shifted(first, (position - positions[index], direction)), direction
    raise ValueError(f"arc position {position} is off the line")


# drawing

def draw_line(cell, metal, points, width):
    """Boxes along a polyline, flush at its ends and with square corners; returns them."""
    drawn = []
    last = len(points) - 2
    for index, (first, second) in enumerate(zip(points, points[1:])):
        direction = unit(first, second)
        start = shifted(first, (-(width // 2) if index > 0 else 0, direction))
        end = shifted(second, (width // 2 if index < last else 0, direction))
        across = left_of(direction)
        one = shifted(start, (width // 2, across))
        two = shifted(end, (-(width // 2), across))
        drawn.append(box(cell, metal, one[0], one[1], two[0], two[1]))
    return drawn


def via_row(cell, via, point, direction, width):
    """A row of vias across a track of this width, centred on point."""
    count = max(1, (width - 2 * via.enclosure + via.space) // (via.size + via.space))
    across = left_of(direction)
    pitch = via.size + via.space
    half = via.size // 2
    for number in range(count):
        centre = shifted(point, ((2 * number - count + 1) * pitch // 2, across))
        box(cell, via.name, centre[0] - half, centre[1] - half, centre[0] + half, centre[1] + half)


def fence(cell, spec, points):
    """Vias from a side shield down through every metal to the bottom shield."""
    vias = [Via.above(metal) for metal in spec.fence_metals[:-1]]
    reach = max(via.reach for via in vias)

    # keep the vias on both sides of a corner a via pitch from it, so that they clear each other
    corner = max(spec.width // 2 + reach, max(via.size + via.space for via in vias))
    last = len(points) - 2
    for index, (first, second) in enumerate(zip(points, points[1:])):
        direction = unit(first, second)
        start = corner if index > 0 else reach
        room = span(first, second) - start - (corner if index < last else reach)
        if room < 0:
            continue
        count = room // FENCE + 1
        step = room // (count - 1) // GRID * GRID if count > 1 else 0
        begin = start + (room - step * (count - 1)) // 2 // GRID * GRID
        for number in range(count):
            centre = shifted(first, (begin + number * step, direction))
            for via in vias:
                via_row(cell, via, centre, direction, spec.width)


def offset_line(spec, offset):
    """A polyline at a fixed offset to the left of the path, with plain corners."""
    points = spec.points
    normals = [left_of(unit(first, second)) for first, second in zip(points, points[1:])]
    line = [shifted(points[0], (offset, normals[0]))]
    for index in range(1, len(points) - 1):
        line.append(shifted(points[index], (offset, normals[index - 1]), (offset, normals[index])))
    line.append(shifted(points[-1], (offset, normals[-1])))
    return line


def diff_route(a="A", b="B", path=None, layer="Metal3", width=WIDTH / 1000, space=SPACE / 1000, shield="M2",
               name="diff_route", kit=KIT, layout=None):
    """Draw two nets side by side along a path, equal in length, over a grounded shield; return (cell, subckt)."""
    spec = check_route(a, b, path, layer, width, space, shield, kit)
    tracks = plan_tracks(spec)
    layout = layout or new_layout()
    cell = layout.create_cell(name)
    cell.owner = layout
    w = spec.width
    via = Via.above(spec.layer)

    # draw each net on the route layer, and on the metal above where it hops
    drawn = {}
    for net, track in tracks.items():
        length = arc_positions(track.points)[-1]
        marks = [0]
        for hop in track.hops:
            marks += [hop.start + via.reach, hop.end - via.reach]
        marks.append(length)
        shapes = []
        for start, end in zip(marks[::2], marks[1::2]):
            shapes += draw_line(cell, spec.layer, cut(track.points, start, end), w)
        for hop in track.hops:
            shapes += draw_line(cell, spec.hop, cut(track.points, hop.start - via.reach, hop.end + via.reach), w)
            for position in (hop.start, hop.end):
                via_row(cell, via, *at(track.points, position), w)
        drawn[net] = kdb.Region(shapes)

    # label both ends of each net
    for net, track in tracks.items():
        first, last = track.points[0], track.points[-1]
        head = shifted(first, (w // 2, unit(first, track.points[1])))
        tail = shifted(last, (-(w // 2), unit(track.points[-2], last)))
        label(cell, spec.layer, f"{net}1", *head)
        label(cell, spec.layer, f"{net}2", *tail)

    if spec.shield:
        # run a side shield one pitch outside each net, stacked down to the bottom shield
        sides = [offset_line(spec, 3 * spec.offset), offset_line(spec, -3 * spec.offset)]
        for line in sides:
            for metal in spec.fence_metals[1:]:
                draw_line(cell, metal, line, w)
            fence(cell, spec, line)

        # lay the bottom shield under the whole band
        plate = kdb.Region([band_box(spec, index) for index in range(len(spec.points) - 1)]).merged()
        cell.shapes(device.layer(layout, spec.shield)).insert(plate)

        # label the shield at the start of the left side shield
        head = shifted(sides[0][0], (w // 2, unit(sides[0][0], sides[0][1])))
        label(cell, spec.layer, SHIELD, *head)

    # tie both ends of each net, which stands for its wire
    ports = [f"{spec.a}1", f"{spec.a}2", f"{spec.b}1", f"{spec.b}2"] + ([SHIELD] if spec.shield else [])
    under = f"over a {spec.shield} shield on {SHIELD}" if spec.shield else "without a shield"
    circuit = Subckt(name, ports, title=f"{name}: {spec.a} and {spec.b} side by side on {spec.layer} {under}, "
                                        f"w={w / 1000:g} s={spec.space / 1000:g}; the ptap1 ties stand for the "
                                        "wire of each net")
    for net in (spec.a, spec.b):
        circuit.add(Tie(net))
    return cell, circuit


@dataclass
class Tie:
    """A kit tap cell read as a plain wire between both ends of a net."""

    net: str

    def line(self):
        return f"XT{self.net} {self.net}1 {self.net}2 ptap1 R=1m"


# measuring a drawn route

@dataclass
class Drawn:
    net: str
    length: int     # nm along the centre line, port to port, on any metal
    bends: int      # turns along that line
    vias: int       # cuts between the route layer and the metal above


def centre_lines(boxes):
    """Long axis of each box in doubled nm: ('h', y, x0, x1) or ('v', x, y0, y1)."""
    lines = []
    for item in boxes:
        if item.width() > item.height():
            lines.append(("h", item.bottom + item.top, 2 * item.left, 2 * item.right))
        elif item.height() > item.width():
            lines.append(("v", item.left + item.right, 2 * item.bottom, 2 * item.top))
        else:
            raise MeasureError(f"the square {item} has no long axis")
    merged = {}
    for kind, where, low, high in sorted(lines):
        runs = merged.setdefault((kind, where), [])
        if runs and low <= runs[-1][1]:
            runs[-1][1] = max(runs[-1][1], high)
        else:
            runs.append([low, high])
    return [(kind, where, low, high) for (kind, where), runs in merged.items() for low, high in runs]


def graph(lines):
    """Nodes at the ends and crossings of the lines, and edges along them."""
    stops = {index: {line[2], line[3]} for index, line in enumerate(lines)}
    flat = [(index, line) for index, line in enumerate(lines) if line[0] == "h"]
    upright = [(index, line) for index, line in enumerate(lines) if line[0] == "v"]
    for one, (_, y, x0, x1) in flat:
        for two, (_, x, y0, y1) in upright:
            if x0 <= x <= x1 and y0 <= y <= y1:
                stops[one].add(x)
                stops[two].add(y)
    edges = {}
    for index, (kind, where, _, _) in enumerate(lines):
        places = sorted(stops[index])
        nodes = [(place, where) if kind == "h" else (where, place) for place in places]
        for first, second in zip(nodes, nodes[1:]):
            weight = span(first, second)
            edges.setdefault(first, []).append((second, weight))
            edges.setdefault(second, []).append((first, weight))
    return edges


def shortest(edges, start, end):
    """Length and node list of the shortest way from start to end."""
    done = {}
    queue = [(0, start, None)]
    while queue:
        distance, node, before = heapq.heappop(queue)
        if node in done:
            continue
        done[node] = before
        if node == end:
            route = [node]
            while done[route[-1]] is not None:
                route.append(done[route[-1]])
            return distance, route[::-1]
        for other, weight in edges.get(node, []):
            if other not in done:
                heapq.heappush(queue, (distance + weight, other, node))
    raise MeasureError("the two ends are not joined")


def nearest_end(edges, point):
    """The dead end of the graph nearest a point in doubled nm."""
    ends = [node for node, joined in edges.items() if len(joined) == 1]
    if not ends:
        raise MeasureError("the net has no end")
    return min(ends, key=lambda node: span(node, point))


def measure(gds, name=None, nets=("A", "B")):
    """Centre-line length, bends and vias of each net of a drawn route, from its ports NET1 to NET2."""
    layout = read(gds)
    cell = find_cell(layout, name, gds)
    ports = {}
    for metal in METALS:
        number, datatype = LAYERS[TEXT[metal]]
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                ports[shape.text.string] = (metal, shape.text.trans.disp)
    missing = [f"{net}{end}" for net in nets for end in "12" if f"{net}{end}" not in ports]
    if missing:
        raise MeasureError(f"{gds}: no label {', '.join(missing)}")
    metals = {ports[f"{net}{end}"][0] for net in nets for end in "12"}
    if len(metals) != 1:
        raise MeasureError(f"{gds}: the labels of {', '.join(nets)} lie on {', '.join(sorted(metals))}")
    route = metals.pop()
    hop = METALS[level(route)]
    l2n, made = trace(layout, cell)

    def net_at(metal, point):
        net = l2n.probe_net(made[metal], kdb.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        return None if net is None else net.cluster_id

    wanted = {}
    for net in nets:
        first, second = (net_at(route, ports[f"{net}{end}"][1]) for end in "12")
        if first is None or first != second:
            raise MeasureError(f"{gds}: {net}1 and {net}2 do not lie on one drawn net")
        wanted[first] = net

    pieces = {net: [] for net in nets}
    for metal in (route, hop):
        number, datatype = LAYERS[metal]
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            polygon = shapes.shape().polygon.transformed(shapes.trans())
            shapes.next()
            item = polygon.bbox()
            if polygon.area() != item.area():
                raise MeasureError(f"{gds}: the {metal} shape at {item} is not a rectangle")
            owner = wanted.get(net_at(metal, item.center()))
            if owner is not None:
                pieces[owner].append(item)

    vias = {net: 0 for net in nets}
    cut_name = Via.above(route).name
    number, datatype = LAYERS[cut_name]
    index = layout.find_layer(number, datatype)
    if index is not None:
        for item in kdb.Region(cell.begin_shapes_rec(index)).each():
            owner = wanted.get(net_at(route, item.bbox().center()))
            if owner is not None:
                vias[owner] += 1

    found = {}
    for net in nets:
        edges = graph(centre_lines(pieces[net]))
        ends = [nearest_end(edges, (2 * ports[f"{net}{end}"][1].x, 2 * ports[f"{net}{end}"][1].y)) for end in "12"]
        length, nodes = shortest(edges, *ends)
        bends = sum(1 for before, node, after in zip(nodes, nodes[1:], nodes[2:])
                    if (before[0] == node[0]) != (node[0] == after[0]))
        if length % 2:
            raise MeasureError(f"{gds}: the centre line of {net} is off the nm grid")
        found[net] = Drawn(net, length // 2, bends, vias[net])
    return found
