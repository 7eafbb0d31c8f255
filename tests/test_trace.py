import pytest

from taivar import trace
from taivar.loopfilter import MeasurementError


def square(duties, period=1e-6, points=200, high=3.3):
    """A trace whose drive is high for duty of each period from its start, sampled evenly."""
    time, drive = [], []
    for number, duty in enumerate(duties):
        for step in range(points):
            moment = (number + step / points) * period
            time.append(moment)
            drive.append(high if step / points < duty else 0.0)
    return {"time": time, "drive": drive, "high": [high] * len(time), "hold": [0.2 + moment * 1e3 for moment in time],
            "capacitance": [320e-15] * len(time)}


def test_each_period_gets_its_own_duty():
    rows = trace.cycles(square([0.3, 0.7, 0.5, 0.5]), 0.0)
    assert [row[1] for row in rows] == pytest.approx([0.3, 0.7, 0.5], abs=0.01)
    rows = trace.cycles(square([0.7, 0.3, 0.5, 0.5]), 0.0)
    assert [row[1] for row in rows] == pytest.approx([0.7, 0.3, 0.5], abs=0.01)


def test_the_hold_node_is_read_in_the_low_half():
    rows = trace.cycles(square([0.4, 0.4, 0.4]), 0.0)
    assert rows[1][2] == pytest.approx(0.2 + 1.75e-6 * 1e3, abs=1e-5)


def test_a_start_past_the_trace_fails():
    with pytest.raises(MeasurementError):
        trace.cycles(square([0.4, 0.4]), 5e-6)
