# Differential routes: command line, netlist, lengths, shields and grid

import importlib.util
import itertools
import os
import shutil
import subprocess
import time

import klayout.db as kdb
import pytest

from lizard.measure.layout import find_cell, read, region, trace
from lizard.prims.commands import RouteCommand
from lizard.prims.route import METALS, Via, balance, diff_route, level, measure
from lizard.tech import GRID, LAYERS, TEXT
from tests.conftest import ROOT, write
from tests.prims_cli import bad_input_test, folder_test, overwrite_test, refused, run, with_option
from tests.small import check_on_grid, instances

U = ["0,0", "40,0", "40,20", "0,20"]
GOOD = ["--path"] + U + ["--layer", "Metal3", "--shield", "M2", "--width", "0.3", "--space", "0.3",
                         "--name", "diff_route_m2"]

PATCH = os.path.join(ROOT, "tests", "faults", "route_shield_a.patch")
SOURCE = os.path.join(ROOT, "lizard", "prims", "route.py")

# the signed-off cells and their variants
VARIANTS = {
    "diff_route_m2": dict(path=[(0, 0), (40, 0), (40, 20), (0, 20)]),
    "bare": dict(path=[(0, 0), (40, 0), (40, 20), (0, 20)], shield=None),
    "metal4_s": dict(path=[(0, 0), (30, 0), (30, 40), (60, 40)], layer="Metal4", shield="M3"),
    "one_bend": dict(path=[(0, 0), (50, 0), (50, 50)]),
    "long": dict(path=[(0, 0), (500, 0)]),
    "metal1_shield": dict(path=[(0, 0), (40, 0), (40, 20), (0, 20)], shield="M1"),
    "metal2_route": dict(path=[(0, 0), (40, 0), (40, 20), (0, 20)], layer="Metal2", shield="M1"),
    "loop": dict(path=[(0, 0), (30, 0), (30, 30), (0, 30), (0, 10), (20, 10)]),
    "wide": dict(path=[(0, 0), (40, 0), (40, 20), (0, 20)], width=1, space=0.5),
    "minimum": dict(path=[(0, 0), (40, 0), (40, 20), (0, 20)], width=0.2, space=0.21),
    "hook": dict(path=[(0, 0), (20, 0), (20, 15), (5, 15), (5, 5)], layer="Metal4", shield="M2", width=0.4,
                 space=0.3),
}

# paths chosen for their awkward turns
ODD = {
    "stairs": dict(path=[(0, 0), (10, 0), (10, 10), (20, 10), (20, 20), (30, 20)]),
    "u_off_round": dict(path=[(0, 0), (12.005, 0), (12.005, 9.995), (-3.005, 9.995)]),
    "three_left": dict(path=[(0, 0), (20, 0), (20, 20), (0, 20), (0, 5)]),
    "down_then_u": dict(path=[(5, 5), (5, -10), (25, -10), (25, 15)]),
    "short_first_leg": dict(path=[(0, 0), (2, 0), (2, 30)]),
    "short_last_leg": dict(path=[(0, 0), (0, -30), (-2, -30)]),
    "zigzag_five": dict(path=[(0, 0), (10, 0), (10, 8), (20, 8), (20, 0), (30, 0), (30, 20)]),
    "metal2_stairs": dict(path=[(0, 0), (0, 20), (-20, 20), (-20, 40), (-40, 40)], layer="Metal2", shield="M1",
                          width=0.21, space=0.21),
    "straight_minimum": dict(path=[(0, 0), (0.6, 0)]),
}

ALL = {**VARIANTS, **ODD}


def drawn(folder, variant):
    cell, circuit = diff_route(name="route", **ALL[variant])
    return write(cell, circuit, folder)


def path_length(path):
    return sum(round(abs(x1 - x0) * 1000) + round(abs(y1 - y0) * 1000)
               for (x0, y0), (x1, y1) in zip(path, path[1:]))


# command line

def test_writes_both_files_within_two_seconds(tmp_path):
    print("drawing diff_route_m2 from its command line on one core")
    start = time.perf_counter()
    result = run("route", GOOD, tmp_path, one_core=True)
    took = time.perf_counter() - start
    print(f"took {took:.2f} s")
    for suffix in (".gds", ".spice"):
        path = tmp_path / f"diff_route_m2{suffix}"
        assert path.stat().st_size > 0
        assert f"wrote {path}" in result.stdout
    assert took < 2.0


