# ac gain held against the switching gain

import pytest

from lizard.measure.bound import BoundError, compare, passed

SWITCHING = {3.1e9: 21.7, 4.5e9: 18.1, 5.0e9: 16.3}


def shifted(offsets):
    return {frequency: gain + offsets.get(frequency, -0.2) for frequency, gain in SWITCHING.items()}


@pytest.mark.parametrize("offset, holds", [(-0.2, True), (0.0, True), (-0.5, True), (0.1, False), (-0.6, False),
                                           (0.01, False), (-0.51, False)])
@pytest.mark.parametrize("frequency", sorted(SWITCHING))
def test_one_point_past_the_window(frequency, offset, holds):
    print(f"ac {offset:+.2f} dB against the switching gain at {frequency / 1e9:g} GHz, the others -0.2 dB")
    points = compare(shifted({frequency: offset}), SWITCHING)
    assert passed(points) == holds
    assert [point.frequency for point in points] == sorted(SWITCHING)


@pytest.mark.parametrize("order", [1, -1])
def test_either_order_of_inputs(order):
    print(f"gains given in order {order}: ac 0.1 dB under switching at 3.1 GHz and 0.6 dB over at 5 GHz both fail")
    ac = dict(list(shifted({3.1e9: 0.1, 5.0e9: -0.6}).items())[::order])
    switching = dict(list(SWITCHING.items())[::order])
    points = {point.frequency: point for point in compare(ac, switching)}
    assert not points[3.1e9].passed and not points[5.0e9].passed and points[4.5e9].passed
    assert points[3.1e9].difference == pytest.approx(0.1)
    assert points[5.0e9].difference == pytest.approx(-0.6)


@pytest.mark.parametrize("ac, switching", [({}, {}), ({3.1e9: 20.0}, {4.5e9: 20.0}),
                                           ({3.1e9: float("nan")}, {3.1e9: 20.0})])
def test_refuses_gains_that_do_not_pair(ac, switching):
    print(f"ac {ac} against switching {switching} is refused")
    with pytest.raises(BoundError):
        compare(ac, switching)
