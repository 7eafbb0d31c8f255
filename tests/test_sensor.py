import math
from pathlib import Path

import pytest

from taivar import ngspice, sensor

NETLIST = Path(__file__).parent / "cases/blocks_schematic.spice"


# TUNING LAW

def test_tuning_voltage_is_threshold_at_reference():
    assert sensor.tuning_voltage(sensor.REFERENCE_FF) == pytest.approx(0.25, abs=1e-12)


def test_tuning_voltage_known_answer():
    expected = 0.25 * (355 + sensor.PARASITIC_FF) / (sensor.REFERENCE_FF + sensor.PARASITIC_FF)
    assert sensor.tuning_voltage(355.0) == pytest.approx(expected, rel=1e-12)
    assert sensor.tuning_voltage(355.0) > sensor.tuning_voltage(280.0)


@pytest.mark.parametrize("target", [320e-15, float("nan"), "320", None, 5000.0])
def test_tuning_voltage_refuses_bad_targets(target):
    with pytest.raises(ValueError):
        sensor.tuning_voltage(target)


# BALANCE

def line(capacitance_ff, balance_ff=318.7, slope_s=0.45e-9):
    return slope_s * (capacitance_ff - balance_ff)


def test_balance_from_two_points():
    points = [(315.0, line(315.0)), (321.0, line(321.0))]
    assert sensor.balance_capacitance(points) == pytest.approx(318.7, abs=1e-9)
    assert sensor.balance_capacitance(points[::-1]) == pytest.approx(318.7, abs=1e-9)


def test_balance_from_three_points_with_noise():
    points = [(315.0, line(315.0) + 1e-12), (318.0, line(318.0) - 2e-12), (321.0, line(321.0) + 1e-12)]
    assert sensor.balance_capacitance(points) == pytest.approx(318.7, abs=0.01)


def test_balance_refuses_swapped_edges():
    points = [(315.0, -line(315.0)), (321.0, -line(321.0))]
    with pytest.raises(ValueError, match="swapped"):
        sensor.balance_capacitance(points)


@pytest.mark.parametrize("points", [[], [(315.0, 1e-9)], [(315.0, 1e-9), (315.0, 2e-9)],
                                    [(315.0, float("nan")), (321.0, 1e-9)], [(315.0, "x"), (321.0, 1e-9)]])
def test_balance_refuses_bad_points(points):
    with pytest.raises(ValueError):
        sensor.balance_capacitance(points)


# CODE CHOICE

