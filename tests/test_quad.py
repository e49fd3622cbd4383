# Switch quads: command line, netlist, grid, centroids and wires

import os
from collections import Counter

import klayout.db as kdb
import pytest

from lizard.device import TRACK
from lizard.measure import centroid
from lizard.measure.layout import find_cell, gate_terminals, gates_by_net, labels_at, read, trace
from lizard.prims.quad import CROSS, switch_quad
from lizard.tech import GRID, LAYERS
from tests.conftest import write
from tests.prims_cli import bad_input_test, drawing_test, folder_test, overwrite_test, with_option
from tests.small import check_on_grid, mos_lines

GOOD = ["--w", "2.5", "--l", "0.13", "--nf", "4", "--dummies", "2", "--name", "switch_quad"]

VARIANTS = {
    "switch_quad": dict(w=2.5, l=0.13, nf=4, dummies=2),
    "w1_nf2": dict(w=1, l=0.13, nf=2, dummies=2),
    "w2_nf8": dict(w=2, l=0.13, nf=8, dummies=2),
    "w5_nf2": dict(w=5, l=0.13, nf=2, dummies=2),
    "l200": dict(w=2.5, l=0.2, nf=4, dummies=2),
    "dummies0": dict(w=2.5, l=0.13, nf=4, dummies=0),
    "dummies1": dict(w=1, l=0.13, nf=2, dummies=1),
    "narrowest": dict(w=0.3, l=0.13, nf=2, dummies=1),
    "long": dict(w=1.5, l=1, nf=6, dummies=3),
}

METALS = ["Metal1", "Metal2", "Metal3"]

# nets swapped by the mirror about the vertical axis and by the one about the horizontal axis
ACROSS = {"LOP": "LON", "LON": "LOP", "IFP": "IFN", "IFN": "IFP"}
UPDOWN = {"LOP": "LON", "LON": "LOP", "RFP": "RFN", "RFN": "RFP"}

CROSSOVER_LAYERS = {LAYERS[name] for name in ("Metal2", "Via2", "Metal3")}


def drawn(folder, variant):
    cell, circuit = switch_quad(name="quad", **VARIANTS[variant])
    return write(cell, circuit, folder)


# command line

test_writes_both_files_within_two_seconds = drawing_test("quad", GOOD, "switch_quad", ("LOP", "LON"), seconds=2.0)

EVEN = "must be an even number of fingers, 2 or more, so that each switch begins and ends on an RF diffusion"

BAD = [
    ("odd nf", with_option(GOOD, "--nf", "3"), f"nf: 3 {EVEN}"),
    ("zero nf", with_option(GOOD, "--nf", "0"), f"nf: 0 {EVEN}"),
    ("length under the minimum", with_option(GOOD, "--l", "0.12"),
     "l: 0.12 um is under the minimum length 0.13 um of sg13_lv_nmos (Gat.a1)"),
    ("length off the 10 nm step", with_option(GOOD, "--l", "0.135"), "l: 0.135 um must be a multiple of 10 nm"),
    ("width under the contacted minimum", with_option(GOOD, "--w", "0.25"),
     "w: 0.25 um is under the minimum finger width 0.3 um (one contact with its Activ enclosure"),
    ("negative dummies", with_option(GOOD, "--dummies", "-1"),
     "dummies: -1 must be a whole number of fingers, 0 or more"),
    ("kit not on this machine", GOOD + ["--kit", "nokit"], "kit: 'nokit' is not on this machine"),
]


test_bad_input_writes_nothing = bad_input_test("quad", BAD)
test_bad_input_overwrites_nothing = overwrite_test("quad", GOOD, with_option(GOOD, "--nf", "3"))
test_folder_that_cannot_be_written = folder_test("quad", GOOD)


# netlist against the drawing

def spice_devices(path):
    """MOS lines of a subcircuit file: (gate, {diffusion nets}) -> (name, w nm, l nm, ng)."""
    devices = {}
    for name, nets, model, w, l, ng in mos_lines(path):
        assert model == "sg13_lv_nmos" and nets[3] == "B"
        devices[nets[1], frozenset((nets[0], nets[2]))] = (name, w, l, ng)
    return devices