def test_prints_drawn_lengths(tmp_path):
    print("the route command line prints the drawn length of both nets")
    result = run("route", GOOD, tmp_path)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    assert "drawn length of A: 100.000 um" in result.stdout
    assert "drawn length of B: 100.000 um" in result.stdout
    assert "drawn lengths of A and B: 0 nm apart" in result.stdout
    assert "warning" not in result.stderr


def test_lengths_for_the_report(tmp_path):
    print("RouteCommand.centroid gives None, and RouteCommand.lengths measures both nets of the written GDS")
    cell, circuit = diff_route(name="diff_route_m2", **VARIANTS["diff_route_m2"])
    gds = write(cell, circuit, tmp_path)
    args = type("Args", (), {"name": "diff_route_m2"})()
    assert RouteCommand.centroid(args) is None
    assert RouteCommand.lengths(args, gds) == [("A", 100_000), ("B", 100_000)]


SHIELDS = "a Metal2 route takes M1; a Metal3 route takes M1, M2; a Metal4 route takes M1, M2, M3"

BAD = [
    ("one point", ["--path", "0,0"] + GOOD[5:],
     "path: 1 point given; a route needs at least two"),
    ("diagonal segment", ["--path", "0,0", "10,10"] + GOOD[5:],
     "path: the segment from (0, 0) to (10, 10) is diagonal; every segment must run along x or along y"),
    ("two equal points", ["--path", "0,0", "40,0", "40,0", "40,20"] + GOOD[5:],
     "path: points 2 and 3 are both (40, 0); consecutive points must differ"),
    ("straight on", ["--path", "0,0", "20,0", "40,0"] + GOOD[5:],
     "path: the route runs straight on at point 2 (20, 0); leave that point out"),
    ("turning back", ["--path", "0,0", "40,0", "20,0"] + GOOD[5:],
     "path: the route turns back on itself at point 2 (40, 0); every bend must be 90 degrees"),
    ("segment too short for its bends", ["--path", "0,0", "40,0", "40,2", "0,2"] + GOOD[5:],
     "path: the segment from (40, 0) to (40, 2) is 2 um long, under the 2.7 um that holds the bends at both "
     "its ends with 0.3 um tracks at 0.3 um space"),
    ("segments too short for a crossover", ["--path", "0,0", "4,0", "4,4"] + GOOD[5:],
     "path: the nets need a crossover to stay alike, and no segment holds one; a crossover takes a segment of "
     "4.78 um, and the longest, from (0, 0) to (4, 0), is 4 um"),
    ("bands too close", ["--path", "0,0", "20,0", "20,6", "3,6", "3,1.2"] + GOOD[5:],
     "path: the segments from (0, 0) to (20, 0) and from (3, 6) to (3, 1.2) come 0.15 um apart; their shielded "
     "bands, 2.1 um wide, need 0.3 um between them"),
    ("point off the grid", ["--path", "0,0", "40.002,0"] + GOOD[5:], "path: point 2 (40.002, 0) is off the 5 nm grid"),
    ("point not a pair", ["--path", "0,0", "40;0"] + GOOD[5:],
     "path: point 2 '40;0' must be two lengths in um, written X,Y on the command line (e.g. 40,0)"),
    ("width under the minimum", with_option(GOOD, "--width", "0.18"),
     "width: 0.18 um is under 0.2 um, the Metal3 minimum width (M3.a)"),
    ("Metal4 width under the minimum", with_option(GOOD, "--layer", "Metal4", "--width", "0.19"),
     "width: 0.19 um is under 0.2 um, the Metal4 minimum width (M4.a)"),
    ("width under the Metal1 enclosure of the fence vias", with_option(GOOD, "--shield", "M1", "--width", "0.2"),
     "width: 0.2 um is under 0.21 um, the width that encloses a Via1 in Metal1 (V1.c)"),
    ("space under the minimum", with_option(GOOD, "--space", "0.2"),
     "space: 0.2 um is under 0.21 um, the Metal3 minimum space (M3.b)"),
    ("space under the wide-line minimum", with_option(GOOD, "--width", "0.4", "--space", "0.22"),
     "space: 0.22 um is under 0.24 um, the Metal3 space beside a line wider than 0.39 um (M3.e)"),
    ("width off the grid", with_option(GOOD, "--width", "0.302"), "width: 0.302 um is not on the 5 nm grid"),
    ("width off the 10 nm step", with_option(GOOD, "--width", "0.305"),
     "width: 0.305 um must be a multiple of 10 nm, so that the track centres and vias lie on the 5 nm grid"),
    ("space off the 10 nm step", with_option(GOOD, "--space", "0.315"),
     "space: 0.315 um must be a multiple of 10 nm"),
    ("shield on the route layer", with_option(GOOD, "--shield", "M3"),
     f"shield: M3 is the route's own layer Metal3; the bottom shield must lie on a metal below the route "
     f"({SHIELDS})"),
    ("shield above the route", with_option(GOOD, "--shield", "M4"),
     f"shield: 'M4' is not a metal below Metal3; {SHIELDS}"),
    ("shield that is no metal", with_option(GOOD, "--shield", "GatPoly"),
     f"shield: 'GatPoly' is not a metal below Metal3; {SHIELDS}"),
    ("shield under a Metal2 route", with_option(GOOD, "--layer", "Metal2"),
     "shield: M2 is the route's own layer Metal2"),
    ("unknown layer", with_option(GOOD, "--layer", "Metal7"),
     "layer: 'Metal7' is not a route layer; the route runs on Metal2, Metal3, Metal4, with its crossovers on the "
     "metal above"),
    ("Metal1 as the route layer", with_option(GOOD, "--layer", "Metal1"), "layer: 'Metal1' is not a route layer"),
    ("kit not on this machine", GOOD + ["--kit", "nokit"], "kit: 'nokit' is not on this machine"),
    ("bad cell name", with_option(GOOD, "--name", "route-1"), "name:"),
    ("no path", GOOD[5:], "the following arguments are required: --path"),
]

