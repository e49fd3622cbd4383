# Latch-up reach of PMOS rows (LU.a)

import math

import klayout.db as kdb
import pytest

from lizard import device
from lizard.device import box, new_layout
from lizard.measure.layout import read
from lizard.prims import mirror, pair
from lizard.prims.base import PrimError
from lizard.prims.pair import _draw, check_pair
from lizard.tech import LAYERS
from tests.prims_cli import refused, run

TALL_PAIR = ["--dev", "sg13_lv_pmos", "--w", "20", "--l", "2", "--nf", "8", "--pattern", "ABBA",
             "--dummies", "2", "--name", "pair_pmos_tall"]
TALL_MIRROR = ["--ratio", "1:1", "--dev", "sg13_lv_pmos", "--w", "50", "--l", "10", "--nf", "4",
               "--name", "mirror_tall"]


def region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*LAYERS[name])
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()


def out_of_reach(cell):
    """P+Activ in NWell more than 20 um from an n+ tie, grown in one square step inside a one-box NWell."""
    well = region(cell, "NWell")
    assert well.count() == 1 and well.is_box(), "the one-step growth holds only in a rectangular NWell"
    activ, psd = region(cell, "Activ"), region(cell, "pSD")
    ties = (activ - psd) & well
    return (activ & psd & well) - (ties.sized(20_000) & well)


def activ_top(cell):
    return region(cell, "Activ").bbox().top


def test_tall_pair_drawn_in_reach(tmp_path):
    print("PMOS pair w=20 l=2 nf=8 from the command line, every P+Activ within 20 um of a tie")
    result = run("pair", TALL_PAIR, tmp_path)
    assert result.returncode == 0, result.stderr
    layout = read(str(tmp_path / "pair_pmos_tall.gds"))
    cell = layout.cell("pair_pmos_tall")
    distance = device.tie_distance(cell)
    print(f"  farthest P+Activ {distance} nm from a tie, tie row top at {activ_top(cell)} nm")
    assert distance == 12_065
    assert out_of_reach(cell).is_empty()
    assert activ_top(cell) > 20_000


def test_tall_pair_needs_the_tie_row():
    print("the same pair without the tie row breaks LU.a")
    spec = check_pair("sg13_lv_pmos", 20, 2, 8, "ABBA", 2)
    cell = _draw(new_layout(), spec, "pair", False)
    assert device.tie_distance(cell) == 21_665
    assert not out_of_reach(cell).is_empty()


def test_tall_mirror_refused(tmp_path):
    print("PMOS mirror 1:1 w=50 l=10 nf=4 is refused, naming LU.a and the distance")
    refused("mirror", TALL_MIRROR, "w: 50 um fingers leave P+Activ 26.810 um from the nearest NWell tie "
                                   "even with a tie row above the tracks, and LU.a allows 20 um", tmp_path)


@pytest.mark.parametrize("w, top_row", [(18.315, False), (18.32, True)])
def test_tie_row_only_where_needed(w, top_row):
    print(f"w={w}: {'a tie row above the tracks' if top_row else 'drawn without a tie row'}")
    cell, _ = pair(dev="sg13_lv_pmos", w=w, l=2, nf=8)
    print(f"  farthest P+Activ {device.tie_distance(cell)} nm from a tie")
    assert (activ_top(cell) > w * 1000) == top_row
    assert out_of_reach(cell).is_empty()


def test_limit_just_inside(tmp_path):
    print("w=35.87 leaves the farthest P+Activ exactly 20 um from a tie and is drawn")
    result = run("pair", TALL_PAIR[:2] + ["--w", "35.87"] + TALL_PAIR[4:], tmp_path)
    assert result.returncode == 0, result.stderr
    layout = read(str(tmp_path / "pair_pmos_tall.gds"))
    cell = layout.cell("pair_pmos_tall")
    assert device.tie_distance(cell) == 20_000
    assert out_of_reach(cell).is_empty()


def test_limit_just_past(tmp_path):
    print("w=35.875 leaves it 20.003 um away and is refused")
    refused("pair", TALL_PAIR[:2] + ["--w", "35.875"] + TALL_PAIR[4:], "P+Activ 20.003 um from the nearest "
            "NWell tie even with a tie row above the tracks, and LU.a allows 20 um", tmp_path)


def test_other_engineer_mirror_unchanged():
    print("the block's 2.5 um PMOS mirror (1:4, nf 16, no diode) stays without a tie row")
    cell, _ = mirror(ratio="1:4", dev="sg13_lv_pmos", w=2.5, l=0.13, nf=16, diode=False)
    assert activ_top(cell) == 2_500
    assert device.tie_distance(cell) <= device.TIE_REACH


def test_nmos_not_measured():
    print("a tall NMOS pair has no NWell and is drawn without a tie row")
    cell, _ = pair(dev="sg13_lv_nmos", w=50, l=10, nf=4)
    assert device.tie_distance(cell) == 0
    assert activ_top(cell) == 50_000


def test_distance_without_ties():
    print("P+Activ in an NWell without a tie is out of reach, and a tie outside the NWell does not count")
    layout = new_layout()
    cell = layout.create_cell("small")
    box(cell, "Activ", 0, 0, 2000, 1000)
    box(cell, "pSD", -200, -200, 2200, 1200)
    box(cell, "NWell", -400, -400, 2400, 1400)
    box(cell, "Activ", 5000, 0, 5500, 1000)
    assert math.isinf(device.tie_distance(cell))

    print("with the NWell over the tie, the far end of the P+Activ lies 5 um from it")
    box(cell, "NWell", -400, -400, 5800, 1400)
    assert device.tie_distance(cell) == 5000


def test_distance_of_an_empty_cell():
    print("a cell without P+Activ has nothing to reach")
    layout = new_layout()
    cell = layout.create_cell("empty")
    assert device.tie_distance(cell) == 0


def test_refusal_with_no_tie_in_reach(monkeypatch):
    print("a drawing whose ties never reach the P+Activ is refused as out of reach")
    monkeypatch.setattr(device, "tie_distance", lambda cell: math.inf)
    with pytest.raises(PrimError) as error:
        pair(dev="sg13_lv_pmos")
    assert "out of reach of every NWell tie" in str(error.value)
    assert "LU.a allows 20 um" in str(error.value)
