# MIM arrays: command line, netlist, grid, centroids and wires

import os
from collections import Counter

import klayout.db as kdb
import pytest

from lizard import spice
from lizard.measure import centroid
from lizard.measure.layout import labels_at, read, region, trace
from lizard.prims.cmim import LONGEST, cmim_array
from lizard.tech import GRID, LAYERS, RULES
from tests.conftest import write
from tests.prims_cli import bad_input_test, drawing_test, folder_test, overwrite_test, refused, with_option
from tests.small import check_on_grid, instances, nm

GOOD = ["--units", "8", "--pattern", "cc", "--w", "5", "--l", "5", "--name", "cmim_array_8cc"]

VARIANTS = {
    "array_8cc": dict(units=8, pattern="cc", w=5, l=5),
    "four_cc": dict(units=4, pattern="cc", w=5, l=5),
    "twelve_cc": dict(units=12, pattern="cc", w=5, l=5),
    "sixteen_cc": dict(units=16, pattern="cc", w=5, l=5),
    "wide_unit": dict(units=8, pattern="cc", w=10, l=4),
    "tall_unit": dict(units=8, pattern="cc", w=3, l=8),
    "no_dummies": dict(units=8, pattern="cc", w=5, l=5, dummies=False),
    "row_abba": dict(units=4, pattern="ABBA", w=5, l=5),
    "row_eight_no_dummies": dict(units=8, pattern="ABBAABBA", w=5, l=5, dummies=False),
    "row_twelve": dict(units=12, pattern="BABABABAAABB", w=5, l=5),
    "minimum": dict(units=8, pattern="cc", w=1.14, l=1.145),
    "minimum_row": dict(units=4, pattern="ABBA", w=1.14, l=1.145),
    "large": dict(units=4, pattern="cc", w=36, l=36),
}

# wiring layers and cuts of the joins
WIRES = ["Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via4", "TopVia1", "Vmim"]


def drawn(folder, variant):
    """Draw a variant into folder and return (layout, top cell, netlist devices)."""
    cell, circuit = cmim_array(name="cmim", **VARIANTS[variant])
    gds = write(cell, circuit, folder)
    layout = read(gds)
    return layout, layout.cell("cmim"), spice_devices(os.path.join(folder, "cmim.spice"))


# command line

test_writes_both_files_within_two_seconds = drawing_test("cmim", GOOD, "cmim_array_8cc", ("TA", "TB"), seconds=2.0)

BAD = [
    ("odd unit count", with_option(GOOD, "--units", "7"), "units: 7 is odd; halves A and B take units/2 each"),
    ("count that cc cannot arrange", with_option(GOOD, "--units", "6"),
     "units: 6 cannot be drawn with pattern 'cc', which places two rows"),
    ("cc count is named", with_option(GOOD, "--units", "10"), "takes a multiple of 4 units (4, 8, 12, ...)"),
    ("too few units", with_option(GOOD, "--units", "0"), "units: 0 must be a whole number of units, 2 or more"),
    ("width under the minimum", with_option(GOOD, "--w", "1.1"),
     "w: 1.1 um is under the MIM minimum width 1.14 um (MIM.a)"),
    ("length under the minimum", with_option(GOOD, "--l", "1.135"),
     "l: 1.135 um is under the MIM minimum width 1.14 um (MIM.a)"),
    ("side over the maximum", with_option(GOOD, "--l", "5000"),
     f"l: 5000.0 um is over the longest MIM side {LONGEST / 1000:g} um"),
    ("area under the minimum", with_option(GOOD, "--w", "1.14", "--l", "1.14"),
     "w, l: a unit of 1.14 um by 1.14 um holds 1.2996 um2, under the MIM minimum area 1.3 um2 per device (MIM.f)"),
    ("area over the maximum", with_option(GOOD, "--w", "80", "--l", "80"),
     "w, l: a unit of 80.0 um by 80.0 um holds 6400 um2, over the MIM maximum area 5625 um2 per device (MIM.g)"),
    ("width off the grid", with_option(GOOD, "--w", "5.002"), "w: 5.002 um is not on the 5 nm grid"),
    ("row that is not common-centroid", with_option(GOOD, "--pattern", "AABBAABB"),
     "pattern: 'AABBAABB' is not common-centroid"),
    ("alternating row", with_option(GOOD, "--pattern", "ABABABAB"), "pattern: 'ABABABAB' is not common-centroid"),
    ("two rows written out", with_option(GOOD, "--pattern", "ABBA/BAAB"),
     "pattern: 'ABBA/BAAB' must be 'cc' or one row of the letters A and B"),
    ("letters other than A and B", with_option(GOOD, "--pattern", "ABCCBAAB"),
     "pattern: 'ABCCBAAB' must be 'cc' or one row of the letters A and B"),
    ("pattern shorter than units", with_option(GOOD, "--pattern", "ABBA"),
     "pattern: 'ABBA' places 4 units, but units is 8"),
    ("unequal halves", with_option(GOOD, "--pattern", "ABBBBBBA"), "pattern: 'ABBBBBBA' gives A 2 units and B 6"),
    ("kit not on this machine", GOOD + ["--kit", "nokit"], "kit: 'nokit' is not on this machine"),
    ("bad cell name", with_option(GOOD, "--name", "cmim-8"), "name:"),
]