test_bad_input_writes_nothing = bad_input_test("route", BAD)
test_bad_input_overwrites_nothing = overwrite_test("route", GOOD, with_option(GOOD, "--shield", "M3"))
test_folder_that_cannot_be_written = folder_test("route", GOOD)


def test_width_of_wrong_type(tmp_path):
    print("a width that is not a number")
    refused("route", with_option(GOOD, "--width", "wide"), "--width", tmp_path)


# netlist

def test_netlist_ports_and_ties(tmp_path):
    print("ports A1 A2 B1 B2 SH and one ptap1 tie per net, joining its two ends")
    drawn(tmp_path, "diff_route_m2")
    lines = open(tmp_path / "route.spice").read().splitlines()
    print("\n".join(f"  {line}" for line in lines))
    assert lines[0].startswith("* route: ") and "the ptap1 ties stand for the wire of each net" in lines[0]
    assert ".subckt route A1 A2 B1 B2 SH" in lines
    found = instances(tmp_path / "route.spice")
    assert found == [("XTA", ["A1", "A2"], "ptap1", {"R": "1m"}), ("XTB", ["B1", "B2"], "ptap1", {"R": "1m"})]


def test_netlist_without_shield(tmp_path):
    print("no SH port without a shield")
    drawn(tmp_path, "bare")
    assert ".subckt route A1 A2 B1 B2" in open(tmp_path / "route.spice").read().splitlines()


def test_netlist_of_named_nets():
    print("nets named LOP and LON give ports LOP1 LOP2 LON1 LON2 SH and ties XTLOP and XTLON")
    _, circuit = diff_route(a="LOP", b="LON", path=[(0, 0), (20, 0)], name="lo")
    lines = circuit.spice().splitlines()
    assert ".subckt lo LOP1 LOP2 LON1 LON2 SH" in lines
    assert "XTLOP LOP1 LOP2 ptap1 R=1m" in lines and "XTLON LON1 LON2 ptap1 R=1m" in lines


