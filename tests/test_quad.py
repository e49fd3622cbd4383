# Switch quads: command line, netlist, dummy ties, grid, centroids and wires

import hashlib
import os
from collections import Counter

import klayout.db as kdb
import pytest

from lizard.device import TRACK
from lizard.measure import centroid
from lizard.measure.layout import find_cell, gate_terminals, gates_by_net, labels_at, read, region, trace
from lizard.prims import PrimError
from lizard.prims.quad import CROSS, switch_quad
from lizard.tech import GRID, LAYERS, RULES
from tests.conftest import ROOT, write
from tests.prims_cli import bad_input_test, drawing_test, folder_test, overwrite_test, run, with_option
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
    "vss": dict(w=2.5, l=0.13, nf=4, dummies=2, dummy_tie="vss"),
    "vss_dummies1": dict(w=1, l=0.13, nf=2, dummies=1, dummy_tie="vss"),
    "vss_l200": dict(w=5, l=0.2, nf=2, dummies=3, dummy_tie="vss"),
    "none": dict(w=2.5, l=0.13, nf=4, dummy_tie="none"),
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
    ("unknown dummy tie", GOOD + ["--dummy-tie", "gnd"], "dummy_tie: 'gnd' is not a tie; use one of rf, vss, none"),
    ("dummies with no dummy tie", GOOD + ["--dummy-tie", "none"],
     "dummies: 2 dummy fingers cannot be drawn with dummy_tie 'none'"),
]


test_bad_input_writes_nothing = bad_input_test("quad", BAD)
test_bad_input_overwrites_nothing = overwrite_test("quad", GOOD, with_option(GOOD, "--nf", "3"))
test_folder_that_cannot_be_written = folder_test("quad", GOOD)

VSS = with_option(GOOD, "--name", "switch_quad_vss") + ["--dummy-tie", "vss"]
NONE = ["--w", "2.5", "--l", "0.13", "--nf", "4", "--dummy-tie", "none", "--name", "quad_none"]

test_vss_writes_both_files = drawing_test("quad", VSS, "switch_quad_vss", ("LOP", "LON"))
test_none_without_dummies_writes_both_files = drawing_test("quad", NONE, "quad_none", ("LOP", "LON"))


def test_help_offers_every_tie(tmp_path):
    print("quad --help lists the three dummy ties, each with a few words")
    result = run("quad", ["--help"], tmp_path)
    assert result.returncode == 0, result.stderr
    words = " ".join(result.stdout.split())
    print(f"  {words[words.index('--dummy-tie {'):]}")
    assert "--dummy-tie {rf,vss,none}" in words
    for text in ("rf, the RF net of their row (default)", "vss, every terminal on B, on Activ apart from the switches",
                 "none, no dummies"):
        assert text in words


@pytest.mark.parametrize("options, message", [
    (dict(dummy_tie="gnd"), "dummy_tie: 'gnd' is not a tie"),
    (dict(dummy_tie="RF"), "dummy_tie: 'RF' is not a tie"),
    (dict(dummies=1, dummy_tie="none"), "dummies: 1 dummy fingers cannot be drawn with dummy_tie 'none'"),
], ids=["unknown tie", "tie in capitals", "dummies with none"])
def test_tie_refusals_name_the_argument(options, message):
    print(f"switch_quad({options}) is refused")
    with pytest.raises(PrimError) as error:
        switch_quad(name="quad", **options)
    print(f"  {error.value}")
    assert str(error.value).startswith(message)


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
    tie = options.get("dummy_tie", "rf")
    netlist = spice_devices(os.path.join(tmp_path, "quad.spice"))
    groups = drawn_devices(gds, "quad")
    switches = {("LOP", frozenset(("IFP", "RFP"))): "XM1", ("LOP", frozenset(("IFN", "RFN"))): "XM2",
                ("LON", frozenset(("IFN", "RFP"))): "XM3", ("LON", frozenset(("IFP", "RFN"))): "XM4"}
    dummies = {("B", frozenset(["RFP"])): "XMDUMP", ("B", frozenset(["RFN"])): "XMDUMN"}
    if tie == "vss":
        dummies = {("B", frozenset(["B"])): "XMDUM"}
    expected = {**switches, **(dummies if options.get("dummies") else {})}
    assert {key: line[0] for key, line in netlist.items()} == expected
    assert set(groups) == set(expected)
    for key, (name, w, l, ng) in netlist.items():
        boxes = groups[key]
        print(f"  {name}: gate {key[0]}, diffusions {'/'.join(sorted(key[1]))}, {ng} fingers, w={w} l={l} nm")
        assert ng == len(boxes)
        assert {box.width() for box in boxes} == {l}
        assert sum(box.height() for box in boxes) == w
        if name.startswith("XMDUM"):
            assert ng == (4 if tie == "vss" else 2) * options["dummies"]
        else:
            assert ng == options["nf"] and w == round(options["w"] * 1000) * options["nf"]


