# Every cell of designs/prims/draw.py: grid and centroids

import os
import re
import sys

import pytest

from lizard.measure import centroid, wires
from lizard.measure.layout import read
from lizard.prims import route
from tests.conftest import ROOT
from tests.small import check_on_grid

sys.path.insert(0, os.path.join(ROOT, "designs", "prims"))
import draw  # noqa: E402

NAMES = draw.cell_names()


def option(line, name):
    """The value of one option in a command line of draw.py."""
    return line.split(f"--{name} ")[1].split()[0]


LINES = {option(line, "name"): line for line in draw.SIGNED + draw.VARIANTS}


def test_toml_lists_every_drawn_cell():
    print("signoff/prims.toml lists every cell that draw.py writes, each extracted with rc")
    text = open(os.path.join(ROOT, "signoff", "prims.toml")).read()
    start = text.index("cells = [")
    listed = re.findall(r'^\s*"(\w+)",$', text[start:text.index("]", start)], re.M)
    assert listed == NAMES
    for name in LINES:
        assert re.search(rf'\[\[cell\]\]\nname = "{name}"\nparasitics = "rc"', text), name


@pytest.mark.parametrize("name", NAMES)
def test_on_grid(drawn, name):
    print(f"every shape of {name} on the 5 nm grid")
    check_on_grid(read(os.path.join(drawn, f"{name}.gds")))


def mirror_counts(line):
    return [int(count) for count in option(line, "ratio").split(":")]


@pytest.mark.parametrize("name", [name for name, line in LINES.items() if line.startswith("mirror")])
def test_mirror_centroids(drawn, name):
    counts = mirror_counts(LINES[name])
    nets = ["DR"] + [f"D{index}" for index in range(1, len(counts))]
    print(f"gate centroid and area of every output of {name} against the reference, ratio {counts}")
    groups = centroid.measure(os.path.join(drawn, f"{name}.gds"), name, nets, by="drain")
    for other, count in zip(groups[1:], counts[1:]):
        passed, distance, lines = centroid.compare(groups[0], other, ratio=(counts[0], count))
        assert passed, lines


def halves(line):
    """Nets, grouping and finger or unit counts of the two halves of an rppd, quad or cmim line."""
    kind = line.split()[0]
    if kind == "rppd":
        pattern = option(line, "pattern")
        return ("A1", "B1"), "body", (pattern.count("A"), pattern.count("B"))
    if kind == "quad":
        fingers = 2 * int(option(line, "nf"))
        return ("LOP", "LON"), "gate", (fingers, fingers)
    units = int(option(line, "units")) // 2
    return ("TA", "TB"), "mim", (units, units)


@pytest.mark.parametrize("name", [name for name, line in LINES.items() if line.split()[0] in ("rppd", "quad", "cmim")])
def test_halves_centroids(drawn, name):
    nets, by, counts = halves(LINES[name])
    print(f"area and centroid by {by} of {nets[0]} against {nets[1]} in {name}, counts {counts[0]}:{counts[1]}")
    first, second = centroid.measure(os.path.join(drawn, f"{name}.gds"), name, nets, by=by)
    passed, distance, lines = centroid.compare(first, second, ratio=counts)
    assert passed, lines
    assert (first.fingers, second.fingers) == counts


ROUTES = [name for name, line in LINES.items() if line.startswith("route")]


@pytest.mark.parametrize("name", ROUTES)
def test_route_wires(drawn, capsys, name):
    print(f"port connectivity of {name} against its ties, in place of signoff's LVS")
    status = wires.main([os.path.join(drawn, f"{name}.gds"), os.path.join(drawn, f"{name}.spice"), "--cell", name])
    output = capsys.readouterr().out
    print(output)
    assert status == 0, output


@pytest.mark.parametrize("name", ROUTES)
def test_route_lengths(drawn, name):
    print(f"both nets of {name} equal in drawn length, bends and vias")
    found = route.measure(os.path.join(drawn, f"{name}.gds"), name)
    first, second = found.values()
    print(f"  {first.length} and {second.length} nm")
    assert first.length == second.length
    assert first.bends == second.bends and first.vias == second.vias


def test_pending_names_every_route_lvs():
    print("signoff/pending holds a tool row for the LVS of every route cell, and no other LVS row")
    rows = [line.split()[0] for line in open(os.path.join(ROOT, "signoff", "pending")) if line.strip()]
    assert sorted(row for row in rows if row.startswith("prims:lvs:")) == sorted(f"prims:lvs:{name}" for name in ROUTES)