test_bad_input_writes_nothing = bad_input_test("cmim", BAD)
test_bad_input_overwrites_nothing = overwrite_test("cmim", GOOD, with_option(GOOD, "--units", "6"))
test_folder_that_cannot_be_written = folder_test("cmim", GOOD)


def test_argument_of_wrong_type(tmp_path):
    print("non-integer unit count")
    refused("cmim", with_option(GOOD, "--units", "8.5"), "--units", tmp_path)


# netlist against the drawing

def spice_devices(path):
    """cap_cmim devices of a subcircuit file: [(name, top, bottom, w nm, l nm)]."""
    devices = []
    for name, nets, model, values in instances(path):
        if model == "cap_cmim":
            assert values["m"] == "1", name
            devices.append((name, nets[0], nets[1], nm(values["w"]), nm(values["l"])))
    return devices


def capacitors(layout, cell):
    """Every drawn MIM with the nets of its top plate and of the Metal5 under it.

    Returns [(top, bottom, width nm, height nm, box)]."""
    l2n, made = trace(layout, cell)
    found = []
    for polygon in region(layout, cell, "MIM").each():
        mim = polygon.bbox()
        assert polygon.area() == mim.area(), f"MIM at {mim} is not a rectangle"
        tops = labels_at(l2n, made["MIM"], mim.center(), layout.dbu)
        bottoms = labels_at(l2n, made["Metal5"], mim.center(), layout.dbu)
        assert len(tops) == 1 and len(bottoms) == 1, f"MIM at {mim}: top {tops}, bottom {bottoms}"
        found.append((tops[0], bottoms[0], mim.width(), mim.height(), mim))
    return found


@pytest.mark.parametrize("variant", VARIANTS)
def test_netlist_matches_drawing(tmp_path, variant):
    options = VARIANTS[variant]
    print(f"netlist devices against the drawn MIMs of {variant}: plates by net, W, L, count per half")
    layout, cell, devices = drawn(tmp_path, variant)
    drawn_caps = Counter((top, bottom, width, height) for top, bottom, width, height, _ in capacitors(layout, cell))
    listed = Counter((top, bottom, w, l) for _, top, bottom, w, l in devices)
    print(f"  drawn {dict(drawn_caps)}")
    assert drawn_caps == listed

    w, l = round(options["w"] * 1000), round(options["l"] * 1000)
    half = options["units"] // 2
    assert listed[("TA", "BA", w, l)] == half
    assert listed[("TB", "BB", w, l)] == half
    dummies = sum(count for (top, _, _, _), count in listed.items() if top == "SH")
    assert (dummies > 0) == options.get("dummies", True)
    assert set(listed) <= {("TA", "BA", w, l), ("TB", "BB", w, l), ("SH", "SH", w, l)}


