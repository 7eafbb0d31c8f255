"""A sweep of one race through a balance: where its points lie, their straight line, and flat steps."""

import math

from taivar import sensor

STEP_FF = 0.2
COUNT = 12
# A step whose change grows by less than this share of the line's own growth counts as flat.
FLAT_SHARE = 0.1


def capacitances(balance_ff, step_ff=STEP_FF, count=COUNT):
    """count sense capacitances step_ff apart, centred on balance_ff."""
    if not (isinstance(balance_ff, (int, float)) and math.isfinite(balance_ff) and balance_ff > 0):
        raise ValueError(f"{balance_ff!r} is no balance capacitance in fF")
    if not (isinstance(step_ff, (int, float)) and math.isfinite(step_ff) and step_ff > 0):
        raise ValueError(f"{step_ff!r} is no step in fF")
    if not isinstance(count, int) or isinstance(count, bool) or count < 3:
        raise ValueError(f"{count!r} points are too few for a line")
    return [balance_ff + (number - (count - 1) / 2) * step_ff for number in range(count)]


def checked(points):
    """The (capacitance_ff, change) pairs as floats, sorted by capacitance."""
    try:
        points = sorted((float(c), float(d)) for c, d in points)
    except (TypeError, ValueError) as error:
        raise ValueError(f"points are not pairs of numbers: {error}") from None
    if len(points) < 3:
        raise ValueError(f"{len(points)} points are too few for a line and its deviation")
    if not all(math.isfinite(c) and math.isfinite(d) for c, d in points):
        raise ValueError(f"points {points} are not all finite")
    if len({c for c, _ in points}) < len(points):
        raise ValueError("two points share a capacitance")
    return points


def line(points):
    """Least-squares slope (change per fF) and intercept of the change against capacitance."""
    return sensor.least_squares(checked(points))


def worst_deviation_ff(points):
    """The largest distance in fF of a point from the least-squares line, read along the capacitance."""
    slope, intercept = line(points)
    if slope <= 0:
        raise ValueError(f"the change falls with capacitance ({slope:.3g} a fF): an edge or sign is swapped")
    return max(abs(d - slope * c - intercept) for c, d in checked(points)) / slope


def widest_flat_ff(points):
    """The widest span of capacitance between neighbouring points over which the change does not grow,
    growth under FLAT_SHARE of the line's own counting as none. Zero when every step grows."""
    slope, _ = line(points)
    points = checked(points)
    widest = 0.0
    start = None
    for (c0, d0), (c1, d1) in zip(points, points[1:]):
        if d1 - d0 < FLAT_SHARE * abs(slope) * (c1 - c0):
            start = c0 if start is None else start
            widest = max(widest, c1 - start)
        else:
            start = None
    return widest
