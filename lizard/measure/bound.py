# ac gain against the gain with the mixer switching

from collections import namedtuple

WINDOW_DB = 0.5

Point = namedtuple("Point", "frequency ac switching difference passed")


class BoundError(ValueError):
    """Gains that cannot be compared."""


def compare(ac, switching, window=WINDOW_DB):
    """Points of ac (dB by frequency) against the switching gain; ac must read at or below it and within window."""
    if not ac or set(ac) != set(switching):
        raise BoundError(f"ac has gains at {sorted(ac)} GHz-points, switching at {sorted(switching)}")
    points = []
    for frequency in sorted(ac):
        low, high = ac[frequency], switching[frequency]
        if low != low or high != high:
            raise BoundError(f"a gain at {frequency / 1e9:g} GHz is not a number")
        difference = low - high
        points.append(Point(frequency, low, high, difference, -window <= difference <= 0))
    return points


def passed(points):
    return all(point.passed for point in points)
