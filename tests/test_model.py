import dataclasses
import json
import math
from pathlib import Path

import pytest

from taivar import characterise, model, sensor
from taivar.characterise import ParameterError

CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "slow", "fast")

# A loop of round figures: a 0.75 uA ramp into 60 fF of parasitic with 3 ns of comparator delay, and the PWM
# on its ideal law.
RAMP_UA = 0.75
PARASITIC_FF = 60.0
DELAY_NS = 3.0


def round_parameters():
    capacitances = [270.0, 295.0, 320.0, 345.0, 370.0]
    tunings = [0.21, 0.23, 0.25, 0.27, 0.29]
    sense_cross = [(c + PARASITIC_FF) * sensor.VTH_V / RAMP_UA for c in capacitances]
    reference_cross = [(sensor.REFERENCE_FF + PARASITIC_FF) * v / RAMP_UA for v in tunings]
    controls = [0.13, 0.19, 0.24, 0.26, 0.31, 0.37]
    return {
        "vdd_v": 1.2, "vddh_v": 3.3, "temp_c": 27.0,
        "release_ns": 57.0, "window_end_ns": 423.0, "window_ns": 2.0,
        "integral_up_ua": 1.8, "integral_down_ua": 1.8, "proportional_up_ua": 2.7, "proportional_down_ua": 2.7,
        "integrator_leakage_na": 0.0,
        "integrator_pf": 13.1, "hold_pf": 0.85, "lowpass_pf": 4.6, "lowpass_kohm": 200.0,
        "bias_startup_us": 2.0, "pwm_acquire_us": 14.0,
        "race": {"capacitance_ff": capacitances, "tuning_v": tunings,
                 "sense_cross_ns": sense_cross, "sense_edge_ns": [t + DELAY_NS for t in sense_cross],
                 "reference_cross_ns": reference_cross, "reference_edge_ns": [t + DELAY_NS for t in reference_cross],
                 "sense_rms_v": [0.3] * 5},
        "pwm": {"control_v": controls, "duty": [(v - 0.1) / 0.3 for v in controls]},
    }


def corner_parameters(corner):
    return characterise.read_parameters(CASES / f"model_parameters_{corner}.json")


# MEMBRANE

def test_static_deflection_matches_the_varactor_equations():
    membrane = model.Membrane.from_source()
    for temp, drive_square, sense_v in ((27.0, 0.3 * 3.3 ** 2, 0.3), (125.0, 0.6 * 3.63 ** 2, 0.0)):
        stiffness = membrane.varactor.stiffness(temp)
        position, velocity = 0.0, 0.0
        for _ in range(5000):
            position, velocity = membrane.advance(position, velocity, drive_square, sense_v ** 2, stiffness, 1e-6)
        expected = membrane.varactor.displacement(drive_square, temp, sense_v)
        assert position == pytest.approx(expected, rel=1e-6)
        assert membrane.capacitance_ff(position) == pytest.approx(
            membrane.varactor.capacitance(drive_square, temp, sense_v) * 1e15, abs=1e-6)


def test_membrane_step_overshoots_as_a_second_order_of_its_q():
    membrane = model.Membrane.from_source()
    assert membrane.f0 == 10e3 and membrane.q == 1
    # A small step, so the plates' nonlinearity stays out: overshoot exp(-pi / sqrt(4 Q^2 - 1)), peak at pi / w_d.
    drive_square = 1e-4
    final = membrane.varactor.displacement(drive_square, 27.0)
    position, velocity, peak, peak_s = 0.0, 0.0, 0.0, 0.0
    for step in range(1, 4001):
        position, velocity = membrane.advance(position, velocity, drive_square, 0.0, 1.0, 50e-9)
        if position > peak:
            peak, peak_s = position, step * 50e-9
    assert peak / final - 1 == pytest.approx(math.exp(-math.pi / math.sqrt(3)), abs=2e-3)
    assert peak_s == pytest.approx(math.pi / (2 * math.pi * 10e3 * math.sqrt(0.75)), rel=2e-3)


