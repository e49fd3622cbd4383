# Guard ring check

import klayout.db as kdb
import pytest

from lizard.device import box
from lizard.measure import ring
from lizard.measure.layout import MeasureError
from lizard.netlist import Subckt
from lizard.prims import PrimError, guard_ring, pair
from tests.conftest import write
from tests.small import remove

RING = "guard_ring_ptap_ring"


def ringed():
    core, circuit = pair(name="pair_nmos_abba")
    cell, wrapped = guard_ring(core, "ptap", circuit, name="guard_ring_ptap")
    return core, cell, wrapped


def check(path):
    return ring.check(path, RING, "pair_nmos_abba")


def test_passes_on_guard_ring_ptap(drawn):
    print("the signed-off p-tap ring")
    passed, lines = check(f"{drawn}/guard_ring_ptap.gds")
    assert passed, lines


def test_passes_on_guard_ring_ntap(drawn):
    print("the signed-off n-tap ring")
    passed, lines = ring.check(f"{drawn}/guard_ring_ntap.gds", "guard_ring_ntap_ring", "pair_pmos_abba")
    assert passed, lines


def test_one_side_deleted(tmp_path):
    print("ring with its right side deleted")
    _, cell, wrapped = ringed()
    layout = cell.layout()
    ring_cell = layout.cell(RING)
    outer = ring_cell.bbox()
    remove(layout, ring_cell, ["Activ", "Metal1", "Cont", "pSD"],
           kdb.Box(outer.right - 400, outer.bottom - 100, outer.right + 100, outer.top + 100))
    passed, lines = check(write(cell, wrapped, tmp_path))
    assert not passed
    assert any("holes" in line for line in lines)


@pytest.mark.parametrize("layers", [["Activ", "Metal1"], ["Metal1"], ["Activ"]])
def test_five_nm_gap(tmp_path, layers):
    print(f"ring with a 5 nm gap in {layers}")
    _, cell, wrapped = ringed()
    layout = cell.layout()
    ring_cell = layout.cell(RING)
    outer = ring_cell.bbox()
    x = (outer.left + outer.right) // 2 + 1000
    remove(layout, ring_cell, layers, kdb.Box(x, outer.top - 400, x + 5, outer.top + 100))
    passed, lines = check(write(cell, wrapped, tmp_path))
    assert not passed
    failed = [line for line in lines if line.startswith("FAIL")]
    assert len(failed) == len(layers)


def test_device_outside_the_hole(tmp_path):
    print("a device of the enclosed cell beyond the ring")
    core, cell, wrapped = ringed()
    outer = cell.layout().cell(RING).bbox()
    x = outer.right + 1000
    box(core, "Activ", x, 0, x + 1000, 1000)
    box(core, "GatPoly", x + 435, -180, x + 565, 1180)
    passed, lines = check(write(cell, wrapped, tmp_path))
    assert not passed
    assert any("outside the ring's hole" in line for line in lines)


def test_device_under_the_ring(tmp_path):
    print("a device of the enclosed cell under the ring itself")
    core, cell, wrapped = ringed()
    outer = cell.layout().cell(RING).bbox()
    y = (outer.bottom + outer.top) // 2
    box(core, "Activ", outer.left - 500, y, outer.left + 500, y + 500)
    box(core, "GatPoly", outer.left + 100, y - 180, outer.left + 230, y + 680)
    passed, _ = check(write(cell, wrapped, tmp_path))
    assert not passed


def test_ring_placed_with_an_offset(tmp_path):
    print("ring and core placed together away from the origin")
    _, cell, wrapped = ringed()
    layout = cell.layout()
    top = layout.create_cell("shifted")
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(kdb.Trans.R90, 12345, -6780)))
    options = kdb.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path = str(tmp_path / "shifted.gds")
    layout.write(path, options)
    passed, lines = ring.check(path, RING, "pair_nmos_abba")
    assert passed, lines


def test_ring_shifted_off_its_core(tmp_path):
    print("ring moved so that it no longer surrounds the core")
    core, cell, wrapped = ringed()
    layout = cell.layout()
    for instance in cell.each_inst():
        if instance.cell.name == RING:
            instance.transform(kdb.Trans(0, 3000))
    passed, _ = check(write(cell, wrapped, tmp_path))
    assert not passed


def test_missing_file(tmp_path):
    print("missing GDS")
    with pytest.raises(MeasureError, match="no such file"):
        check(str(tmp_path / "none.gds"))
    assert ring.main([str(tmp_path / "none.gds"), "--ring", RING]) == 2


def test_garbled_file(tmp_path):
    print("garbled GDS")
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nthis is not a stream file\n")
    with pytest.raises(MeasureError):
        check(str(path))


def test_missing_ring_cell(drawn):
    print("a ring cell name that is not in the file")
    with pytest.raises(MeasureError, match="no ring cell"):
        ring.check(f"{drawn}/guard_ring_ptap.gds", "mixer_ring", "pair_nmos_abba")


def test_command_line(drawn):
    print("ring check from the command line")
    assert ring.main([f"{drawn}/guard_ring_ptap.gds", "--ring", RING, "--cell", "pair_nmos_abba"]) == 0


@pytest.mark.parametrize("options, message", [
    (dict(kind="pwell"), "kind:"),
    (dict(space=0.395), "space: 0.395 um is under 0.4 um"),
    (dict(space=0.4001), "space: 0.4001 um is not on the 5 nm grid"),
])
def test_guard_ring_bad_options(options, message):
    print(f"guard ring with {options}")
    core, circuit = pair(name="pair_nmos_abba")
    with pytest.raises(PrimError, match=message):
        guard_ring(core, circuit=circuit, **options)


def test_guard_ring_net_defaults():
    print("ring net: B of the enclosed circuit, else VSS or VDD")
    core, circuit = pair(name="pair_nmos_abba")
    assert guard_ring(core, "ptap", circuit, name="one")[1].ports[-1] == "B"
    assert guard_ring(core, "ntap", name="two")[1] is None
    bare = Subckt("bare", ["X"])
    assert guard_ring(core, "ptap", bare, name="three")[1].ports == ["X", "VSS"]
    assert guard_ring(core, "ntap", bare, name="four")[1].ports == ["X", "VDD"]