def test_netlist_lines_of_cmim_array_8cc():
    print("device lines of cmim_array_8cc as the kit's xschem symbol writes them, top plate first")
    _, circuit = cmim_array(units=8, pattern="cc", w=5, l=5, name="cmim_array_8cc")
    lines = circuit.spice().splitlines()
    assert ".subckt cmim_array_8cc TA BA TB BB SH" in lines
    assert "XCA1 TA BA cap_cmim w=5u l=5u m=1" in lines
    assert "XCB4 TB BB cap_cmim w=5u l=5u m=1" in lines
    assert "XCD16 SH SH cap_cmim w=5u l=5u m=1" in lines
    assert len([line for line in lines if line.startswith("XCD")]) == 16
    _, circuit = cmim_array(units=8, pattern="cc", w=5, l=5, dummies=False, name="bare")
    assert ".subckt bare TA BA TB BB" in circuit.spice().splitlines()


def test_netlist_check_sees_a_wrong_length(tmp_path):
    print("the netlist check fails when one MIM is drawn 5 nm long")
    layout, cell, devices = drawn(tmp_path, "array_8cc")
    mim = next(item for top, _, _, _, item in capacitors(layout, cell) if top == "TA")
    cell.shapes(layout.layer(*LAYERS["MIM"])).insert(kdb.Box(mim.left, mim.top, mim.right, mim.top + 5))
    drawn_caps = Counter((top, bottom, width, height) for top, bottom, width, height, _ in capacitors(layout, cell))
    assert drawn_caps != Counter((top, bottom, w, l) for _, top, bottom, w, l in devices)


# grid

@pytest.mark.parametrize("variant", VARIANTS)
def test_on_grid(tmp_path, variant):
    print(f"every shape of {variant} on the {GRID} nm grid")
    layout, _, _ = drawn(tmp_path, variant)
    check_on_grid(layout)


# areas and centroids of the halves

@pytest.mark.parametrize("variant", VARIANTS)
def test_halves_share_area_and_centroid(tmp_path, variant):
    print(f"MIM area and centroid of TA against TB in {variant}")
    cell, circuit = cmim_array(name="cmim", **VARIANTS[variant])
    first, second = centroid.measure(write(cell, circuit, tmp_path), "cmim", ("TA", "TB"), by="mim")
    passed, distance, lines = centroid.compare(first, second)
    print("\n".join(f"  {line}" for line in lines))
    assert passed and distance <= 1.0
    assert first.fingers == second.fingers == VARIANTS[variant]["units"] // 2


def test_centroid_check_sees_a_unit_moved(tmp_path):
    print("the centroid check fails when one unit of A is 5 nm wider on one side")
    layout, cell, _ = drawn(tmp_path, "array_8cc")
    mim = next(item for top, _, _, _, item in capacitors(layout, cell) if top == "TA")
    cell.shapes(layout.layer(*LAYERS["MIM"])).insert(kdb.Box(mim.right, mim.bottom, mim.right + 5, mim.top))
    path = str(tmp_path / "moved.gds")
    layout.write(path)
    first, second = centroid.measure(path, "cmim", ("TA", "TB"), by="mim")
    assert not centroid.compare(first, second)[0]


# wires of the joins

