# rppd arrays, their command line, netlist, grid and wires

from collections import Counter

import klayout.db as kdb
import pytest

from lizard.measure.layout import labels_at, read, region, trace
from lizard.prims import write_cell
from lizard.prims.rppd import HEAD, rppd_array
from lizard.tech import GRID, LAYERS
from tests.prims_cli import bad_input_test, drawing_test, folder_test, overwrite_test, refused, with_option
from tests.small import check_on_grid, instances, nm, off_grid

VARIANTS = {
    "abba_series": dict(units=4, w=1, l=10, pattern="ABBA", dummies=1, join="series"),
    "abba_parallel": dict(units=4, w=1, l=10, pattern="ABBA", dummies=1, join="parallel"),
    "narrow": dict(units=4, w=0.5, l=10, pattern="ABBA", dummies=1, join="series"),
    "wide": dict(units=4, w=4, l=10, pattern="ABBA", dummies=1, join="series"),
    "one_to_two": dict(units=6, w=1, l=10, pattern="ABBBBA", dummies=1, join="series"),
    "one_to_two_parallel": dict(units=6, w=1, l=10, pattern="ABBBBA", dummies=1, join="parallel"),
    "eight": dict(units=8, w=1, l=10, pattern="ABBAABBA", dummies=1, join="series"),
    "eight_crossed": dict(units=8, w=1, l=10, pattern="ABABBABA", dummies=1, join="parallel"),
    "no_dummies": dict(units=4, w=1, l=10, pattern="ABBA", dummies=0, join="series"),
    "two_dummies": dict(units=4, w=1, l=10, pattern="ABBA", dummies=2, join="series"),
    "minimum": dict(units=4, w=0.5, l=0.5, pattern="ABBA", dummies=1, join="series"),
    "very_wide": dict(units=4, w=12, l=12, pattern="ABBA", dummies=1, join="parallel"),
    "aabb": dict(units=4, w=1, l=10, pattern="AABB", dummies=1, join="series"),
    "single_strip_half": dict(units=3, w=2, l=4, pattern="ABA", dummies=1, join="series"),
    "baab_parallel": dict(units=4, w=2, l=4, pattern="BAAB", dummies=2, join="parallel"),
}

GOOD = ["--units", "4", "--w", "1", "--l", "10", "--pattern", "ABBA", "--dummies", "1",
        "--join", "series", "--name", "rppd_array_4"]


def drawn(folder, variant):
    """Draw a variant into folder and return (layout, top cell, netlist devices)."""
    cell, circuit = rppd_array(name="rppd", **VARIANTS[variant])
    gds, spice = write_cell(cell, circuit, str(folder))
    layout = read(gds)
    return layout, layout.cell("rppd"), spice_devices(spice)


# command line

test_writes_both_files = drawing_test("rppd", GOOD, "rppd_array_4", ("A1", "B1"))

BAD = [
    ("width under the minimum", with_option(GOOD, "--w", "0.45"),
     "w: 0.45 um is under the rppd minimum width 0.5 um (Rppd.a)"),
    ("length under the minimum", with_option(GOOD, "--l", "0.4"),
     "l: 0.4 um is under the rppd minimum length 0.5 um (Rppd.e"),
    ("width off the grid", with_option(GOOD, "--w", "1.002"), "w: 1.002 um is not on the 5 nm grid"),
    ("length off the grid", with_option(GOOD, "--l", "10.001"), "l: 10.001 um is not on the 5 nm grid"),
    ("letters other than A and B", with_option(GOOD, "--pattern", "ABCA"),
     "pattern: 'ABCA' may hold only the letters A and B"),
    ("pattern shorter than units", with_option(GOOD, "--units", "6"),
     "pattern: 'ABBA' places 4 strips, but units is 6"),
    ("pattern longer than units", with_option(GOOD, "--pattern", "ABBAAB"),
     "pattern: 'ABBAAB' places 6 strips, but units is 4"),
    ("half A with no strip", with_option(GOOD, "--pattern", "BBBB"), "pattern: 'BBBB' gives half A no strip"),
    ("half B with no strip", with_option(GOOD, "--pattern", "AAAA"), "pattern: 'AAAA' gives half B no strip"),
    ("unequal halves, not symmetric", with_option(GOOD, "--pattern", "ABBB"),
     "unequal halves need a symmetric pattern (a palindrome"),
    ("too few units", with_option(GOOD, "--pattern", "A", "--units", "1"), "units: 1 must be a whole number"),
    ("join other than series or parallel", with_option(GOOD, "--join", "star"),
     "join: 'star' must be 'series' or 'parallel'"),
    ("negative dummies", with_option(GOOD, "--dummies", "-1"),
     "dummies: -1 must be a whole number of strips, 0 or more"),
    ("kit not on this machine", GOOD + ["--kit", "nokit"], "kit: 'nokit' is not on this machine"),
    ("bad cell name", with_option(GOOD, "--name", "rppd-4"), "name:"),
]


