# Gate area and centroid measurement

import klayout.db as kdb
import pytest

from lizard.measure import centroid
from lizard.measure.layout import MeasureError, read
from tests.small import drain_gates, gates, mims, strips

W = 2000


def test_hand_calculation(tmp_path):
    print("centroid of unequal gates against a hand calculation")
    path = gates(tmp_path / "hand.gds", a=[(0, W), (1000, W // 2)], b=[(500, W)])
    first, second = centroid.measure(path, nets=("GA", "GB"))
    # GA: 130 x 2000 at x 65, 130 x 1000 at x 1065; y centres 1000 and 500
    assert first.area == 130 * 2000 + 130 * 1000
    assert first.x == pytest.approx((260000 * 65 + 130000 * 1065) / 390000)
    assert first.y == pytest.approx((260000 * 1000 + 130000 * 500) / 390000)
    assert first.fingers == 2 and sorted(first.widths) == [1000, 2000] and first.lengths == [130, 130]
    assert second.x == pytest.approx(565) and second.y == pytest.approx(1000)


@pytest.mark.parametrize("order", [("GA", "GB"), ("GB", "GA")])
def test_common_centroid_passes(tmp_path, order):
    print(f"ABBA in the order {order}")
    path = gates(tmp_path / "abba.gds", a=[(0, W), (1530, W)], b=[(510, W), (1020, W)])
    passed, distance, _ = centroid.compare(*centroid.measure(path, nets=order))
    assert passed and distance == pytest.approx(0)


@pytest.mark.parametrize("order", [("GA", "GB"), ("GB", "GA")])
def test_five_nm_apart_fails(tmp_path, order):
    print(f"centroids 5 nm apart in the order {order}")
    path = gates(tmp_path / "off.gds", a=[(0, W), (1540, W)], b=[(510, W), (1020, W)])
    passed, distance, lines = centroid.compare(*centroid.measure(path, nets=order))
    assert not passed and distance == pytest.approx(5)
    assert any("more than 1 nm" in line for line in lines)


def test_one_nm_passes_just(tmp_path):
    print("centroid within the 1 nm limit, and a tolerance just under it")
    path = gates(tmp_path / "edge.gds", a=[(0, W), (1540, W)], b=[(510, W), (1020, W)])
    first, second = centroid.measure(path)
    assert centroid.compare(first, second, tolerance=5.0)[0]
    assert not centroid.compare(first, second, tolerance=4.99)[0]


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_area_fails(tmp_path, swap):
    print("equal centroids, unequal gate area, both orders")
    a, b = [(0, W), (1530, W)], [(765, W)]
    if swap:
        a, b = b, a
    path = gates(tmp_path / "area.gds", a=a, b=b)
    passed, distance, lines = centroid.compare(*centroid.measure(path))
    assert not passed and distance == pytest.approx(0)
    assert any("areas differ" in line for line in lines)


def test_missing_file_fails(tmp_path):
    print("missing GDS")
    with pytest.raises(MeasureError, match="no such file"):
        centroid.measure(str(tmp_path / "none.gds"))
    assert centroid.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    print("garbled GDS")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file" * 3)
    with pytest.raises(MeasureError, match="not a readable layout"):
        centroid.measure(str(path))
    assert centroid.main([str(path)]) == 2


def test_net_without_gates_fails(tmp_path):
    print("a named net with no gate")
    path = gates(tmp_path / "abba.gds", a=[(0, W), (1530, W)], b=[(510, W), (1020, W)])
    with pytest.raises(MeasureError, match="no gate on net GC"):
        centroid.measure(path, nets=("GA", "GC"))


@pytest.mark.parametrize("offset, passed", [(1.0, True), (1.01, False)])
def test_default_limit_edges(offset, passed):
    print(f"centroids {offset} nm apart against the 1 nm limit, both orders")
    first = centroid.Gates("GA", 1000, 0.0, 0.0, 1, [1000], [130])
    second = centroid.Gates("GB", 1000, 0.0, offset, 1, [1000], [130])
    assert centroid.compare(first, second)[0] is passed
    assert centroid.compare(second, first)[0] is passed


# mirror gates grouped by drain: DR once in the middle, D1 twice around it
MIRROR = [(0, "D1"), (2250, "DR"), (4500, "D1")]


@pytest.mark.parametrize("order", ["reference first", "output first"])
def test_drain_grouping_one_to_two(tmp_path, order):
    print(f"1:2 gates grouped by drain net, {order}")
    path = drain_gates(tmp_path / "mirror.gds", MIRROR)
    nets, ratio = (("DR", "D1"), (1, 2)) if order == "reference first" else (("D1", "DR"), (2, 1))
    first, second = centroid.measure(path, nets=nets, by="drain")
    passed, distance, _ = centroid.compare(first, second, ratio=ratio)
    assert passed and distance == pytest.approx(0)
    assert {first.fingers, second.fingers} == {1, 2}
    assert not centroid.compare(first, second)[0]


@pytest.mark.parametrize("order", ["reference first", "output first"])
def test_drain_grouping_five_nm_apart_fails(tmp_path, order):
    print(f"1:2 gates with one output gate 10 nm out, centroids 5 nm apart, {order}")
    path = drain_gates(tmp_path / "mirror.gds", [(0, "D1"), (2250, "DR"), (4510, "D1")])
    nets, ratio = (("DR", "D1"), (1, 2)) if order == "reference first" else (("D1", "DR"), (2, 1))
    first, second = centroid.measure(path, nets=nets, by="drain")
    passed, distance, _ = centroid.compare(first, second, ratio=ratio)
    assert not passed and distance == pytest.approx(5)


def test_drain_grouping_command_line(tmp_path):
    print("centroid command line by drain with a ratio")
    path = drain_gates(tmp_path / "mirror.gds", MIRROR)
    assert centroid.main([path, "--by", "drain", "--nets", "DR", "D1", "--ratio", "1:2"]) == 0
    assert centroid.main([path, "--by", "drain", "--nets", "DR", "D1"]) == 1
    assert centroid.main([path, "--by", "drain", "--nets", "DR", "D1", "--ratio", "1:x"]) == 2
    assert centroid.main([path, "--by", "drain", "--nets", "DR", "D2"]) == 2


def test_gate_between_two_drains_fails(tmp_path):
    print("a gate with two different drains beside it cannot be filed")
    path = drain_gates(tmp_path / "bad.gds", [(0, "DR")])
    layout = read(path)
    cell = layout.top_cell()
    texts = layout.layer(8, 25)
    for shape in cell.shapes(texts).each():
        if shape.text.string == "S":
            shape.text = kdb.Text("D1", shape.text.trans)
    layout.write(path)
    with pytest.raises(MeasureError, match="between two drains"):
        centroid.measure(path, nets=("DR", "D1"), by="drain")


# resistor strips ABBA, and MIM units ABBA over BAAB
ABBA_STRIPS = [(0, "A1", "A2"), (1000, "B1", "B2"), (2000, "B1", "B2"), (3000, "A1", "A2")]
MIMS = [(0, 0, "TA"), (7000, 0, "TB"), (14000, 0, "TB"), (21000, 0, "TA"),
        (0, 7000, "TB"), (7000, 7000, "TA"), (14000, 7000, "TA"), (21000, 7000, "TB")]

# each grouping's drawing, its items as drawn and with one A moved, and what each half holds
GROUPINGS = {
    "body": dict(draw=strips, items=ABBA_STRIPS, what="ABBA resistor strips grouped by net",
                 moved=ABBA_STRIPS[:3] + [(3010, "A1", "A2")], change="ABBA strips with the last A 10 nm out",
                 half=dict(fingers=2, widths=[500, 500], lengths=[1800, 1800])),
    "mim": dict(draw=mims, items=MIMS, what="MIM units ABBA/BAAB grouped by top-plate net",
                moved=MIMS[:-2] + [(14020, 7000, "TA"), (21000, 7000, "TB")],
                change="ABBA/BAAB with one TA unit 20 nm out", half=dict(fingers=4, area=4 * 5000 * 5000)),
}


@pytest.mark.parametrize("by, first_net, second_net", [("body", "A1", "B1"), ("body", "B2", "A2"),
                                                         ("mim", "TA", "TB"), ("mim", "TB", "TA")])
def test_grouping(tmp_path, by, first_net, second_net):
    grouping, nets = GROUPINGS[by], (first_net, second_net)
    print(f"{grouping['what']}, {nets}")
    path = grouping["draw"](tmp_path / "cc.gds", grouping["items"])
    first, second = centroid.measure(path, nets=nets, by=by)
    passed, distance, _ = centroid.compare(first, second)
    assert passed and distance == pytest.approx(0)
    for group in (first, second):
        for name, value in grouping["half"].items():
            assert getattr(group, name) == value, f"{group.net} {name}"


@pytest.mark.parametrize("by, first_net, second_net", [("body", "A1", "B1"), ("body", "B1", "A1"),
                                                         ("mim", "TA", "TB"), ("mim", "TB", "TA")])
def test_grouping_five_nm_apart_fails(tmp_path, by, first_net, second_net):
    grouping, nets = GROUPINGS[by], (first_net, second_net)
    print(f"{grouping['change']}, centroids 5 nm apart, {nets}")
    path = grouping["draw"](tmp_path / "off.gds", grouping["moved"])
    passed, distance, _ = centroid.compare(*centroid.measure(path, nets=nets, by=by))
    assert not passed and distance == pytest.approx(5)


@pytest.mark.parametrize("by", ["drain", "body", "mim"])
def test_new_groupings_refuse_missing_and_garbled_files(tmp_path, by):
    print(f"missing and garbled GDS grouped by {by}")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file" * 3)
    for path in (tmp_path / "none.gds", garbled):
        with pytest.raises(MeasureError):
            centroid.measure(str(path), nets=("A1", "B1"), by=by)
        assert centroid.main([str(path), "--by", by, "--nets", "A1", "B1"]) == 2
