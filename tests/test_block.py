# Parts of a cell layout

import klayout.db as kdb
import pytest

from lizard import block
from lizard.device import layer, new_layout
from lizard.tech import RULES


def cuts(cell, name, area=None):
    index = layer(cell.layout(), name)
    region = kdb.Region(cell.begin_shapes_rec(index))
    if area is not None:
        region = region & kdb.Region(area)
    return region.count()


def test_via_stack_lands_cuts_on_every_level():
    layout = new_layout()
    cell = layout.create_cell("stack")
    block.via_stack(cell, kdb.Box(0, 0, 1000, 1000), "Metal1", "Metal4")
    print("cuts of a 1 um stack:", [cuts(cell, name) for name in ("Via1", "Via2", "Via3")])
    assert [cuts(cell, name) for name in ("Via1", "Via2", "Via3")] == [4, 4, 4]


@pytest.mark.parametrize("area, low, high, pattern", [
    (kdb.Box(0, 0, 289, 1000), "Metal1", "Metal2", "too small for Via1"),
    (kdb.Box(0, 0, 290, 1000), "Metal3", "Metal2", "does not go up"),
])
def test_via_stack_refuses(area, low, high, pattern):
    layout = new_layout()
    cell = layout.create_cell("stack")
    with pytest.raises(block.LayoutError, match=pattern):
        block.via_stack(cell, area, low, high)


def test_smallest_via_stack_that_fits():
    layout = new_layout()
    cell = layout.create_cell("stack")
    block.via_stack(cell, kdb.Box(0, 0, 290, 290), "Metal1", "Metal2")
    assert cuts(cell, "Via1") == 1


def test_wire_refuses_a_slanted_segment():
    layout = new_layout()
    cell = layout.create_cell("wire")
    with pytest.raises(block.LayoutError, match="not Manhattan"):
        block.wire(cell, "Metal3", [(0, 0), (1000, 0), (2000, 500)], 300)


def test_rf_row_sources_and_gates_strapped():
    layout = new_layout()
    row = block.rf_row(layout, "row", "sg13_lv_nmos", 2500, 130, 8, 2)
    sources = cuts(row.cell, "Via2", row.source)
    gates = cuts(row.cell, "Via2", row.gate)
    contacts = cuts(row.cell, "Cont", kdb.Box(row.source.left, -400, row.source.right, -100))
    print(f"Via2 in the source bus {sources}, in the gate bus {gates}, gate contacts {contacts}")

    # nine source strips (five of the device, four of the dummies) with four Via2 each
    assert sources == 9 * 4
    # four drain columns carry the gate stubs, two Via2 each
    assert gates == 4 * 2
    # seven contacts on the active bar, one on each dummy bar
    assert contacts == 7 + 2


@pytest.mark.parametrize("dev, nf, pattern", [
    ("sg13_lv_nmos", 7, "nf must be even"),
    ("sg13_lv_pmos", 8, "NMOS only"),
])
def test_rf_row_refuses(dev, nf, pattern):
    with pytest.raises(block.LayoutError, match=pattern):
        block.rf_row(new_layout(), "row", dev, 2500, 130, nf, 2)


@pytest.mark.parametrize("w, l, pattern", [(495, 4000, "Rppd.a"), (500, 495, "Rppd.e")])
def test_rppd_strip_refuses_just_under_the_minimum(w, l, pattern):
    with pytest.raises(block.LayoutError, match=pattern):
        block.rppd_strip(new_layout(), "strip", w, l)


def test_rppd_strip_at_the_minimum():
    strip = block.rppd_strip(new_layout(), "strip", RULES["Rppd.a"], RULES["Rppd.e"])
    low, high = strip.pads
    assert low.top < 0 < strip.l < high.bottom


@pytest.mark.parametrize("w, l, pattern", [(1135, 5000, "MIM.a"), (75_000, 75_005, "MIM.g")])
def test_mim_refuses_just_past_the_limits(w, l, pattern):
    with pytest.raises(block.LayoutError, match=pattern):
        block.mim(new_layout(), "cap", w, l, "north", 1000, "south", 1000)


def test_mim_leads_carry_many_cuts():
    layout = new_layout()
    mim = block.mim(layout, "cap", 20_000, 20_000, "north", 5000, "east", 5000)
    top_vias = cuts(mim.cell, "TopVia1")
    tab_vias = cuts(mim.cell, "Via4", mim.bottom)
    print(f"TopVia1 {top_vias}, Via4 under the tab {tab_vias}")
    assert top_vias == 9 and tab_vias == 16
    assert not mim.top.overlaps(mim.plate) and mim.bottom.touches(mim.plate)


def test_mim_refuses_an_unknown_side():
    with pytest.raises(block.LayoutError, match="side"):
        block.mim(new_layout(), "cap", 20_000, 20_000, "up", 5000, "east", 5000)
