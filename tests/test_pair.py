# Drawn pairs: centroid, grid and netlist

import os

import klayout.db as kdb
import pytest

from lizard.measure import centroid
from lizard.measure.layout import find_cell, gates_by_net, read
from lizard.prims import pair
from lizard.tech import GRID
from tests.conftest import write
from tests.small import check_on_grid, mos_lines, off_grid

CELLS = ["pair_nmos_abba", "pair_pmos_abba", "pair_nmos_cross", "guard_ring_ptap", "guard_ring_ntap"]

VARIANTS = {
    "nmos_abba": dict(),
    "pmos_abba": dict(dev="sg13_lv_pmos"),
    "baab": dict(pattern="BAAB"),
    "cross": dict(pattern="ABBA/BAAB"),
    "no_dummies": dict(dummies=0, nf=4, pattern="ABBA"),
    "three_dummies": dict(dummies=3, w=0.5, l=0.5),
    "long_row": dict(nf=16, w=1, l=0.2),
}


@pytest.mark.parametrize("name", CELLS)
def test_signed_off_cells_match(drawn, name):
    print(f"gate area and centroid of {name}")
    first, second = centroid.measure(os.path.join(drawn, f"{name}.gds"), name)
    passed, distance, _ = centroid.compare(first, second)
    assert passed and distance <= 1.0
    assert first.fingers == second.fingers == 8


@pytest.mark.parametrize("variant", VARIANTS)
def test_variants_match(tmp_path, variant):
    print(f"gate area and centroid of the {variant} pair")
    cell, circuit = pair(name="pair", **VARIANTS[variant])
    first, second = centroid.measure(write(cell, circuit, tmp_path), "pair")
    assert centroid.compare(first, second)[0]


@pytest.mark.parametrize("name", CELLS)
def test_on_grid(drawn, name):
    print(f"every shape of {name} on the {GRID} nm grid")
    layout = read(os.path.join(drawn, f"{name}.gds"))
    check_on_grid(layout)


def test_grid_check_finds_a_shape_off_grid():
    print("the grid check sees a shape 2 nm off")
    cell, _ = pair(name="pair")
    layout = cell.layout()
    cell.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1002, 300))
    assert off_grid(layout)


def spice_devices(path):
    """MOS lines of a subcircuit file: gate net -> (model, w nm, l nm, ng)."""
    return {nets[1]: (model, w, l, ng) for _, nets, model, w, l, ng in mos_lines(path)}


@pytest.mark.parametrize("variant", VARIANTS)
def test_netlist_matches_drawing(tmp_path, variant):
    print(f"netlist W, L and fingers against the drawn gates of the {variant} pair")
    cell, circuit = pair(name="pair", **VARIANTS[variant])
    gds = write(cell, circuit, tmp_path)
    netlist = spice_devices(os.path.join(tmp_path, "pair.spice"))
    layout = read(gds)
    groups = gates_by_net(layout, find_cell(layout, "pair"))
    dev = VARIANTS[variant].get("dev", "sg13_lv_nmos")
    assert set(netlist) == set(groups)
    for net, polygons in groups.items():
        model, w, l, ng = netlist[net]
        lengths = {polygon.bbox().width() for polygon in polygons}
        widths = [polygon.bbox().height() for polygon in polygons]
        assert model == dev
        assert ng == len(polygons)
        assert lengths == {l}
        assert sum(widths) == w