def drawn_devices(gds, name):
    """Drawn gates grouped by gate net and the nets of the diffusions on each side."""
    layout = read(gds)
    groups = {}
    for polygon, gate, sides in gate_terminals(layout, find_cell(layout, name)):
        box = polygon.bbox()
        assert len(gate) == 1 and all(len(side) == 1 for side in sides), (box, gate, sides)
        key = (gate[0], frozenset(side[0] for side in sides))
        groups.setdefault(key, []).append(box)
    return groups


@pytest.mark.parametrize("variant", VARIANTS)
def test_netlist_matches_drawing(tmp_path, variant):
    print(f"netlist W, L and fingers against the drawn gates of the {variant} quad, by gate and diffusion nets")
    gds = drawn(tmp_path, variant)
    options = VARIANTS[variant]
    netlist = spice_devices(os.path.join(tmp_path, "quad.spice"))
    groups = drawn_devices(gds, "quad")
    switches = {("LOP", frozenset(("IFP", "RFP"))): "XM1", ("LOP", frozenset(("IFN", "RFN"))): "XM2",
                ("LON", frozenset(("IFN", "RFP"))): "XM3", ("LON", frozenset(("IFP", "RFN"))): "XM4"}
    dummies = {("B", frozenset(["RFP"])): "XMDUMP", ("B", frozenset(["RFN"])): "XMDUMN"}
    expected = {**switches, **(dummies if options["dummies"] else {})}
    assert {key: line[0] for key, line in netlist.items()} == expected
    assert set(groups) == set(expected)
    for key, (name, w, l, ng) in netlist.items():
        boxes = groups[key]
        print(f"  {name}: gate {key[0]}, diffusions {'/'.join(sorted(key[1]))}, {ng} fingers, w={w} l={l} nm")
        assert ng == len(boxes)
        assert {box.width() for box in boxes} == {l}
        assert sum(box.height() for box in boxes) == w
        if name.startswith("XMDUM"):
            assert ng == 2 * options["dummies"]
        else:
            assert ng == options["nf"] and w == round(options["w"] * 1000) * options["nf"]


# grid

@pytest.mark.parametrize("variant", VARIANTS)
def test_on_grid(tmp_path, variant):
    print(f"every shape of the {variant} quad on the {GRID} nm grid")
    layout = read(drawn(tmp_path, variant))
    check_on_grid(layout)


# symmetry