def wiring(layout, cell):
    """The drawn wire of each port net outside the unit plates.

    Returns {net: (pieces, cuts)}, where pieces counts (layer, width, height,
    area) of every merged polygon of the net on a wiring layer, with the
    Metal5 plates (MIM grown by MIM.c) cut out, and cuts counts the vias
    under its Metal4 (Via4) or its TopMetal1 (TopVia1, Vmim)."""
    l2n, made = trace(layout, cell)
    plates = region(layout, cell, "MIM").sized(RULES["MIM.c"])
    texts = {}
    number, datatype = LAYERS["Metal4.text"]
    for shape in cell.shapes(layout.layer(number, datatype)).each():
        texts[shape.text.string] = shape.text.trans.disp
    cut_layers = {}
    for name in CUTS:
        cut_layers[name] = region(layout, cell, name)
    found = {}
    for net_name in ("TA", "BA", "TB", "BB"):
        net = l2n.probe_net(made["Metal4"], kdb.DPoint(texts[net_name].x * layout.dbu, texts[net_name].y * layout.dbu))
        assert net is not None, f"no Metal4 under the label {net_name}"
        pieces = Counter()
        for name in WIRES:
            shapes = (l2n.shapes_of_net(net, made[name], True) - plates).merged()
            for polygon in shapes.each():
                box = polygon.bbox()
                pieces[name, box.width(), box.height(), polygon.area()] += 1
        cuts = Counter()
        for name, shapes in cut_layers.items():
            above = l2n.shapes_of_net(net, made["Metal4" if name == "Via4" else "TopMetal1"], True)
            cuts[name] = shapes.interacting(above).count()
        found[net_name] = (pieces, cuts)
    return found


def length(pieces):
    """Total wire length of the pieces: the long side of each."""
    return sum(max(width, height) * count for (_, width, height, _), count in pieces.items())


@pytest.mark.parametrize("variant", VARIANTS)
def test_equal_wires(tmp_path, variant):
    print(f"wires of the top and bottom joins of {variant}, A against B")
    layout, cell, _ = drawn(tmp_path, variant)
    found = wiring(layout, cell)
    for first, second in (("TA", "TB"), ("BA", "BB")):
        (pieces_a, cuts_a), (pieces_b, cuts_b) = found[first], found[second]
        print(f"  {first}: {length(pieces_a) / 1000:.3f} um in {sum(pieces_a.values())} pieces, cuts {dict(cuts_a)}; "
              f"{second}: {length(pieces_b) / 1000:.3f} um in {sum(pieces_b.values())} pieces, cuts {dict(cuts_b)}")
        assert pieces_a == pieces_b
        assert cuts_a == cuts_b
        assert length(pieces_a) > 0


def test_wire_check_sees_a_wider_stub(tmp_path):
    print("the wire check fails when one Metal5 stub of BA is drawn 5 nm wider")
    layout, cell, _ = drawn(tmp_path, "array_8cc")
    l2n, made = trace(layout, cell)
    stubs = region(layout, cell, "Metal5") - region(layout, cell, "MIM").sized(RULES["MIM.c"])
    stub = next(polygon.bbox() for polygon in stubs.each()
                if "BA" in labels_at(l2n, made["Metal5"], polygon.bbox().center(), layout.dbu))
    cell.shapes(layout.layer(*LAYERS["Metal5"])).insert(kdb.Box(stub.right, stub.bottom, stub.right + 5, stub.top))
    found = wiring(layout, cell)
    assert found["BA"][0] != found["BB"][0]
    assert found["TA"] == found["TB"]


# the kit's model of one unit

def test_unit_capacitance_at_tt(tmp_path):
    print("capacitance of one 5 um by 5 um cap_cmim at tt from the kit's model")
    models = os.path.join(spice.kit(), "models")
    deck = "\n".join([
        "* one cap_cmim unit at tt",
        f".lib {models}/cornerCAP.lib cap_typ",
        "XC1 top 0 cap_cmim w=5u l=5u m=1",
        "V1 top 0 dc 0 ac 1",
        ".control",
        "ac lin 1 1e6 1e6",
        "let unit_ff = abs(imag(i(v1))) / (2 * pi * 1e6) * 1e15",
        "echo unit_ff = $&unit_ff",
        ".endc",
        ".end",
    ])
    output = spice.simulate(str(tmp_path), "unit.sp", deck + "\n")
    unit = spice.figures(output, ["unit_ff"])["unit_ff"]
    print(f"  {unit:.2f} fF")

    # 1.5 fF/um2 over the area and 40 aF/um along the edge, as the xschem symbol estimates
    assert unit == pytest.approx(25 * 1.5 + 20 * 0.04, rel=1e-3)