# RACE, PUMP AND PWM

def test_race_reads_the_ramp_and_balances_on_the_tuning_law():
    race = model.Race(round_parameters()["race"], 57.0, 423.0, 2.0)
    assert race.ns_per_ff == pytest.approx(sensor.VTH_V / RAMP_UA)
    assert race.ramp_ua == pytest.approx(RAMP_UA)
    assert race.sense_delay_ns == pytest.approx(DELAY_NS)
    # The round race's parasitic differs from the law's, so the trim moves the reference by their difference
    # times (VTUNE / VTH - 1) over VTUNE, a known amount.
    vtune = sensor.tuning_voltage(320.0)
    expected = (PARASITIC_FF - sensor.PARASITIC_FF) * (sensor.VTH_V - vtune) / vtune
    assert race.trim_at(320.0) == pytest.approx(expected, abs=1e-6)
    assert race.balance_ff(vtune) == pytest.approx(320.0, abs=1e-6)
    # A capacitance above the balance fires the sense side late: positive difference, the sign that raises duty.
    difference, valid, window, _ = race.race(322.0, vtune)
    assert difference == pytest.approx(2.0 * sensor.VTH_V / RAMP_UA)
    assert valid and window
    assert race.race(318.0, vtune)[0] == pytest.approx(-difference)
    assert not race.race(326.0, vtune)[2]
    assert not race.race(2000.0, vtune)[1]


def test_integral_step_is_charge_over_capacitance():
    loop = model.Loop(round_parameters())
    assert loop.integral_step_v(5.0) == pytest.approx(1.8e-6 * 5e-9 / 13.1e-12)
    assert loop.integral_step_v(-5.0) == pytest.approx(-1.8e-6 * 5e-9 / 13.1e-12)
    assert loop.proportional_charge_pc(5.0) == pytest.approx(2.7e-6 * 5e-9 * 1e12)
    parameters = round_parameters() | {"integral_down_ua": 0.9, "integrator_leakage_na": 1.0}
    loop = model.Loop(parameters)
    assert loop.integral_step_v(-5.0) == pytest.approx(-0.9e-6 * 5e-9 / 13.1e-12)
    assert loop.leakage_step_v() == pytest.approx(1e-9 * 1e-6 / 13.1e-12)


def test_one_cycle_moves_the_integrator_by_its_race():
    loop = model.Loop(round_parameters())
    vtune = sensor.tuning_voltage(320.0)
    for capacitance in (325.0, 315.0):
        state = model.State(position=loop.membrane.varactor.position(capacitance * 1e-15), integrator_v=0.2,
                            control_v=0.2)
        cycle = loop.cycle(state, vtune)
        expected = 1.8e-6 * cycle.difference_ns * 1e-9 / 13.1e-12
        assert math.copysign(1, cycle.difference_ns) == math.copysign(1, capacitance - 320.0)
        assert state.integrator_v - 0.2 == pytest.approx(expected, rel=1e-9)
        held = model.State(position=state.position, integrator_v=0.2, control_v=0.2)
        loop.cycle(held, vtune, integrator_reset=True)
        assert held.integrator_v == model.COMMON_V


def test_pwm_map_follows_its_points_and_its_gap():
    controls = [0.13, 0.19, 0.24, 0.26, 0.31, 0.37]
    pwm = model.Pwm(controls, [(v - 0.1) / 0.3 for v in controls])
    assert pwm.duty(0.2) == pytest.approx(1 / 3)
    assert pwm.duty(0.34) == pytest.approx(0.8)
    assert pwm.gap == pytest.approx(0.0, abs=1e-12)
    assert pwm.gain_per_v == pytest.approx(1 / 0.3)
    assert pwm.control_v(0.7) == pytest.approx(0.31)
    assert pwm.duty(0.05) == 0.0 and pwm.duty(0.45) == 1.0
    gapped = model.Pwm(controls, [(v - 0.1) / 0.3 + (0.02 if v > 0.25 else 0.0) for v in controls])
    assert gapped.gap == pytest.approx(0.02)
    assert gapped.control_v(0.51) == pytest.approx(0.25)
    with pytest.raises(ParameterError):
        model.Pwm(controls, [(0.4 - v) / 0.3 for v in controls])


