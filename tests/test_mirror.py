# Drawn mirrors: bad inputs, netlist, grid, ratio and timing

import os

import pytest

from lizard.measure.layout import find_cell, gates_by_drain, gates_by_net, read
from lizard.prims.base import PrimError
from lizard.prims.mirror import check_mirror, mirror, spread
from lizard.tech import GRID
from tests.conftest import write
from tests.prims_cli import bad_input_test, drawing_test, folder_test, overwrite_test, with_option
from tests.small import check_on_grid, mos_lines

GOOD = ["--ratio", "1:4", "--dev", "sg13_lv_pmos", "--w", "8", "--l", "2", "--nf", "2", "--dummies", "2",
        "--name", "mirror_pmos_1_4"]

VARIANTS = {
    "pmos_1_4": dict(ratio=(1, 4), dev="sg13_lv_pmos", w=8, l=2, nf=2),
    "nmos_1_1": dict(ratio=(1, 1), dev="sg13_lv_nmos", w=2, l=0.5, nf=4),
    "nmos_1_2": dict(ratio=(1, 2), dev="sg13_lv_nmos", w=2, l=1, nf=2),
    "pmos_2_3": dict(ratio=(2, 3), dev="sg13_lv_pmos", w=4, l=1, nf=2),
    "pmos_1_4_2": dict(ratio=(1, 4, 2), dev="sg13_lv_pmos", w=4, l=0.5, nf=2, diode=False),
    "short": dict(ratio=(1, 2), dev="sg13_lv_nmos", w=1, l=0.13, nf=2),
    "long": dict(ratio=(1, 4), dev="sg13_lv_nmos", w=1, l=4, nf=2),
    "nmos_1_3": dict(ratio=(1, 3), dev="sg13_lv_nmos", w=2, l=0.5, nf=4),
    "pmos_1_1": dict(ratio=(1, 1), dev="sg13_lv_pmos", w=2, l=0.5, nf=4),
    "nmos_1_3_1": dict(ratio=(1, 3, 1), dev="sg13_lv_nmos", w=1, l=0.3, nf=4, dummies=0, diode=False),
    "no_dummies": dict(ratio=(1, 2), dev="sg13_lv_nmos", w=1, l=0.2, nf=2, dummies=0),
}


test_writes_both_files_within_two_seconds = drawing_test("mirror", GOOD, "mirror_pmos_1_4", ("DR", "D1"), seconds=2.0)

UNCENTRED = ("ratio: 1:3 has two odd unit counts, so no one-row palindrome centres it, and two rows need each "
             "unit split into two halves of whole finger pairs, which takes nf a multiple of 4 (nf is 2)")

BAD = [
    ("one count", with_option(GOOD, "--ratio", "4"), "ratio: '4' must hold at least two unit counts"),
    ("zero count", with_option(GOOD, "--ratio", "1:0"), "ratio: 0 in 1:0 is under 1"),
    ("negative count", with_option(GOOD, "--ratio", "1:-2"), "ratio: -2 in 1:-2 is under 1"),
    ("fractional count", with_option(GOOD, "--ratio", "1:2.5"), "ratio: '2.5' in 1:2.5 is not a whole number"),
    ("count not a number", with_option(GOOD, "--ratio", "1:x"), "ratio: 'x' in 1:x is not a whole number"),
    ("ratio that cannot be centred", with_option(GOOD, "--ratio", "1:3"), UNCENTRED),
    ("unknown device", with_option(GOOD, "--dev", "sg13_lv_nfet"), "dev: unknown device 'sg13_lv_nfet'"),
    ("kit not on this machine", GOOD + ["--kit", "nokit"], "kit: 'nokit' is not on this machine"),
    ("length under the minimum", with_option(GOOD, "--l", "0.12"), "l: 0.12 um is under the minimum length 0.13 um"),
    ("length off the 10 nm step", with_option(GOOD, "--l", "0.135"), "l: 0.135 um must be a multiple of 10 nm"),
    ("width under the contacted minimum", with_option(GOOD, "--w", "0.25"),
     "w: 0.25 um is under the minimum finger width 0.3 um"),
    ("odd nf", with_option(GOOD, "--nf", "3"), "nf: 3 must be an even number of fingers"),
    ("negative dummies", with_option(GOOD, "--dummies", "-1"), "dummies: -1 must be a whole number of fingers"),
]


test_bad_input_writes_nothing = bad_input_test("mirror", BAD)
test_bad_input_overwrites_nothing = overwrite_test("mirror", GOOD, with_option(GOOD, "--nf", "3"))
test_folder_that_cannot_be_written = folder_test("mirror", GOOD)


@pytest.mark.parametrize("ratio, nf, words", [((1, 3), 6, "two odd unit counts"),
                                              ((1, 1, 1), 2, "three odd unit counts"),
                                              ((3, 5), 10, "two odd unit counts")])
def test_refused_ratio_says_why(ratio, nf, words):
    text = ":".join(map(str, ratio))
    print(f"ratio {text} with nf={nf} is refused with the reason")
    with pytest.raises(PrimError) as error:
        mirror(ratio=ratio, nf=nf)
    message = str(error.value)
    assert message.startswith(f"ratio: {text} has {words}")
    assert "no one-row palindrome centres it" in message
    assert f"nf a multiple of 4 (nf is {nf})" in message