def test_worst_error_keeps_sign_in_both_orders():
    assert sensor.worst_error([1.0, -3.0, 2.0]) == -3.0
    assert sensor.worst_error([3.0, -1.0]) == 3.0
    assert sensor.worst_error([-1.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        sensor.worst_error([])


def test_best_code_in_both_orders():
    errors = {13: [2.0, -1.0, 0.5], 14: [-1.5, 1.0, 1.0]}
    assert sensor.best_code(errors) == 14
    assert sensor.best_code(dict(reversed(list(errors.items())))) == 14


def test_best_code_tie_goes_nearer_nominal():
    assert sensor.best_code({11: [1.0], 14: [-1.0]}) == 14
    assert sensor.best_code({14: [-1.0], 11: [1.0]}) == 14


@pytest.mark.parametrize("errors", [{}, {32: [0.0]}, {-1: [0.0]}, {"13": [0.0]}, {13.0: [0.0]}])
def test_best_code_refuses_bad_input(errors):
    with pytest.raises(ValueError):
        sensor.best_code(errors)


def test_predicted_errors_move_with_tuning_voltage():
    predicted = sensor.predicted_errors([0.0, 0.0, 0.0], 13, 2.0)
    assert predicted[13] == [0.0, 0.0, 0.0]
    assert predicted[14][1] == pytest.approx(2.0)
    ratio = sensor.tuning_voltage(355.0) / sensor.tuning_voltage(320.0)
    assert predicted[12][2] == pytest.approx(-2.0 * ratio)
    assert len(predicted) == 32


def test_trim_parameters_lsb_first():
    assert sensor.trim_parameters(13) == {"trim0": 1, "trim1": 0, "trim2": 1, "trim3": 1, "trim4": 0}
    with pytest.raises(ValueError):
        sensor.trim_parameters(40)


# SEARCH ON A MODEL OF THE SENSOR

SLOPE_V = 39e-6


class Model:
    """Races of a sensor whose reference is short by some fF at code 13, with an LSB of step_ff, read as the
    integrator's change of 39 uV per fF, with bend as the share by which the change per fF grows 5 fF out."""

    def __init__(self, short_ff, pad_scale=1.0, fired=1, log="No. of Data Rows : 4000\n", bend=0.0, step_ff=2.3):
        self.short_ff, self.pad_scale, self.fired, self.log, self.bend = short_ff, pad_scale, fired, log, bend
        self.step_ff = step_ff
        self.decks, self.jobs = [], []

    def balance(self, vtune, code):
        reference = sensor.REFERENCE_FF - self.short_ff + self.step_ff * (code - 13)
        return (reference + sensor.PARASITIC_FF) * vtune / sensor.VTH_V - sensor.PARASITIC_FF

    def change(self, offset_ff):
        return SLOPE_V * offset_ff * (1 + self.bend * min(abs(offset_ff), 5.0) / 5.0)

    def run(self, deck, folder, name, wanted):
        lines = deck.splitlines()
        cmems = [float(line.split("=")[1].strip()[:-1]) for line in lines if line.startswith("alter cmems =")]
        vtunes = [float(line.split("=")[1]) for line in lines if line.startswith("alter vtune =")]
        (settings,) = [line for line in lines if line.startswith(".param trim0=")]
        bits = dict(word.split("=") for word in settings.split()[1:])
        code = sum(int(bits[f"trim{bit}"]) << bit for bit in range(5))
        self.decks.append(name)
        self.jobs.append(len(cmems))
        (Path(folder) / f"{name}.log").write_text(self.log)
        figures = {}
        for index, (capacitance, vtune) in enumerate(zip(cmems, vtunes)):
            pad = sensor.PAD_FF * self.pad_scale
            figures[f"change{index}"] = self.change(capacitance + pad - self.balance(vtune, code))
            figures[f"fired{index}"] = self.fired
            figures[f"pad_scale{index}"] = self.pad_scale
        return {key: figures[key] for key in wanted}


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib models.lib mos_ss\n.temp -40\n.param vdd=1.08\n.param vddh=2.97\n")
    return path


@pytest.fixture(autouse=True)
def cells(monkeypatch, tmp_path):
    monkeypatch.setattr(sensor.ngspice, "standard_cells", lambda: tmp_path / "cells.spice")


def test_balance_errors_with_pad_scale(monkeypatch, tmp_path):
    model = Model(short_ff=0.0, pad_scale=0.9)
    monkeypatch.setattr(sensor.ngspice, "run", model.run)
    errors = sensor.balance_errors(tmp_path, "check", "header", NETLIST, 13)[0]
    assert errors == pytest.approx([0.0, 0.0, 0.0], abs=0.005)
    model.short_ff = 4.0
    errors, slopes = sensor.balance_errors(tmp_path, "check", "header", NETLIST, 13)
    assert slopes == pytest.approx([SLOPE_V] * 3)
    assert errors[1] == pytest.approx(-4.0 * sensor.tuning_voltage(320.0) / sensor.VTH_V, abs=0.005)
    assert errors[0] > errors[1] > errors[2]


def test_balance_errors_race_four_times_near_the_balance(monkeypatch, tmp_path):
    model = Model(short_ff=1.0, bend=0.1)
    monkeypatch.setattr(sensor.ngspice, "run", model.run)
    errors = sensor.balance_errors(tmp_path, "check", "header", NETLIST, 13)[0]
    assert model.jobs == [2, 2]
    expected = [(model.balance(sensor.tuning_voltage(target), 13) - target) for target in sensor.TARGETS_FF]
    assert errors == pytest.approx(expected, abs=0.06)


def test_far_balance_gets_a_third_race(monkeypatch, tmp_path):
    model = Model(short_ff=9.0, bend=0.1)
    monkeypatch.setattr(sensor.ngspice, "run", model.run)
    errors = sensor.balance_errors(tmp_path, "check", "header", NETLIST, 13)[0]
    assert model.jobs == [2, 3]
    expected = [(model.balance(sensor.tuning_voltage(target), 13) - target) for target in sensor.TARGETS_FF]
    assert errors[1] == pytest.approx(expected[1], abs=0.02)
    assert errors == pytest.approx(expected, abs=0.1)
    model.short_ff = -9.0
    assert sensor.balance_errors(tmp_path, "check", "header", NETLIST, 13)[0][1] == pytest.approx(-expected[1],
                                                                                                   abs=0.3)


def test_trim_search_finds_the_code(monkeypatch, tmp_path, header):
    model = Model(short_ff=6.9)
    monkeypatch.setattr(sensor.ngspice, "run", model.run)
    code, errors = sensor.trim_search(tmp_path, header, NETLIST)
    assert code == 16
    assert max(map(abs, errors)) < 0.01
    assert model.decks[:3] == ["trim13_0", "trim13_more_0", "trim21_0"] and model.decks[-1] == "trim16_targets_0"
    assert sum(model.jobs) <= 5 + 1 + sensor.SEARCH_ROUNDS + 2
    written = (tmp_path / "trim_header.spice").read_text()
    assert ".temp 27" in written and ".param vdd=1.2" in written and "mos_ss" in written


def test_trim_search_with_a_large_pad_and_a_bend(monkeypatch, tmp_path, header):
    model = Model(short_ff=-20.0, pad_scale=1.1, bend=0.1)
    monkeypatch.setattr(sensor.ngspice, "run", model.run)
    code, errors = sensor.trim_search(tmp_path, header, NETLIST)
    assert code == 4
    expected = [model.balance(sensor.tuning_voltage(target), code) - target for target in sensor.TARGETS_FF]
    assert errors == pytest.approx(expected, abs=0.1)


def test_trim_search_keeps_code_13_when_it_is_best(monkeypatch, tmp_path, header):
    model = Model(short_ff=0.3)
    monkeypatch.setattr(sensor.ngspice, "run", model.run)
    code, errors = sensor.trim_search(tmp_path, header, NETLIST)
    assert code == 13 and model.decks == ["trim13_0", "trim13_more_0", "trim21_0"]
    assert errors[1] == pytest.approx(-0.3 * sensor.tuning_voltage(320.0) / sensor.VTH_V, abs=0.005)


def test_trim_search_downward(monkeypatch, tmp_path, header):
    model = Model(short_ff=-9.2)
    monkeypatch.setattr(sensor.ngspice, "run", model.run)
    assert sensor.trim_search(tmp_path, header, NETLIST)[0] == 9


@pytest.mark.parametrize("short_ff, code", [(-28.4, 3), (34.7, 25)])
def test_trim_search_at_the_cap_corners(monkeypatch, tmp_path, header, short_ff, code):
    # The reference as at the cmim's wcs and bcs corners, with the refcap's step of about 2.9 fF
    model = Model(short_ff=short_ff, step_ff=2.9)
    monkeypatch.setattr(sensor.ngspice, "run", model.run)
    found, errors = sensor.trim_search(tmp_path, header, NETLIST)
    assert found == code
    assert max(map(abs, errors)) < 2.9 / 2 * 1.1


def test_unfired_comparator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sensor.ngspice, "run", Model(short_ff=0.0, fired=0).run)
    with pytest.raises(ngspice.SimulationError):
        sensor.balance_errors(tmp_path, "check", "header", NETLIST, 13)


def test_stopped_transient_fails(monkeypatch, tmp_path):
    log = "doAnalyses: TRAN:  Timestep too small; time = 3.15e-07\ntran simulation(s) aborted\n"
    monkeypatch.setattr(sensor.ngspice, "run", Model(short_ff=0.0, log=log).run)
    with pytest.raises(ngspice.SimulationError, match="too small"):
        sensor.balance_errors(tmp_path, "check", "header", NETLIST, 13)


def test_header_without_temperature_fails(monkeypatch, tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=1.08\n")
    monkeypatch.setattr(sensor.ngspice, "run", Model(short_ff=0.0).run)
    with pytest.raises(ngspice.SimulationError):
        sensor.trim_search(tmp_path, path, NETLIST)


def test_race_deck_lists_every_job():
    deck = sensor.race_deck("check", "header", NETLIST, 31, [(230.0, 0.23), (236.0, 0.23), (300.0, 0.27)])
    assert deck.count("\ntran 0.1n") == 3
    assert "echo \"change2 = $&change\"" in deck
    assert ".param trim0=1 trim1=1 trim2=1 trim3=1 trim4=1" in deck
    assert "alter cmems = 300.0000f" in deck and "alter vtune = 0.270000" in deck
    assert "\nreset\n" not in deck and "alterparam" not in deck
    assert "xdut VDD VSS CLK PD VTH VTUNE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE integrator_reset taivar_balance" in deck


def test_race_reads_the_integrating_capacitor_around_the_race():
    deck = sensor.race_deck("check", "header", NETLIST, 13, [(270.0, 0.25)])
    assert "let held = v(xdut.integrator_out) - v(xdut.integral)" in deck
    assert "let change = after - before" in deck
    release_ns, fall_ns = sensor.CLOCK_NS + 50, sensor.CLOCK_NS + sensor.PERIOD_NS / 2
    assert sensor.RELEASE_NS < sensor.CLOCK_NS < sensor.BEFORE_NS < release_ns
    assert fall_ns + 100 < sensor.AFTER_NS < sensor.STOP_NS < sensor.CLOCK_NS + sensor.PERIOD_NS
    assert f"at={sensor.AFTER_NS:g}n" in deck and f"tran 0.1n {sensor.STOP_NS:g}n 0 {sensor.STEP_NS:g}n" in deck


def test_one_race_a_target_with_known_slopes(monkeypatch, tmp_path):
    model = Model(short_ff=2.0)
    monkeypatch.setattr(sensor.ngspice, "run", model.run)
    centres = [283.0, 318.0, 350.0]
    errors, _ = sensor.balance_errors(tmp_path, "check", "header", NETLIST, 13, centres, [SLOPE_V] * 3)
    assert model.jobs == [3]
    assert errors[1] == pytest.approx(-2.0 * sensor.tuning_voltage(320.0) / sensor.VTH_V, abs=0.005)
    with pytest.raises(ValueError, match="swapped"):
        sensor.balance_errors(tmp_path, "check", "header", NETLIST, 13, centres, [-SLOPE_V] * 3)
    with pytest.raises(ValueError):
        sensor.balance_errors(tmp_path, "check", "header", NETLIST, 13, centres[:2], [SLOPE_V] * 3)


def test_swapped_sign_of_the_change_fails(monkeypatch, tmp_path):
    model = Model(short_ff=0.0)
    model.change = lambda offset_ff: -SLOPE_V * offset_ff
    monkeypatch.setattr(sensor.ngspice, "run", model.run)
    with pytest.raises(ValueError, match="swapped"):
        sensor.balance_errors(tmp_path, "check", "header", NETLIST, 13)


def test_stopped_deck_runs_again_with_the_next_setting(monkeypatch, tmp_path):
    model = Model(short_ff=0.0)
    calls = []

    def run(deck, folder, name, wanted):
        calls.append(name)
        if len(calls) == 1:
            raise ngspice.SimulationError(f"{name}: ngspice exited with 1")
        return model.run(deck, folder, name, wanted)

    monkeypatch.setattr(sensor.ngspice, "run", run)
    errors, _ = sensor.balance_errors(tmp_path, "check", "header", NETLIST, 13)
    assert calls == ["check_0", "check_1", "check_more_0"]
    assert errors == pytest.approx([0.0, 0.0, 0.0], abs=0.005)


# BALANCE CIRCUIT

def test_balance_circuit_keeps_the_loop_filter():
    circuit = sensor.balance_circuit((sensor.ROOT / "spice/taivar.spice").read_text())
    lines = circuit.splitlines()
    assert lines[0] == f".subckt taivar_balance {sensor.PORTS}" and lines[-1] == ".ends taivar_balance"
    names = [line.split()[0] for line in lines[1:-1]]
    for kept in ("xbias", "xcommon", "xsensor", "xrace", "xpump", "xintegrator", "xlowpass", "xclock_gate", "xw16"):
        assert kept in names
    for dropped in ("xpwm", "xsequencer", "xpoweron", "xlevelshift", "xdriver", "xw11", "xw19"):
        assert dropped not in names
    assert "chold proportional control 0.85p" in lines


TOP = """.subckt taivar VDD VSS CLK
xbias VDD VSS pd pdb vbp vbn taivar_bias
{body}
.ends taivar
"""


@pytest.mark.parametrize("text", ["", ".subckt other A\n.ends other\n", TOP.format(body=""),
                                  TOP.format(body="xintegrator a b taivar_integrator").replace(".ends taivar\n", ""),
                                  TOP + TOP])
def test_balance_circuit_refuses_garbled_netlists(text):
    with pytest.raises(ValueError):
        sensor.balance_circuit(text)


def test_sense_rms_of_a_ramp_to_clk_fall():
    # VTH after 108 ns at 320 fF, so 1.042 V at CLK fall, 450 ns after release, and rms 1.042 * sqrt(0.15)
    assert sensor.sense_rms_v(320) == pytest.approx(0.4034, abs=0.0005)
    assert sensor.sense_rms_v(280) > sensor.sense_rms_v(355)


@pytest.mark.parametrize("capacitance", [0.0, -320.0, math.nan])
def test_sense_rms_of_no_capacitance_fails(capacitance):
    with pytest.raises(ValueError):
        sensor.sense_rms_v(capacitance)


# INPUT CHARGE

def crossing_ns(threshold_v, parasitic_ff, current_ua=0.5, capacitor_ff=300.0, constant_fc=4.0):
    # charge to the threshold in fC over the current in uA gives ns
    return (capacitor_ff * threshold_v + parasitic_ff * threshold_v + constant_fc) / current_ua


def log_of(thresholds, parasitics, current_ua=0.5, capacitor_ff=300.0):
    lines = ["Circuit: comparator input charge", f"charge_current_ua = {current_ua}",
             f"charge_capacitor_ff = {capacitor_ff}", "crossing_210_low    =  1.627800e-07"]
    for threshold, parasitic in zip(thresholds, parasitics):
        lines += [f"threshold_v = {threshold}", f"crossing_ns = {crossing_ns(threshold, parasitic):.6f}"]
    return "\n".join(lines) + "\n"


def test_charge_slope_known_answer():
    thresholds = [0.20, 0.22, 0.24, 0.26]
    crossings = [crossing_ns(0.20, 30.0), crossing_ns(0.22, 30.0), crossing_ns(0.24, 40.0), crossing_ns(0.26, 40.0)]
    slopes = sensor.charge_slopes(thresholds, crossings, 0.5, 300.0)
    assert [middle for middle, _ in slopes] == pytest.approx([0.21, 0.25])
    assert [slope for _, slope in slopes] == pytest.approx([30.0, 40.0], abs=1e-6)


def test_charge_figures_less_the_parasitic():
    text = log_of([0.20, 0.22, 0.24, 0.26, 0.28, 0.30], [25.0, 25.0, 30.0, 30.0, 36.0, 36.0])
    lines = [line.split(" = ") for line in sensor.charge_figures(text, parasitic_ff=30.0)]
    assert [name for name, _ in lines] == ["charge_slope_ff"] * 3 + ["charge_slope_error_ff"] * 3
    assert [float(value) for _, value in lines] == pytest.approx([25.0, 30.0, 36.0, -5.0, 0.0, 6.0], abs=1e-3)


def test_charge_slope_follows_current_and_capacitor():
    crossings = [crossing_ns(0.24, 30.0, 1.0, 200.0), crossing_ns(0.26, 30.0, 1.0, 200.0)]
    assert sensor.charge_slopes([0.24, 0.26], crossings, 1.0, 200.0)[0][1] == pytest.approx(30.0, abs=1e-6)
    assert sensor.charge_slopes([0.24, 0.26], crossings, 0.5, 200.0)[0][1] == pytest.approx(-85.0, abs=1e-6)


def test_charge_slope_refuses_swapped_edges_and_thresholds():
    crossings = [crossing_ns(0.24, 30.0), crossing_ns(0.26, 30.0)]
    with pytest.raises(ValueError, match="swapped"):
        sensor.charge_slopes([0.24, 0.26], crossings[::-1], 0.5, 300.0)
    with pytest.raises(ValueError, match="low then high"):
        sensor.charge_slopes([0.26, 0.24], crossings, 0.5, 300.0)


@pytest.mark.parametrize("thresholds, crossings, current, capacitor", [
    ([], [], 0.5, 300.0), ([0.24], [150.0], 0.5, 300.0), ([0.24, 0.26], [150.0], 0.5, 300.0),
    ([0.24, 0.26], [150.0, math.nan], 0.5, 300.0), ([0.24, 0.26], [150.0, 160.0], 0.0, 300.0),
    ([0.24, 0.26], [150.0, 160.0], 0.5, -300.0), ([0.24, "0.26"], [150.0, 160.0], 0.5, 300.0)])
def test_charge_slope_refuses_bad_input(thresholds, crossings, current, capacitor):
    with pytest.raises(ValueError):
        sensor.charge_slopes(thresholds, crossings, current, capacitor)


@pytest.mark.parametrize("text", ["", "charge_current_ua = 0.5\ncharge_capacitor_ff = 300\n",
                                  log_of([0.24, 0.26], [30.0, 30.0]).replace("crossing_ns = ", "crossing_ns = x"),
                                  log_of([0.24, 0.26], [30.0, 30.0]) + "charge_current_ua = 0.6\n",
                                  log_of([0.24, 0.26], [30.0, 30.0]).replace("charge_capacitor_ff = 300.0\n", "")])
def test_charge_figures_refuse_missing_or_garbled_logs(text):
    with pytest.raises(ValueError):
        sensor.charge_figures(text)


def test_charge_main_prints_figures_and_fails_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(log_of([0.24, 0.26], [sensor.SENSE_DEVICES_FF + 2.0] * 2))
    assert sensor.main(["charge", "run.log"]) == 0
    assert "charge_slope_error_ff = 2.0000" in capsys.readouterr().out
    assert sensor.main(["charge", "missing.log"]) == 1
    assert sensor.main(["charge"]) == 2
