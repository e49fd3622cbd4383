# Every cell of designs/prims/draw.py: grid and centroids

import os
import re
import sys

import pytest

from lizard.measure import centroid
from lizard.measure.layout import read
from tests.conftest import ROOT
from tests.test_pair import off_grid

sys.path.insert(0, os.path.join(ROOT, "designs", "prims"))
import draw  # noqa: E402

NAMES = draw.cell_names()
LINES = {line.split("--name ")[1].split()[0]: line for line in [draw.MIRROR_PMOS_1_4, draw.RPPD_ARRAY_4] + draw.VARIANTS}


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
    assert off_grid(read(os.path.join(drawn, f"{name}.gds"))) == []


def mirror_counts(line):
    return [int(count) for count in line.split("--ratio ")[1].split()[0].split(":")]


@pytest.mark.parametrize("name", [name for name, line in LINES.items() if line.startswith("mirror")])
def test_mirror_centroids(drawn, name):
    counts = mirror_counts(LINES[name])
    nets = ["DR"] + [f"D{index}" for index in range(1, len(counts))]
    print(f"gate centroid and area of every output of {name} against the reference, ratio {counts}")
    groups = centroid.measure(os.path.join(drawn, f"{name}.gds"), name, nets, by="drain")
    for other, count in zip(groups[1:], counts[1:]):
        passed, distance, lines = centroid.compare(groups[0], other, ratio=(counts[0], count))
        assert passed, lines


@pytest.mark.parametrize("name", [name for name, line in LINES.items() if line.startswith("rppd")])
def test_rppd_centroids(drawn, name):
    pattern = LINES[name].split("--pattern ")[1].split()[0]
    print(f"resistor body centroids of the two halves of {name}, pattern {pattern}")
    first, second = centroid.measure(os.path.join(drawn, f"{name}.gds"), name, ("A1", "B1"), by="body")
    passed, distance, lines = centroid.compare(first, second, ratio=(pattern.count("A"), pattern.count("B")))
    assert passed, lines
    assert (first.fingers, second.fingers) == (pattern.count("A"), pattern.count("B"))