@pytest.mark.parametrize("variant", ALL)
def test_labels_on_drawn_metal(tmp_path, variant):
    print(f"each port label of {variant} sits on its own drawn net, and the two ends of a net are one net")
    gds = drawn(tmp_path, variant)
    layout = read(gds)
    cell = find_cell(layout, "route")
    l2n, made = trace(layout, cell)
    nets = {}
    for metal, text in TEXT.items():
        index = layout.find_layer(*LAYERS[text])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            point = shape.text.trans.disp
            net = l2n.probe_net(made[metal], kdb.DPoint(point.x * layout.dbu, point.y * layout.dbu))
            assert net is not None, f"{shape.text.string} lies on no {metal}"
            nets[shape.text.string] = net.cluster_id
    shielded = ALL[variant].get("shield", "M2") is not None
    assert sorted(nets) == sorted(["A1", "A2", "B1", "B2"] + (["SH"] if shielded else []))
    assert nets["A1"] == nets["A2"] != nets["B1"] == nets["B2"]
    assert len(set(nets.values())) == (3 if shielded else 2)


# lengths, bends and vias

@pytest.mark.parametrize("variant", ALL)
def test_equal_lengths_bends_and_vias(tmp_path, variant):
    path = ALL[variant]["path"]
    print(f"centre-line length, bends and vias of A and B in {variant}, measured on the layout")
    found = measure(drawn(tmp_path, variant), "route")
    a, b = found["A"], found["B"]
    print(f"  A: {a.length} nm, {a.bends} bends, {a.vias} vias; B: {b.length} nm, {b.bends} bends, {b.vias} vias")
    assert a.length == b.length
    assert a.bends == b.bends
    assert a.vias == b.vias

    # each crossover on a straight adds two bends and one pitch to both nets
    options = ALL[variant]
    pitch = round(options.get("width", 0.3) * 1000) + round(options.get("space", 0.3) * 1000)
    extra = a.bends - (len(path) - 2)
    assert extra % 2 == 0 and extra >= 0
    assert a.length == path_length(path) + extra // 2 * pitch


def test_length_check_sees_a_longer_end(tmp_path):
    print("the length check sees the first end of A drawn 5 nm longer")
    layout = read(drawn(tmp_path, "diff_route_m2"))
    cell = find_cell(layout, "route")
    metal3 = layout.layer(*LAYERS["Metal3"])
    end = next(shape for shape in cell.shapes(metal3).each() if shape.bbox().left == 0
               and shape.bbox().center().y == 300)
    longer = end.bbox().enlarged(0, 0)
    longer.left -= 5
    cell.shapes(metal3).erase(end)
    cell.shapes(metal3).insert(longer)
    path = str(tmp_path / "longer.gds")
    layout.write(path)
    found = measure(path, "route")
    assert found["A"].length == found["B"].length + 5


def test_balance_of_every_short_turn_sequence():
    print("every sequence of up to seven bends balances with an even number of hops, crossing over on a "
          "straight only for an odd number of bends")
    for count in range(8):
        for turns in itertools.product((1, -1), repeat=count):
            crossed, crossovers = balance(list(turns), [True] * (count + 1))
            side, excess = 1, 0
            for index in range(count + 1):
                if index in crossovers:
                    side = -side
                if index < count:
                    if index in crossed:
                        side = -side
                    else:
                        excess += side * turns[index]
            assert excess == 0, turns
            assert (len(crossed) + len(crossovers)) % 2 == 0, turns
            assert len(crossovers) == count % 2, turns


def test_plans_of_the_signed_off_shapes():
    print("the U crosses at both bends, the S at neither, one bend adds a crossover on a straight")
    assert balance([1, 1], [True] * 3) == ({0, 1}, set())
    assert balance([1, -1], [True] * 3) == (set(), set())
    crossed, crossovers = balance([1], [True, True])
    assert crossed == {0} and len(crossovers) == 1
    assert balance([1], [False, False]) is None


# shields

