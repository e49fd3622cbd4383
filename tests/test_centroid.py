# Gate area and centroid measurement

import pytest

from lizard.measure import centroid
from lizard.measure.layout import MeasureError
from tests.small import gates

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