test_bad_input_writes_nothing = bad_input_test("rppd", BAD)
test_bad_input_overwrites_nothing = overwrite_test("rppd", GOOD, with_option(GOOD, "--w", "0.45"))
test_folder_that_cannot_be_written = folder_test("rppd", GOOD)


def test_argument_of_wrong_type(tmp_path):
    print("non-integer unit count")
    refused("rppd", with_option(GOOD, "--units", "4.5"), "--units", tmp_path)


# netlist against the drawing

def spice_devices(path):
    """rppd devices of a subcircuit file: [(name, end, end, body, w nm, l nm)]."""
    devices = []
    for name, nets, model, values in instances(path):
        if model == "rppd":
            assert values["m"] == "1" and values["b"] == "0", name
            devices.append((name, nets[0], nets[1], nets[2], nm(values["w"]), nm(values["l"])))
    return devices


def net_at(l2n, layer, point, dbu):
    """Name of the net under a point in nm, or #cluster for a net without a label."""
    net = l2n.probe_net(layer, kdb.DPoint(point.x * dbu, point.y * dbu))
    assert net is not None, f"nothing at {point}"
    return net.name or f"#{net.cluster_id}"


def bodies(layout, cell):
    """Resistor bodies (GatPoly under SalBlock) as boxes, left to right."""
    shapes = region(layout, cell, "GatPoly") & region(layout, cell, "SalBlock")
    boxes = []
    for polygon in shapes.each():
        assert polygon.area() == polygon.bbox().area(), "a body is not a rectangle"
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda item: item.left)


def heads_apart(layout, cell):
    """A flat copy of the cell with the resistor bodies cut out of GatPoly, so each head is a net of its own."""
    copy = layout.dup()
    top = copy.cell(cell.name)
    top.flatten(True)
    poly = top.shapes(copy.layer(*LAYERS["GatPoly"]))
    heads = kdb.Region(poly) - region(copy, top, "SalBlock")
    poly.clear()
    poly.insert(heads)
    return copy, top


