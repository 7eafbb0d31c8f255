import math
from pathlib import Path

import pytest

from taivar import ngspice, sensor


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

class Model:
    """Races of a sensor whose reference is short by some fF at code 13, with an LSB of 2.3 fF."""

    def __init__(self, short_ff, pad_scale=1.0, fired=1, log="No. of Data Rows : 4000\n"):
        self.short_ff, self.pad_scale, self.fired, self.log, self.decks = short_ff, pad_scale, fired, log, []

    def balance(self, vtune, code):
        reference = sensor.REFERENCE_FF - self.short_ff + 2.3 * (code - 13)
        return (reference + sensor.PARASITIC_FF) * vtune / sensor.VTH_V - sensor.PARASITIC_FF

    def run(self, deck, folder, name, wanted):
        jobs = [(float(line.split("=")[1][:-1]), None, None) for line in deck.splitlines()
                if line.startswith("alterparam cmems=")]
        vtunes = [float(line.split("=")[1]) for line in deck.splitlines() if line.startswith("alterparam vtune=")]
        codes = [sum(int(line.split("=")[1]) << bit for bit, line in enumerate(group))
                 for group in zip(*[[line for line in deck.splitlines() if line.startswith(f"alterparam trim{bit}=")]
                                    for bit in range(5)])]
        self.decks.append(name)
        (Path(folder) / f"{name}.log").write_text(self.log)
        figures = {}
        for index, ((cmems, _, _), vtune, code) in enumerate(zip(jobs, vtunes, codes)):
            pad = sensor.PAD_FF * self.pad_scale
            figures[f"difference{index}"] = 0.45e-9 * (cmems + pad - self.balance(vtune, code))
            figures[f"fired{index}"] = self.fired
            figures[f"pad_scale{index}"] = self.pad_scale
        return {key: figures[key] for key in wanted}


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib models.lib mos_ss\n.temp -40\n.param vdd=1.08\n.param vddh=2.97\n")
    return path


def test_balance_errors_with_pad_scale(monkeypatch, tmp_path):
    model = Model(short_ff=0.0, pad_scale=0.9)
    monkeypatch.setattr(sensor.ngspice, "run", model.run)
    errors = sensor.balance_errors(tmp_path, "check", "header", "netlist", 13)[0]
    assert errors == pytest.approx([0.0, 0.0, 0.0], abs=0.005)
    model.short_ff = 4.0
    errors, slopes = sensor.balance_errors(tmp_path, "check", "header", "netlist", 13)
    assert slopes == pytest.approx([0.45e-9] * 3)
    assert errors[1] == pytest.approx(-4.0 * sensor.tuning_voltage(320.0) / sensor.VTH_V, abs=0.005)
    assert errors[0] > errors[1] > errors[2]


def test_trim_search_finds_the_code(monkeypatch, tmp_path, header):
    model = Model(short_ff=6.9)
    monkeypatch.setattr(sensor.ngspice, "run", model.run)
    code, errors = sensor.trim_search(tmp_path, header, "netlist")
    assert code == 16
    assert max(map(abs, errors)) < 0.01
    assert len(model.decks) <= 2 + sensor.SEARCH_ROUNDS
    written = (tmp_path / "trim_header.spice").read_text()
    assert ".temp 27" in written and ".param vdd=1.2" in written and "mos_ss" in written


def test_trim_search_downward(monkeypatch, tmp_path, header):
    model = Model(short_ff=-9.2)
    monkeypatch.setattr(sensor.ngspice, "run", model.run)
    assert sensor.trim_search(tmp_path, header, "netlist")[0] == 9


def test_unfired_comparator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sensor.ngspice, "run", Model(short_ff=0.0, fired=0).run)
    with pytest.raises(ngspice.SimulationError):
        sensor.balance_errors(tmp_path, "check", "header", "netlist", 13)


def test_stopped_transient_fails(monkeypatch, tmp_path):
    log = "doAnalyses: TRAN:  Timestep too small; time = 3.15e-07\ntran simulation(s) aborted\n"
    monkeypatch.setattr(sensor.ngspice, "run", Model(short_ff=0.0, log=log).run)
    with pytest.raises(ngspice.SimulationError, match="too small"):
        sensor.balance_errors(tmp_path, "check", "header", "netlist", 13)


def test_header_without_temperature_fails(monkeypatch, tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=1.08\n")
    monkeypatch.setattr(sensor.ngspice, "run", Model(short_ff=0.0).run)
    with pytest.raises(ngspice.SimulationError):
        sensor.trim_search(tmp_path, path, "netlist")


def test_race_deck_lists_every_job():
    deck = sensor.race_deck("check", "header", "netlist", [(230.0, 0.23, 13), (236.0, 0.23, 13), (300.0, 0.27, 31)])
    assert deck.count("tran 0.1n") == 3
    assert "echo \"difference2 = $&difference\"" in deck
    assert "alterparam trim4=1" in deck
    assert not math.isnan(sensor.STOP_NS)


def test_one_race_a_target_with_known_slopes(monkeypatch, tmp_path):
    model = Model(short_ff=2.0)
    monkeypatch.setattr(sensor.ngspice, "run", model.run)
    centres = [283.0, 318.0, 350.0]
    errors, _ = sensor.balance_errors(tmp_path, "check", "header", "netlist", 13, centres, [0.45e-9] * 3)
    assert errors[1] == pytest.approx(-2.0 * sensor.tuning_voltage(320.0) / sensor.VTH_V, abs=0.005)
    deck = sensor.race_deck("check", "header", "netlist", [(centre - sensor.PAD_FF, 0.25, 13) for centre in centres])
    assert deck.count("\nreset\n") == 3
    with pytest.raises(ValueError, match="swapped"):
        sensor.balance_errors(tmp_path, "check", "header", "netlist", 13, centres, [-0.45e-9] * 3)


def test_stopped_deck_runs_again_with_the_next_setting(monkeypatch, tmp_path):
    model = Model(short_ff=0.0)
    calls = []

    def run(deck, folder, name, wanted):
        calls.append(name)
        if len(calls) == 1:
            raise ngspice.SimulationError(f"{name}: ngspice exited with 1")
        return model.run(deck, folder, name, wanted)

    monkeypatch.setattr(sensor.ngspice, "run", run)
    errors, _ = sensor.balance_errors(tmp_path, "check", "header", "netlist", 13)
    assert calls == ["check_0", "check_1"]
    assert errors == pytest.approx([0.0, 0.0, 0.0], abs=0.005)


def test_sense_rms_of_a_ramp_to_clk_fall():
    # VTH after 160 ns at 320 fF, so 0.703 V at CLK fall, 450 ns after release, and rms 0.703 * sqrt(0.15)
    assert sensor.sense_rms_v(320) == pytest.approx(0.2723, abs=0.0005)
    assert sensor.sense_rms_v(280) > sensor.sense_rms_v(355)


@pytest.mark.parametrize("capacitance", [0.0, -320.0, math.nan])
def test_sense_rms_of_no_capacitance_fails(capacitance):
    with pytest.raises(ValueError):
        sensor.sense_rms_v(capacitance)