# FIGURES

def test_settling_time_is_the_last_cycle_outside_the_band():
    assert model.settling_us([350.0, 349.0, 360.0, 355.0, 351.5, 355.0], 355.0) == 3.0
    assert model.settling_us([360.0, 356.0, 354.0, 350.5, 355.0], 355.0) == 4.0
    assert model.settling_us([355.0, 356.0], 355.0) == 0.0
    with pytest.raises(ValueError):
        model.settling_us([], 355.0)
    with pytest.raises(ValueError):
        model.settling_us([350.0, math.nan], 355.0)


def test_linearity_of_a_known_bent_line():
    # Three points with the middle one bent by d: the line passes d/3 above the ends, so the worst distance is
    # 2d/3 over a span of 2, 100 d / 3 percent.
    for bend in (0.03, -0.03):
        assert model.linearity_pct([0.0, 1.0, 2.0], [0.0, 1.0 + bend, 2.0]) == pytest.approx(1.0)
        assert model.linearity_pct([2.0, 1.0, 0.0], [2.0, 1.0 + bend, 0.0]) == pytest.approx(1.0)
    # A falling line reads the same, and a bend at either end the same.
    assert model.linearity_pct([0.0, 1.0, 2.0], [2.0, 1.03, 0.0]) == pytest.approx(1.0)
    # y = x with the last of four points raised by e: slope 1 + 0.3e, worst distance 0.4e at x = 2
    first = model.linearity_pct([0.0, 1.0, 2.0, 3.0], [-0.1, 1.0, 2.0, 3.0])
    last = model.linearity_pct([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.1])
    assert first == pytest.approx(last)
    assert last == pytest.approx(0.04 / 3.09 * 100)
    with pytest.raises(ValueError):
        model.linearity_pct([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(ValueError):
        model.linearity_pct([0.0, 1.0, 2.0], [1.0, 1.0, 1.0])


def test_the_loop_holds_its_settled_state():
    for parameters in (round_parameters(), corner_parameters("tt")):
        loop = model.Loop(parameters)
        settled = loop.settled_state(320.0)
        trace = loop.run(loop.settled(320.0), settled["vtune_v"], 200)
        assert max(abs(cycle.capacitance_ff - settled["capacitance_ff"]) for cycle in trace) < 0.05
        assert trace[-1].integrator_v == pytest.approx(settled["integrator_v"], abs=1e-4)


@pytest.mark.parametrize("corner", CORNERS)
def test_step_settles_for_q_from_0_8_to_1_2(corner):
    parameters = corner_parameters(corner)
    source = model.Membrane.from_source()
    for q in (0.8, 1.0, 1.2):
        loop = model.Loop(parameters, dataclasses.replace(source, q=q))
        settle_us, final_ff, _ = model.step_settling(loop)
        assert settle_us < 400, (corner, q)
        assert final_ff == pytest.approx(loop.settled_state(355.0)["capacitance_ff"], abs=0.1)


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    characterise.write_parameters(round_parameters(), path)
    assert characterise.read_parameters(path) == round_parameters()


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        characterise.read_parameters(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"vdd_v": 1.2, "race": ')
    with pytest.raises(ParameterError):
        characterise.read_parameters(garbled)
    for change in ({"integrator_pf": None}, {"hold_pf": -0.85}, {"window_ns": math.nan}, {"vddh_v": "3.3"}):
        broken = tmp_path / "broken.json"
        broken.write_text(json.dumps(round_parameters() | change))
        with pytest.raises(ParameterError):
            characterise.read_parameters(broken)
    short = round_parameters()
    short["race"]["sense_edge_ns"] = short["race"]["sense_edge_ns"][:4]
    with pytest.raises(ParameterError):
        characterise.check_parameters(short)
    lacking = round_parameters()
    del lacking["pwm"]
    with pytest.raises(ParameterError):
        characterise.check_parameters(lacking)


# NETLIST AND BLOCK READINGS

def test_capacitor_sizes_read_from_the_netlist():
    text = (Path(__file__).parent.parent / "spice/taivar_integrator.spice").read_text()
    assert characterise.cmim_size(text, "taivar_integrator", "xcint") == ("93.4u", "93.4u")
    with pytest.raises(ParameterError):
        characterise.cmim_size(text, "taivar_integrator", "xs1")
    with pytest.raises(ParameterError):
        characterise.cmim_size(text, "taivar_pwm", "xcint")


def test_lowpass_capacitance_from_its_early_charge():
    # 1 uA into 4.6 pF behind 200 kohm: from 10 mV the output rises by (1 uA - V / R) 50 ns / C, V the mean.
    start, span = 0.010, 50e-9 / 4.6e-12
    early = (start + (1e-6 - start / 2 / 200e3) * span) / (1 + span / 2 / 200e3)
    assert characterise.lowpass_capacitance_pf(200.0, start, early) == pytest.approx(4.6, rel=1e-3)
    with pytest.raises(ParameterError):
        characterise.lowpass_capacitance_pf(200.0, early, start)


def test_pwm_points_from_a_stepped_waveform():
    period = 1e-6
    levels = [0.25, 0.13, 0.19, 0.31, 0.37]
    time, pwm, control = [], [], []
    step = 5e-9
    for index in range(int(len(levels) * 2 * period / step)):
        moment = index * step
        level = levels[int(moment / (2 * period))]
        duty = (level - 0.1) / 0.3
        phase = moment % period
        time.append(moment)
        pwm.append(1.2 if phase < duty * period else 0.0)
        control.append(level)
    controls, duties, acquire_us = characterise.pwm_points({"time": time, "pwm": pwm, "control": control,
                                                            "drive": control})
    assert controls == pytest.approx([0.13, 0.19, 0.31, 0.37])
    assert duties == pytest.approx([(v - 0.1) / 0.3 for v in controls], abs=0.01)
    assert acquire_us == pytest.approx(1.0)


def test_the_race_deck_takes_the_trim_code():
    assert ".param trim_bit0=1 trim_bit1=0 trim_bit2=1 trim_bit3=0 trim_bit4=1" in characterise.race_body(21)
    assert ".param trim_bit0=1 trim_bit1=0 trim_bit2=1 trim_bit3=1 trim_bit4=0" in characterise.race_body(13)
    with pytest.raises(ValueError):
        characterise.race_body(32)


# NOISE BANDWIDTH

def test_noise_bandwidth_from_known_rms():
    # An output of a fifth of the race's error at 1 MHz is 0.04 of 500 kHz.
    assert model.equivalent_bandwidth_hz(0.2, 1.0) == pytest.approx(20e3, rel=1e-12)
    assert model.equivalent_bandwidth_hz(1.0, 0.2) == pytest.approx(12.5e6, rel=1e-12)


@pytest.mark.parametrize("output, error", [(math.nan, 1.0), (0.2, 0.0), (-0.2, 1.0), (0.2, math.inf)])
def test_noise_bandwidth_refuses_garbled_rms(output, error):
    with pytest.raises(ValueError):
        model.equivalent_bandwidth_hz(output, error)


def test_a_stiffer_loop_has_a_wider_noise_bandwidth():
    parameters = round_parameters()
    stiffer = dict(parameters)
    for name in ("integral_up_ua", "integral_down_ua", "proportional_up_ua", "proportional_down_ua"):
        stiffer[name] = 2 * parameters[name]
    base = model.noise_bandwidth_hz(model.Loop(parameters), 320.0)
    wider = model.noise_bandwidth_hz(model.Loop(stiffer), 320.0)
    assert 1e3 < base < 50e3
    assert wider > 1.3 * base