def strip_ends(layout, cell):
    """Each body with the nets of its upper and lower head, and the half it belongs to."""
    heads_layout, heads_cell = heads_apart(layout, cell)
    heads, heads_made = trace(heads_layout, heads_cell)
    whole, whole_made = trace(layout, cell)
    found = []
    for body in bodies(layout, cell):
        x = body.center().x
        top = net_at(heads, heads_made["GatPoly"], kdb.Point(x, body.top + HEAD // 2), layout.dbu)
        bottom = net_at(heads, heads_made["GatPoly"], kdb.Point(x, body.bottom - HEAD // 2), layout.dbu)
        chain = labels_at(whole, whole_made["GatPoly"], body.center(), layout.dbu)
        assert chain, f"body at {body} is on a net without a label"
        half = "D" if chain == ("SUB",) else chain[0][0]
        assert half in "ABD" and set(chain) <= {f"{half}1", f"{half}2", "SUB"}, chain
        found.append((body, top, bottom, half))
    return found


def named_like_netlist(ends):
    """Edges of the drawn strips, with inner series nets named as the generator names them.

    Walks each half from its first port, numbering the unlabelled nets it
    meets J<half>1, J<half>2, ... in order."""
    names = {}
    for half in "AB":
        strips = [(top, bottom) for _, top, bottom, letter in ends if letter == half]
        net, used, number = f"{half}1", set(), 0
        while net != f"{half}2":
            step = [index for index, pair in enumerate(strips) if net in pair and index not in used]
            if not step:
                break
            index = step[0]
            used.add(index)
            pair = strips[index]
            net = pair[1] if pair[0] == net else pair[0]
            if net.startswith("#"):
                number += 1
                names[net] = f"J{half}{number}"
                net = names[net]
                strips = [tuple(names.get(item, item) for item in pair) for pair in strips]
    return [(names.get(top, top), names.get(bottom, bottom), body, half) for body, top, bottom, half in ends]


@pytest.mark.parametrize("variant", VARIANTS)
def test_netlist_matches_drawing(tmp_path, variant):
    options = VARIANTS[variant]
    print(f"netlist devices against the drawn bodies of {variant}: W, L, count per half, {options['join']} by net")
    layout, cell, devices = drawn(tmp_path, variant)
    ends = named_like_netlist(strip_ends(layout, cell))

    drawn_edges = Counter((frozenset((top, bottom)), body.width(), body.height()) for top, bottom, body, _ in ends)
    listed_edges = Counter((frozenset((end1, end2)), w, l) for _, end1, end2, _, w, l in devices)
    assert drawn_edges == listed_edges
    assert {body for _, _, _, body, _, _ in devices} == {"SUB"}

    w, l = round(options["w"] * 1000), round(options["l"] * 1000)
    assert {(body.width(), body.height()) for _, _, body, _ in ends} == {(w, l)}
    count = Counter(half for _, _, _, half in ends)
    assert count == Counter({"A": options["pattern"].count("A"), "B": options["pattern"].count("B"),
                             "D": 2 * options["dummies"]})
    for half in "AB":
        edges = [frozenset((top, bottom)) for top, bottom, _, letter in ends if letter == half]
        if options["join"] == "parallel":
            assert set(edges) == {frozenset((f"{half}1", f"{half}2"))}
        else:
            inner = Counter(net for edge in edges for net in edge if net.startswith("J"))
            assert len(edges) == count[half] and set(inner.values()) <= {2}
            assert len(inner) == count[half] - 1
    assert all({top, bottom} == {"SUB"} for top, bottom, _, half in ends if half == "D")


def test_netlist_lines_of_rppd_array_4(tmp_path):
    print("device lines of rppd_array_4 as the kit's xschem symbol writes them")
    cell, circuit = rppd_array(units=4, w=1, l=10, pattern="ABBA", dummies=1, join="series", name="rppd_array_4")
    lines = circuit.spice().splitlines()
    assert ".subckt rppd_array_4 A1 A2 B1 B2 SUB" in lines
    assert "XRA1 A1 JA1 SUB rppd w=1u l=10u m=1 b=0" in lines
    assert "XRA2 A2 JA1 SUB rppd w=1u l=10u m=1 b=0" in lines
    assert "XRD2 SUB SUB SUB rppd w=1u l=10u m=1 b=0" in lines


def test_netlist_check_sees_a_wrong_length(tmp_path):
    print("the netlist check fails when one strip is drawn 5 nm long")
    layout, cell, devices = drawn(tmp_path, "abba_series")
    salblock = layout.layer(*LAYERS["SalBlock"])
    body = bodies(layout, cell)[1]
    cell.shapes(salblock).insert(kdb.Box(body.left, body.top, body.right, body.top + 5))
    ends = named_like_netlist(strip_ends(layout, cell))
    drawn_edges = Counter((frozenset((top, bottom)), item.width(), item.height()) for top, bottom, item, _ in ends)
    assert drawn_edges != Counter((frozenset((end1, end2)), w, l) for _, end1, end2, _, w, l in devices)


# grid

@pytest.mark.parametrize("variant", VARIANTS)
def test_on_grid(tmp_path, variant):
    print(f"every shape of {variant} on the {GRID} nm grid")
    layout, _, _ = drawn(tmp_path, variant)
    check_on_grid(layout)


def test_grid_check_finds_a_shape_off_grid(tmp_path):
    print("the grid check sees a shape 2 nm off")
    layout, cell, _ = drawn(tmp_path, "abba_series")
    cell.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1002, 300))
    assert off_grid(layout)


# wires of the joins

def track_points(layout, cell, ends):
    """Every Metal2 track with its half, the strip centres its vias land on and its labels.

    Returns [(half, track box, [strip centre x], {label: x})]."""
    half_at = [(body, half) for body, _, _, half in ends]
    texts = []
    number, datatype = LAYERS["Metal2.text"]
    for shape in cell.shapes(layout.layer(number, datatype)).each():
        texts.append((shape.text.string, shape.text.trans.disp))
    vias = region(layout, cell, "Via1")
    tracks = []
    for polygon in region(layout, cell, "Metal2").each():
        track = polygon.bbox()
        assert polygon.area() == track.area(), "a track is not a rectangle"
        centres, halves = set(), set()
        for via in vias.interacting(kdb.Region(track)).each():
            x = via.bbox().center().x
            body, half = next((body, half) for body, half in half_at if body.left <= x <= body.right)
            centres.add(body.center().x)
            halves.add(half)
        assert len(halves) == 1, f"track at {track} joins {halves}"
        labels = {name: point.x for name, point in texts if track.contains(point)}
        tracks.append((halves.pop(), track, sorted(centres), labels))
    return tracks


def weighted_length(centres, labels):
    """Track length that the half's current sees, each piece weighted by the square
    of its share of the current; a junction track is fed from one strip."""
    if not labels:
        assert len(centres) == 2
        return centres[1] - centres[0]
    (feed,) = labels.values()
    order = sorted(centres, key=lambda x: abs(x - feed))
    total, previous = 0.0, feed
    for index, x in enumerate(order):
        share = (len(order) - index) / len(order)
        total += abs(x - previous) * share ** 2
        previous = x
    return total


def stub_lengths(layout, cell, ends):
    """Metal1 length out of each active strip's upper and lower head."""
    metal = region(layout, cell, "Metal1")
    found = []
    for body, _, _, half in ends:
        if half == "D":
            continue
        for y in (body.top + HEAD // 2, body.bottom - HEAD // 2):
            piece = metal.interacting(kdb.Region(kdb.Box(body.center().x - 1, y - 1, body.center().x + 1, y + 1)))
            (stub,) = [polygon.bbox() for polygon in piece.each()]
            assert stub.left == body.left and stub.right == body.right
            found.append((half, y > body.top, stub.height()))
    return found


@pytest.mark.parametrize("variant", VARIANTS)
def test_equal_wires(tmp_path, variant):
    options = VARIANTS[variant]
    print(f"wires of the {options['join']} joins of {variant}: stubs, track spans and weighted track length")
    layout, cell, _ = drawn(tmp_path, variant)
    ends = strip_ends(layout, cell)

    # every active strip has the same stub at each end
    stubs = stub_lengths(layout, cell, ends)
    assert len({length for _, upper, length in stubs if upper}) == 1
    assert len({length for _, upper, length in stubs if not upper}) == 1

    # every track spans every active strip
    active = [body for body, _, _, half in ends if half != "D"]
    tracks = track_points(layout, cell, ends)
    for _, track, _, _ in tracks:
        assert track.left <= active[0].left and track.right >= active[-1].right

    # Metal2 per half, plain and weighted by the current it carries
    plain = Counter()
    weighted = Counter()
    for half, track, centres, labels in tracks:
        plain[half] += track.width()
        weighted[half] += weighted_length(centres, labels)
    count = {half: options["pattern"].count(half) for half in "AB"}
    share = {half: count[half] if options["join"] == "series" else 1 / count[half] for half in "AB"}
    print(f"  Metal2 per half {dict(plain)} nm, weighted {dict(weighted)} nm, resistance shares {share}")
    assert weighted["A"] / share["A"] == pytest.approx(weighted["B"] / share["B"], abs=10)
    if options["join"] == "series" and count["A"] == count["B"]:
        assert plain["A"] == plain["B"]


def test_wire_check_sees_a_port_moved(tmp_path):
    print("the wire check fails when A1 is labelled at the wrong end of its track")
    layout, cell, _ = drawn(tmp_path, "abba_series")
    texts = cell.shapes(layout.layer(*LAYERS["Metal2.text"]))
    (shape,) = [shape for shape in texts.each() if shape.text.string == "A1"]
    y = shape.text.trans.disp.y
    texts.erase(shape)
    ends = strip_ends(layout, cell)
    track = next(track for _, track, _, _ in track_points(layout, cell, ends) if track.contains(kdb.Point(track.center().x, y)))
    texts.insert(kdb.Text("A1", kdb.Trans(track.right - 150, y)))
    weighted = Counter()
    for half, _, centres, labels in track_points(layout, cell, ends):
        weighted[half] += weighted_length(centres, labels)
    assert weighted["A"] != pytest.approx(weighted["B"], abs=10)
