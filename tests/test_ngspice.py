import shutil
from pathlib import Path

import pytest

from taivar import loop, ngspice

RC_DECK = """rc
v1 a 0 pulse(0 1 0 1n 1n 10u 20u)
r1 a b 1k
c1 b 0 1n
.tran 10n 5u
.control
run
meas tran tau when v(b)=0.6321 rise=1
.endc
.end
"""

LOG = """
No. of Data Rows : 548
c_first             =  3.200100e-13
v_first             =  2.61e-01 at=  5.0e-05
c_first             =  3.300000e-13
"""


def test_figures_take_the_last_value_in_lower_case():
    found = ngspice.check(LOG.replace("c_first", "C_First"), ["c_first", "v_first"])
    assert found == {"c_first": pytest.approx(3.3e-13), "v_first": pytest.approx(0.261)}


@pytest.mark.parametrize("text, words", [
    (LOG + "Error: measure  lock_s  when(WHEN) : out of interval\n", "out of interval"),
    (LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", "Timestep too small"),
    (LOG + "tran simulation(s) aborted\n", "aborted"),
    (LOG.replace("v_first", "v_other"), "no figure v_first"),
    (LOG.replace("2.61e-01", "nan"), "nan"),
])
def test_a_run_that_went_wrong_or_lacks_a_figure_fails(text, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.check(text, ["c_first", "v_first"])


def test_a_time_reversal_of_3_ps_passes_and_one_of_150_ps_fails():
    small = "Error: time reversal (6.5500791e-05->6.550078808e-05) in Icarus Shim VPI!\n"
    assert ngspice.check(LOG + small + small, ["c_first"])["c_first"] == pytest.approx(3.3e-13)
    for line, words in [("Error: time reversal (6.5500791e-05->6.5500641e-05) in Icarus Shim VPI!\n", "time reversal"),
                        ("Error: time reversal (6.5500791e-05->6.55e-05) in Icarus Shim VPI!\n", "time reversal"),
                        ("Error: time reversal (6.550078808e-05->6.5500791e-05) in Icarus Shim VPI!\n", "does not go back"),
                        ("Error: time reversal (6.55e-05->six) in Icarus Shim VPI!\n", "unreadable")]:
        with pytest.raises(ngspice.SimulationError, match=words):
            ngspice.check(LOG + line, ["c_first"])


def test_only_an_optional_measure_may_fail():
    text = LOG + "Error: measure  lock_s  when(WHEN) : out of interval\n meas tran lock_s when v(lock)=0.6 rise=1 failed!\n"
    assert "lock_s" not in ngspice.check(text, ["c_first"], optional=["lock_s"])
    assert ngspice.check(LOG + "lock_s = 1.5e-04\n", ["c_first"], optional=["lock_s"])["lock_s"] == pytest.approx(1.5e-4)
    with pytest.raises(ngspice.SimulationError):
        ngspice.check(text.replace("lock_s", "lock_time"), ["c_first"], optional=["lock_s"])


def test_header_replaces_exactly_one_temperature_and_supply(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib models mos_ff\n.temp 125\n.param vdd=1.32\n.param vddh=3.63\n")
    text = ngspice.header(path, temp=27, vdd=1.2)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text and ".param vddh=3.63" in text and "125" not in text
    path.write_text(".lib models mos_ff\n")
    with pytest.raises(ngspice.SimulationError, match="temp"):
        ngspice.header(path, temp=27)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_real_run_gives_the_rc_time_constant(tmp_path):
    found = ngspice.run(RC_DECK, tmp_path, "rc", ["tau"])
    assert found["tau"] == pytest.approx(1e-6, rel=0.02)


@pytest.mark.parametrize("duty, volts", [(0, 0.1), (0.5, 0.25), (1, 0.4), (0.2, 0.16)])
def test_pwm_law_both_ways(duty, volts):
    assert loop.control_voltage(duty) == pytest.approx(volts)
    assert loop.duty(volts) == pytest.approx(duty)


def test_pwm_law_clips_and_refuses():
    assert loop.duty(0.05) == 0 and loop.duty(0.5) == 1
    with pytest.raises(ValueError):
        loop.control_voltage(1.2)


def test_trim_bits_put_the_least_significant_bit_on_trim0():
    assert loop.trim_bits(13) == {"trim_bit0": 1, "trim_bit1": 0, "trim_bit2": 1, "trim_bit3": 1, "trim_bit4": 0}
    assert loop.trim_bits(16)["trim_bit4"] == 1 and loop.trim_bits(16)["trim_bit0"] == 0
    for wrong in (32, -1, 3.0):
        with pytest.raises(ValueError):
            loop.trim_bits(wrong)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_run_that_stops_early_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(RC_DECK.replace("r1 a b 1k", "r1 a b 1k\nb1 b 0 i=1/0"), tmp_path, "stops", ["tau"])


# SCHEMATIC OR DRAWN CELL

CASES = Path(__file__).parent / "cases"


def test_a_drawn_cell_in_the_netlist_keeps_its_schematic_out():
    assert ngspice.schematic_unless_given(CASES / "blocks_drawn_sensor.spice", "taivar_sensor") == ""
    include = ngspice.schematic_unless_given(CASES / "blocks_schematic.spice", "taivar_sensor")
    assert include == f".include {ngspice.ROOT}/spice/taivar_sensor.spice"
    assert ngspice.schematic_unless_given(CASES / "blocks_drawn_sensor.spice", "taivar_race") == ""


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.schematic_unless_given(tmp_path / "absent.spice", "taivar_sensor")