def asymmetric(layout, cell):
    """Layers whose shapes, outside the LO crossover, differ from their mirror image about either centre line."""
    lop = next(shape.text for shape in cell.shapes(layout.layer(*LAYERS["Metal2.text"])).each()
               if shape.is_text() and shape.text.string == "LOP")
    reach = lop.trans.disp.y + TRACK // 2
    crossover = kdb.Region(kdb.Box(-CROSS - TRACK // 2, -reach, CROSS + TRACK // 2, reach))
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25:
            continue
        shapes = kdb.Region(cell.shapes(index))
        for mirror in (kdb.Trans.M90, kdb.Trans.M0):
            differ = shapes ^ shapes.transformed(kdb.Trans(mirror, 0, 0))
            if (info.layer, info.datatype) in CROSSOVER_LAYERS:
                differ -= crossover
            if not differ.is_empty():
                found.append((info.to_s(), differ.bbox()))
    return found


@pytest.mark.parametrize("variant", VARIANTS)
def test_mirror_symmetric_but_the_crossover(tmp_path, variant):
    print(f"every shape of the {variant} quad but the LO crossover is mirrored about both centre lines")
    layout = read(drawn(tmp_path, variant))
    cell = find_cell(layout, "quad")
    cell.flatten(True)
    assert asymmetric(layout, cell) == []


def test_symmetry_check_sees_a_via_moved(tmp_path):
    print("the symmetry check sees one Via1 moved 5 nm")
    layout = read(drawn(tmp_path, "switch_quad"))
    cell = find_cell(layout, "quad")
    cell.flatten(True)
    via = next(iter(cell.shapes(layout.layer(*LAYERS["Via1"])).each()))
    via.transform(kdb.Trans(0, 5))
    assert [layer for layer, _ in asymmetric(layout, cell)] == ["19/0", "19/0"]


# centroids

@pytest.mark.parametrize("variant", VARIANTS)
def test_lo_gates_share_centroid(tmp_path, variant):
    print(f"LOP and LON gate area and centroid of the {variant} quad")
    gds = drawn(tmp_path, variant)
    first, second = centroid.measure(gds, "quad", ("LOP", "LON"), by="gate")
    passed, apart, lines = centroid.compare(first, second)
    print("\n".join(f"  {line}" for line in lines))
    assert passed and apart == 0.0
    assert first.fingers == second.fingers == 2 * VARIANTS[variant]["nf"]


def moved_copy(gds, folder, fingers):
    """A flat copy of the quad with the first `fingers` LOP gate fingers (in x order) moved 5 nm right."""
    layout = read(gds)
    cell = find_cell(layout, "quad")
    cell.flatten(True)
    gates = sorted(gates_by_net(layout, cell)["LOP"], key=lambda polygon: polygon.bbox().center().x)
    poly = layout.layer(*LAYERS["GatPoly"])
    moved = 0
    for gate in gates[:fingers]:
        inside = gate.bbox()
        finger = [shape for shape in cell.shapes(poly).each()
                  if shape.bbox().contains(inside.p1) and shape.bbox().contains(inside.p2)
                  and shape.bbox().width() == inside.width()]
        assert len(finger) == 1
        finger[0].transform(kdb.Trans(5, 0))
        moved += 1
    path = os.path.join(folder, "moved.gds")
    layout.write(path)
    return path, moved


def moved_apart(tmp_path, variant, order, fingers):
    """Move the first LOP fingers of a drawn quad 5 nm and measure it; returns (passed, distance)."""
    path, moved = moved_copy(drawn(tmp_path, variant), tmp_path, fingers)
    assert moved == fingers
    first, second = centroid.measure(path, "quad", order, by="gate")
    passed, apart, lines = centroid.compare(first, second)
    print("\n".join(f"  {line}" for line in lines))
    return passed, apart


ORDERS = pytest.mark.parametrize("order", [("LOP", "LON"), ("LON", "LOP")], ids=["LOP first", "LON first"])

# the fingers of one LOP switch in every variant, and every LOP finger in two
MOVES = ([(variant, "one LOP switch") for variant in VARIANTS]
         + [(variant, "every LOP finger") for variant in ("switch_quad", "w1_nf2")])


@ORDERS
@pytest.mark.parametrize("variant, move", MOVES)
def test_moved_fingers_fail(tmp_path, variant, move, order):
    nf = VARIANTS[variant]["nf"]
    fingers = nf if move == "one LOP switch" else 2 * nf
    print(f"the {variant} quad with {move} ({fingers} fingers) moved 5 nm fails, {order[0]} first")
    passed, apart = moved_apart(tmp_path, variant, order, fingers)
    assert apart == pytest.approx(5 * fingers / (2 * nf))
    assert not passed


# One finger moved 5 nm shifts the LOP centroid by 5/(2 nf) nm, which at nf = 4 is under the
# measurement's 1 nm tolerance, so the centroid check cannot see it there.
@ORDERS
@pytest.mark.parametrize("variant", [
    pytest.param("switch_quad", marks=pytest.mark.xfail(strict=True, reason="known miss: one finger moved 5 nm "
                                                        "moves the centroid 0.625 nm, under the 1 nm tolerance")),
    "w1_nf2"])
def test_moved_finger_fails(tmp_path, variant, order):
    nf = VARIANTS[variant]["nf"]
    print(f"the {variant} quad with one LOP gate finger moved 5 nm fails, {order[0]} first")
    passed, apart = moved_apart(tmp_path, variant, order, 1)
    assert apart == pytest.approx(5 / (2 * nf))
    assert not passed


# wires

def wiring(gds, name):
    """Per net: summed long side of its drawn boxes on each metal, and its footprint on each metal."""
    layout = read(gds)
    cell = find_cell(layout, name)
    cell.flatten(True)
    l2n, made = trace(layout, cell)
    lengths = Counter()
    footprints = {}
    for metal in METALS:
        for shape in cell.shapes(layout.layer(*LAYERS[metal])).each():
            box = shape.bbox()
            if shape.is_polygon():
                assert shape.polygon.area() == box.area(), f"{metal} shape at {box} is not a rectangle"
            nets = labels_at(l2n, made[metal], box.center(), layout.dbu)
            assert len(nets) == 1, (metal, box, nets)
            lengths[nets[0], metal] += max(box.width(), box.height())
            footprints.setdefault((nets[0], metal), kdb.Region()).insert(box)
    return lengths, {key: region.merged() for key, region in footprints.items()}


def crossings(footprints, net):
    """Overlap area of the net's metal with each other net's metal on another layer, nm2."""
    found = Counter()
    for (mine, layer), shapes in footprints.items():
        if mine != net:
            continue
        for (other, other_layer), other_shapes in footprints.items():
            if other != net and other_layer != layer:
                found[other] += (shapes & other_shapes).area()
    return found


@pytest.mark.parametrize("variant", VARIANTS)
def test_equal_wires(tmp_path, variant):
    print(f"equal metal lengths and crossings of LOP/LON, RFP/RFN and IFP/IFN in the {variant} quad")
    lengths, footprints = wiring(drawn(tmp_path, variant), "quad")
    for first, second, swap in (("LOP", "LON", ACROSS), ("RFP", "RFN", UPDOWN), ("IFP", "IFN", ACROSS)):
        mine = [lengths[first, metal] for metal in METALS]
        theirs = [lengths[second, metal] for metal in METALS]
        print(f"  {first} {mine} nm, {second} {theirs} nm on {', '.join(METALS)}")
        assert sum(mine) == sum(theirs) > 0
        assert mine[0] == theirs[0]
        if first != "LOP":
            assert mine == theirs
        crossed = crossings(footprints, first)
        mirrored = crossings(footprints, second)
        print(f"  {first} crosses {dict(crossed)}, {second} crosses {dict(mirrored)} (nm2)")
        for other, area in crossed.items():
            if other != second:
                assert mirrored[swap.get(other, other)] == area
        assert sum(crossed.values()) == sum(mirrored.values())


def test_lo_crossover_lengths(tmp_path):
    print("the Metal3 of LOP is as long as the Metal2 that LON has beyond LOP, and LON has no Metal3")
    lengths, _ = wiring(drawn(tmp_path, "switch_quad"), "quad")
    assert lengths["LON", "Metal3"] == 0
    assert lengths["LOP", "Metal3"] == lengths["LON", "Metal2"] - lengths["LOP", "Metal2"] > 0


def test_wire_check_sees_a_longer_track(tmp_path):
    print("the wire check sees an LO track 100 nm longer on one side")
    gds = drawn(tmp_path, "switch_quad")
    layout = read(gds)
    cell = find_cell(layout, "quad")
    cell.flatten(True)
    l2n, made = trace(layout, cell)
    metal2 = layout.layer(*LAYERS["Metal2"])
    tracks = [shape for shape in cell.shapes(metal2).each()
              if labels_at(l2n, made["Metal2"], shape.bbox().center(), layout.dbu) == ("LOP",)
              and shape.bbox().width() > shape.bbox().height()]
    longest = max(tracks, key=lambda shape: shape.bbox().width())
    box = longest.bbox()
    cell.shapes(metal2).erase(longest)
    cell.shapes(metal2).insert(kdb.Box(box.left - 100, box.bottom, box.right, box.top))
    path = os.path.join(tmp_path, "longer.gds")
    layout.write(path)
    lengths, _ = wiring(path, "quad")
    total = {net: sum(lengths[net, metal] for metal in METALS) for net in ("LOP", "LON")}
    assert total["LOP"] == total["LON"] + 100
