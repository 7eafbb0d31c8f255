import math
from pathlib import Path

import pytest

from taivar import macro

FF = 1e-15


BLOCKS = Path(__file__).parent / "cases/blocks_schematic.spice"


def test_the_error_is_the_last_window_less_the_target():
    error, drift = macro.settled_error(321.0 * FF, 321.2 * FF, 320 * FF, 50e-6, 100, 0.3)
    assert error == pytest.approx(1.2)
    assert drift == pytest.approx(0.2)


def test_a_window_below_the_target_gives_a_negative_error_and_drift():
    error, drift = macro.settled_error(319.0 * FF, 318.8 * FF, 320 * FF, 50e-6, 100, 0.3)
    assert error == pytest.approx(-1.2)
    assert drift == pytest.approx(-0.2)


@pytest.mark.parametrize("first, second", [(320.0, 320.5), (320.5, 320.0)])
def test_a_loop_that_still_moves_has_no_error(first, second):
    error, drift = macro.settled_error(first * FF, second * FF, 320 * FF, 50e-6, 100, 0.3)
    assert math.isnan(error)
    assert abs(drift) == pytest.approx(0.5)


@pytest.mark.parametrize("lock_s", [None, math.nan, 120e-6])
def test_a_loop_that_never_locked_or_locked_late_has_no_error(lock_s):
    assert math.isnan(macro.settled_error(320 * FF, 320 * FF, 320 * FF, lock_s, 100, 0.3)[0])


@pytest.mark.parametrize("value", [320.0, math.nan, 0.0])
def test_a_capacitance_that_is_no_sense_capacitance_fails(value):
    with pytest.raises(ValueError):
        macro.settled_error(value, 320 * FF, 320 * FF, 50e-6, 100, 0.3)


def test_the_integrator_is_released_on_the_64th_edge_after_pd():
    # PD falls at 2 us, CLK rises at 2.5 us and every microsecond after, and the 64th edge is at 65.5 us.
    assert macro.cycles_after(65.5e-6 + 3e-9, 2.0) == 64
    assert macro.cycles_after(64.5e-6 + 3e-9, 2.0) == 63


def test_a_missing_edge_has_no_count_and_an_early_one_fails():
    assert math.isnan(macro.cycles_after(None, 2.0))
    with pytest.raises(ValueError):
        macro.cycles_after(1e-6, 2.0)


def test_pd_must_return_after_its_release():
    with pytest.raises(ValueError):
        macro.pins(0.25, 13, pd_release_us=10, pd_again_us=5)
    assert macro.pins(0.25, 13)["trim_bit0"] == 1


def test_a_held_start_gives_the_membrane_its_position():
    held = macro.pins(0.25, 13, start_position=0.1957, start_release_us=30)
    assert held["start_held"] == 1 and float(held["start_position"]) == pytest.approx(0.1957)
    assert held["start_release"] == "30u"
    free = macro.pins(0.25, 13)
    assert free["start_held"] == 0 and free["start_release"] == 0.0


@pytest.mark.parametrize("release", [-1.0, math.inf, math.nan])
def test_a_membrane_let_go_before_the_start_or_never_fails(release):
    with pytest.raises(ValueError):
        macro.pins(0.25, 13, start_position=0.2, start_release_us=release)


@pytest.mark.parametrize("position", [-1.0, -2.0, math.nan])
def test_a_start_position_at_or_past_the_sense_electrode_fails(position):
    with pytest.raises(ValueError):
        macro.pins(0.25, 13, start_position=position)


def test_the_sensor_schematic_goes_in_only_where_the_netlist_lacks_it():
    parameters = macro.pins(0.25, 13)
    schematic = macro.deck("schematic", "header.spice", BLOCKS, parameters, 1.0, "run")
    drawn = macro.deck("drawn", "header.spice", BLOCKS.parent / "blocks_drawn_sensor.spice", parameters, 1.0, "run")
    assert "spice/taivar_sensor.spice" in schematic
    assert "spice/taivar_sensor.spice" not in drawn


def test_the_gate_netlist_stands_in_for_the_rtl():
    parameters = macro.pins(0.25, 13)
    rtl = macro.deck("rtl", "header.spice", BLOCKS, parameters, 1.0, "run")
    gates = macro.deck("gates", "header.spice", BLOCKS, parameters, 1.0, "run", sequencer=macro.GATES)
    assert "d_cosim" in rtl and str(macro.GATES) not in rtl
    assert "d_cosim" not in gates and f".include {macro.GATES}" in gates



# START OF THE HOLD RUN

def test_a_drive_short_of_its_target_raises_the_control():
    # 0.02 of VDDH squared short is 6 mV on the law's 0.3 V span
    assert macro.corrected_control(0.20, 0.30, 0.32) == pytest.approx(0.206)
    assert macro.corrected_control(0.20, 0.32, 0.30) == pytest.approx(0.194)


@pytest.mark.parametrize("control, measured, wanted", [
    (0.20, 0.30, 1.2), (0.20, -0.1, 0.3), (math.nan, 0.3, 0.3), (0.20, math.inf, 0.3), (0.39, 0.30, 0.40),
])
def test_a_garbled_or_unreachable_start_fails(control, measured, wanted):
    with pytest.raises(ValueError):
        macro.corrected_control(control, measured, wanted)
