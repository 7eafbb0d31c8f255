import math

import pytest

from taivar import sweep

SLOPE = 47e-6  # V per fF


def straight(capacitance_ff, balance_ff=229.7):
    return SLOPE * (capacitance_ff - balance_ff)


# PLACEMENT

def test_capacitances_are_centred_steps():
    points = sweep.capacitances(229.4)
    assert len(points) == 12
    assert points[0] == pytest.approx(228.3)
    assert points[-1] == pytest.approx(230.5)
    assert points[1] - points[0] == pytest.approx(0.2)
    assert sum(points) / len(points) == pytest.approx(229.4)


@pytest.mark.parametrize("args", [(float("nan"),), (229e-15 * 0,), ("229",), (229.0, -0.2), (229.0, 0.2, 2)])
def test_capacitances_refuse_bad_input(args):
    with pytest.raises(ValueError):
        sweep.capacitances(*args)


# LINE

def test_line_known_answer():
    points = [(c, straight(c)) for c in sweep.capacitances(229.7)]
    slope, intercept = sweep.line(points)
    assert slope == pytest.approx(SLOPE, rel=1e-9)
    assert -intercept / slope == pytest.approx(229.7, abs=1e-9)
    assert sweep.worst_deviation_ff(points) == pytest.approx(0.0, abs=1e-9)
    assert sweep.widest_flat_ff(points) == 0.0


def test_deviation_of_one_point_known_answer():
    # Five symmetric points with the middle one 10 uV high: the slope stays, the line rises by 2 uV,
    # and the middle point sits 8 uV above it, 0.8 * 10 uV / 47 uV per fF.
    points = [(229.7 + k * 0.2, straight(229.7 + k * 0.2) + (10e-6 if k == 0 else 0)) for k in range(-2, 3)]
    assert sweep.line(points)[0] == pytest.approx(SLOPE, rel=1e-9)
    assert sweep.worst_deviation_ff(points) == pytest.approx(8e-6 / SLOPE, rel=1e-6)


def test_deviation_picks_the_larger_in_both_orders():
    capacitances = [229.7 + k * 0.2 for k in range(-3, 4)]
    for big, small in ((1, 5), (5, 1)):
        points = [(c, straight(c) + (-12e-6 if k == big else 6e-6 if k == small else 0))
                  for k, c in enumerate(capacitances)]
        slope, intercept = sweep.line(points)
        residuals = [abs(d - slope * c - intercept) / slope for c, d in points]
        assert residuals[big] > residuals[small] * 1.5
        assert sweep.worst_deviation_ff(points) == pytest.approx(residuals[big], rel=1e-12)
        assert sweep.worst_deviation_ff(points[::-1]) == pytest.approx(residuals[big], rel=1e-12)


def test_deviation_refuses_a_falling_line():
    points = [(c, -straight(c)) for c in sweep.capacitances(229.7)]
    with pytest.raises(ValueError, match="swapped"):
        sweep.worst_deviation_ff(points)


# FLAT STEPS

DEAD_BAND = [(228.6, -37.1e-6), (228.8, -22.4e-6), (229.0, 0.22e-6), (229.4, 0.22e-6), (229.8, 0.23e-6),
             (230.0, 0.23e-6), (230.2, 7.5e-6), (230.4, 16.7e-6)]


def test_dead_band_known_answer():
    # The race logic whose UP ended at the other comparator: flat from 229.0 to 230.0 fF
    assert sweep.widest_flat_ff(DEAD_BAND) == pytest.approx(1.0, abs=1e-9)
    assert sweep.widest_flat_ff(DEAD_BAND[::-1]) == pytest.approx(1.0, abs=1e-9)
    assert sweep.worst_deviation_ff(DEAD_BAND) > 0.2


def flat_bands(bands):
    """Twelve points 0.2 fF apart from 229.0 fF, the change held over each (first, last) index band."""
    capacitances = [229.0 + k * 0.2 for k in range(12)]
    changes = [straight(c) for c in capacitances]
    for first, last in bands:
        for k in range(first + 1, last + 1):
            changes[k] = changes[first] - 1e-9 * (k - first)
        for k in range(last + 1, 12):
            changes[k] = straight(capacitances[k]) - straight(capacitances[last]) + changes[last]
    return list(zip(capacitances, changes))


@pytest.mark.parametrize("bands, widest", [(((1, 3), (6, 9)), 0.6), (((1, 6), (8, 10)), 1.0)])
def test_flat_picks_the_wider_band_in_both_orders(bands, widest):
    points = flat_bands(bands)
    assert sweep.widest_flat_ff(points) == pytest.approx(widest, abs=1e-9)
    assert sweep.widest_flat_ff(points[::-1]) == pytest.approx(widest, abs=1e-9)


@pytest.mark.parametrize("points", [[], [(229.0, 1e-6), (229.2, 2e-6)], [(229.0, 1e-6), (229.0, 2e-6), (229.2, 3e-6)],
                                    [(229.0, float("nan")), (229.2, 1e-6), (229.4, 2e-6)],
                                    [(229.0, "x"), (229.2, 1e-6), (229.4, 2e-6)], [(229.0,), (229.2, 1e-6)]])
def test_bad_points_are_refused(points):
    for measure in (sweep.line, sweep.worst_deviation_ff, sweep.widest_flat_ff):
        with pytest.raises(ValueError):
            measure(points)