def shielding(gds):
    """Per net: its metal on the route layer and the one above, seen from above, outside the bottom shield;
    and the parts of the shield's outline that no side shield lines."""
    layout = read(gds)
    cell = find_cell(layout, "route")
    l2n, made = trace(layout, cell)
    texts = {}
    for metal, text in TEXT.items():
        index = layout.find_layer(*LAYERS[text])
        if index is not None:
            for shape in cell.shapes(index).each():
                texts[shape.text.string] = (metal, shape.text.trans.disp)
    route = texts["A1"][0]
    hop = METALS[level(route)]
    shield = next(metal for metal in METALS[:level(route) - 1] if not region(layout, cell, metal).is_empty())
    plate = region(layout, cell, shield)

    def net_shapes(port, metal):
        where, point = texts[port]
        net = l2n.probe_net(made[where], kdb.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        return l2n.shapes_of_net(net, made[metal], True).merged()

    bare = {}
    for net in ("A", "B"):
        footprint = (net_shapes(f"{net}1", route) + net_shapes(f"{net}1", hop)).merged()
        bare[net] = (footprint - plate, footprint)
    sides = net_shapes("SH", route)
    unlined = (plate.edges() - sides.edges()).merged()
    return bare, unlined, plate


@pytest.mark.parametrize("variant", [name for name in ALL if ALL[name].get("shield", "M2") is not None])
def test_shield_under_and_beside_both_nets(tmp_path, variant):
    options = ALL[variant]
    print(f"the bottom shield of {variant} lies under every piece of both nets, and the side shields line its "
          "outline but at the two ends")
    bare, unlined, _ = shielding(drawn(tmp_path, variant))
    for net, (outside, footprint) in bare.items():
        print(f"  {net}: {footprint.area() / 1e6:.3f} um2 of metal, {outside.area() / 1e6:.6f} um2 off the shield")
        assert not footprint.is_empty() and outside.is_empty()

    # the unlined outline is the middle of each end edge, across both nets
    width, space = round(options.get("width", 0.3) * 1000), round(options.get("space", 0.3) * 1000)
    pitch = width + space
    ends = sorted((edge.bbox().center().x, edge.bbox().center().y, edge.length()) for edge in unlined.each())
    path = [(round(x * 1000), round(y * 1000)) for x, y in options["path"]]
    print(f"  unlined outline: {ends}")
    assert ends == sorted((x, y, 3 * pitch - width) for x, y in (path[0], path[-1]))


def test_bare_route_has_no_shield(tmp_path):
    print("a route without a shield has metal on its route layer only, and no vias but its hops")
    layout = read(drawn(tmp_path, "bare"))
    cell = find_cell(layout, "route")
    assert [metal for metal in METALS if not region(layout, cell, metal).is_empty()] == ["Metal3", "Metal4"]
    assert region(layout, cell, "Via2").is_empty()
    assert region(layout, cell, Via.above("Metal3").name).count() == 4


# grid

@pytest.mark.parametrize("variant", ALL)
def test_on_grid(tmp_path, variant):
    print(f"every shape of {variant} on the {GRID} nm grid")
    check_on_grid(read(drawn(tmp_path, variant)))


# the planted fault

def test_fault_patch_applies_cleanly(tmp_path):
    print("tests/faults/route_shield_a.patch applies to a copy of lizard/prims/route.py without offset or fuzz")
    copy = tmp_path / "lizard" / "prims"
    copy.mkdir(parents=True)
    shutil.copy(SOURCE, copy / "route.py")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", PATCH], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    print(f"  {result.stdout.strip()}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == "checking file lizard/prims/route.py"
    assert open(copy / "route.py").read() == open(SOURCE).read()


def test_shield_check_sees_the_fault(tmp_path):
    print("with the planted fault the bottom shield leaves A bare but for its ends, and the shield check sees it")
    copy = tmp_path / "lizard" / "prims"
    copy.mkdir(parents=True)
    shutil.copy(SOURCE, copy / "route.py")
    result = subprocess.run(["patch", "-p1", "--quiet", "--no-backup-if-mismatch", "-i", PATCH], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("route_fault", copy / "route.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cell, circuit = module.diff_route(name="route", **VARIANTS["diff_route_m2"])
    bare, _, plate = shielding(write(cell, circuit, tmp_path))
    share = {net: outside.area() / footprint.area() for net, (outside, footprint) in bare.items()}
    print(f"  share off the shield: A {share['A']:.3f}, B {share['B']:.4f}; shield in {plate.count()} piece(s)")
    assert share["A"] > 0.9
    assert share["B"] < 0.02
    assert plate.count() == 1