# dummy ties

# every merged layer and label of the signed-off switch_quad, drawn before the dummy tie existed
SIGNED_OFF = "6bbecd6fd19e79f715f6956c3aa78c065a869464675f9afde408a5e487df3848"


def fingerprint(gds, name="quad"):
    """sha256 over the integer points of every merged layer and every label of the flattened cell."""
    layout = read(gds)
    cell = find_cell(layout, name)
    cell.flatten(True)
    digest = hashlib.sha256()
    for index in sorted(layout.layer_indexes(), key=lambda index: (layout.get_info(index).layer,
                                                                     layout.get_info(index).datatype)):
        shapes = cell.shapes(index)
        polygons = sorted([[(point.x, point.y) for point in polygon.each_point_hull()]]
                          + [[(point.x, point.y) for point in polygon.each_point_hole(hole)]
                             for hole in range(polygon.holes())]
                          for polygon in kdb.Region(shapes).merged().each())
        texts = sorted((shape.text.string, shape.text.x, shape.text.y) for shape in shapes.each() if shape.is_text())
        info = layout.get_info(index)
        digest.update(f"{info.layer}/{info.datatype} {polygons} {texts}\n".encode())
    return digest.hexdigest()


def gates_and_activ(gds):
    """Dummy gates (gate on B) as [(box, diffusion nets)], the switches' gates, and the merged Activ."""
    layout = read(gds)
    cell = find_cell(layout, "quad")
    dummies, switches = [], kdb.Region()
    for polygon, gate, sides in gate_terminals(layout, cell):
        if gate == ("B",):
            dummies.append((polygon.bbox(), {net for side in sides for net in side}))
        else:
            switches.insert(polygon)
    return dummies, switches, region(layout, cell, "Activ")


@pytest.mark.parametrize("options", [dict(), dict(dummy_tie="rf"), dict(dummies=2, dummy_tie="rf")],
                         ids=["defaults", "tie rf", "dummies 2 tie rf"])
def test_rf_tie_unchanged(tmp_path, options):
    print(f"switch_quad({options}) draws the signed-off switch_quad shape for shape")
    cell, circuit = switch_quad(name="quad", **options)
    assert fingerprint(write(cell, circuit, tmp_path)) == SIGNED_OFF


def test_rf_tie_puts_dummies_on_their_row(tmp_path):
    print("with the tie rf, the dummies of each row share its Activ and stand on its RF net")
    dummies, switches, activ = gates_and_activ(drawn(tmp_path, "switch_quad"))
    assert len(dummies) == 8
    for box, nets in dummies:
        assert nets == {"RFP" if box.center().y > 0 else "RFN"}, (box, nets)
        island = activ.interacting(kdb.Region(box))
        assert not island.interacting(switches).is_empty(), box


@pytest.mark.parametrize("variant", [name for name, options in VARIANTS.items()
                                     if options.get("dummy_tie") == "vss"])
def test_vss_tie_keeps_dummies_off_the_rf_nets(tmp_path, variant):
    print(f"with the tie vss, every dummy diffusion of the {variant} quad is on B, on Activ at least "
          f"{RULES['Act.b']} nm from the switches'")
    dummies, switches, activ = gates_and_activ(drawn(tmp_path, variant))
    assert len(dummies) == 4 * VARIANTS[variant]["dummies"]
    assert all(nets == {"B"} for _, nets in dummies), dummies
    islands = activ.interacting(kdb.Region([box for box, _ in dummies]))
    rows = activ.interacting(switches)
    assert (islands & rows).is_empty()
    assert islands.separation_check(rows, RULES["Act.b"]).is_empty()
    print(f"  {islands.count()} dummy islands, {rows.count()} switch rows")
    assert islands.count() == 4 and rows.count() == 2


def test_none_tie_draws_no_dummy(tmp_path):
    print("with the tie none, no gate is on B and the quad is the one drawn with no dummies")
    dummies, switches, _ = gates_and_activ(drawn(tmp_path, "none"))
    assert dummies == [] and switches.count() == 4 * VARIANTS["none"]["nf"]
    none = fingerprint(drawn(tmp_path, "none"))
    cell, circuit = switch_quad(name="quad", **dict(VARIANTS["none"], dummies=0, dummy_tie="rf"))
    assert fingerprint(write(cell, circuit, tmp_path)) == none


def test_block_bench_is_the_quad_bench():
    print("benches/quad_block.sp is benches/quad.sp with switch_quad_vss_8 for switch_quad")
    quad = open(os.path.join(ROOT, "benches", "quad.sp")).read()
    expected = quad.replace("switch_quad", "switch_quad_vss_8").replace("* quad bench", "* quad_block bench", 1)
    assert open(os.path.join(ROOT, "benches", "quad_block.sp")).read() == expected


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