def test_placement_order():
    print("units spread evenly, one row a palindrome with the odd device in the centre")
    assert spread([1, 4]) == [1, 1, 0, 1, 1]
    assert spread([1, 4, 2]) == [1, 2, 1, 0, 1, 2, 1]
    assert spread([2, 3]) == [1, 0, 1, 0, 1]
    assert spread([1, 1], rows=2) == [0, 1]
    for counts in ([1, 2], [2, 2], [1, 2, 2], [4, 6, 1], [3, 4, 8]):
        order = spread(counts)
        assert order == order[::-1]
        assert [order.count(index) for index in range(len(counts))] == counts
    print("two rows when two counts are odd and nf is a multiple of 4")
    assert check_mirror((1, 3), "sg13_lv_nmos", 1, 0.13, 4, 2, True).rows == 2
    assert check_mirror((1, 4), "sg13_lv_nmos", 1, 0.13, 4, 2, True).rows == 1


def spice_devices(path):
    """MOS lines of a subcircuit file: drain net -> (name, gate, model, w nm, l nm, ng)."""
    devices = {}
    for name, nets, model, w, l, ng in mos_lines(path):
        drain = "S" if name == "XMDUM" else nets[0]
        devices[drain] = (name, nets[1], model, w, l, ng)
    return devices


def drawn(tmp_path, variant):
    cell, circuit = mirror(name="mirror", **VARIANTS[variant])
    gds = write(cell, circuit, tmp_path)
    layout = read(gds)
    return layout, gates_by_drain(layout, find_cell(layout, "mirror")), os.path.join(tmp_path, "mirror.spice")


@pytest.mark.parametrize("variant", VARIANTS)
def test_netlist_matches_drawing(tmp_path, variant):
    print(f"netlist W, L and fingers against the drawn gates of the {variant} mirror, by drain net")
    _, groups, spice = drawn(tmp_path, variant)
    options = VARIANTS[variant]
    netlist = spice_devices(spice)
    outputs = len(options["ratio"]) - 1
    names = ["XMR"] + [f"XM{index}" for index in range(1, outputs + 1)]
    assert [netlist[drain][0] for drain in ["DR"] + [f"D{index}" for index in range(1, outputs + 1)]] == names
    if options.get("dummies", 2):
        assert netlist["S"][0] == "XMDUM"
    else:
        assert "S" not in netlist and "S" not in groups
    for drain, (name, gate, model, w, l, ng) in netlist.items():
        polygons = groups[drain]
        print(f"  {name} on {drain}: {ng} fingers, w={w} l={l} nm")
        assert model == options["dev"]
        assert gate == ("B" if drain == "S" else ("DR" if options.get("diode", True) else "G"))
        assert ng == len(polygons)
        assert {polygon.bbox().width() for polygon in polygons} == {l}
        assert sum(polygon.bbox().height() for polygon in polygons) == w


@pytest.mark.parametrize("variant", VARIANTS)
def test_diode_link(tmp_path, variant):
    diode = VARIANTS[variant].get("diode", True)
    print(f"the gates of the {variant} mirror are {'on the reference drain' if diode else 'on G, apart from DR'}")
    layout, groups, spice = drawn(tmp_path, variant)
    by_gate = gates_by_net(layout, find_cell(layout, "mirror"))
    ports = next(line.split()[2:] for line in open(spice) if line.startswith(".subckt"))
    active = sum(len(polygons) for drain, polygons in groups.items() if drain != "S")
    if diode:
        assert "G" not in ports and "G" not in by_gate
        assert len(by_gate["DR"]) == active
    else:
        assert "G" in ports and len(by_gate["G"]) == active
        assert "DR" not in by_gate


@pytest.mark.parametrize("variant", VARIANTS)
def test_gate_area_ratio(tmp_path, variant):
    counts = VARIANTS[variant]["ratio"]
    print(f"gate area of each output over the reference's equals its count ratio in the {variant} mirror")
    _, groups, _ = drawn(tmp_path, variant)
    reference = sum(polygon.area() for polygon in groups["DR"])
    for index, count in enumerate(counts[1:], start=1):
        area = sum(polygon.area() for polygon in groups[f"D{index}"])
        print(f"  D{index}: {area / reference:.4f} against {count}/{counts[0]}")
        assert area * counts[0] == reference * count


@pytest.mark.parametrize("variant", VARIANTS)
def test_on_grid(tmp_path, variant):
    print(f"every shape of the {variant} mirror on the {GRID} nm grid")
    layout, _, _ = drawn(tmp_path, variant)
    check_on_grid(layout)


@pytest.mark.parametrize("variant", ["pmos_1_4_2", "nmos_1_3"])
def test_centroids_coincide(tmp_path, variant):
    print(f"gate centroid of each output on the reference's in the {variant} mirror")
    _, groups, _ = drawn(tmp_path, variant)

    def centre(polygons):
        area = sum(polygon.area() for polygon in polygons)
        x = sum(polygon.area() * polygon.bbox().center().x for polygon in polygons) / area
        y = sum(polygon.area() * polygon.bbox().center().y for polygon in polygons) / area
        return x, y

    reference = centre(groups["DR"])
    for index in range(1, len(VARIANTS[variant]["ratio"])):
        x, y = centre(groups[f"D{index}"])
        assert abs(x - reference[0]) <= 1 and abs(y - reference[1]) <= 1
