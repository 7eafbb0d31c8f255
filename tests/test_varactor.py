import math

import pytest

from taivar.varactor import PullIn, SOURCE, Varactor, number

FF = 1e-15


@pytest.fixture(scope="module")
def varactor():
    return Varactor.from_source()


def test_rest_is_365_ff_at_every_temperature(varactor):
    for temp in (-40, 27, 125):
        assert varactor.capacitance(0, temp) == pytest.approx(365 * FF, abs=0.01 * FF)


def test_full_drive_at_slow_reaches_270_ff(varactor):
    assert varactor.capacitance(2.97**2, -40) == pytest.approx(270 * FF, abs=0.1 * FF)


def test_fast_corner_agrees_with_the_varactor_bench(varactor):
    # 229.06 fF is the varactor bench's c_full_ff at 3.63 V and 125 C.
    assert varactor.capacitance(3.63**2, 125) == pytest.approx(229.06 * FF, abs=0.05 * FF)


def test_stiffness_falls_with_temperature(varactor):
    assert varactor.stiffness(27) / varactor.stiffness(-40) == pytest.approx(0.93, abs=0.002)
    assert varactor.stiffness(125) / varactor.stiffness(27) == pytest.approx(0.90, abs=0.002)


def test_plant_gain_matches_the_loop_budget(varactor):
    assert -varactor.plant_gain(280 * FF, 3.3, 27) / FF == pytest.approx(94, rel=0.02)
    assert -varactor.plant_gain(355 * FF, 3.3, 27) / FF == pytest.approx(172, rel=0.02)


def test_duty_and_capacitance_are_inverse(varactor):
    for target in (280, 320, 355):
        duty = varactor.duty(target * FF, 3.3, 27)
        assert varactor.duty_capacitance(duty, 3.3, 27) == pytest.approx(target * FF, abs=0.01 * FF)
    assert varactor.duty(280 * FF, 3.3, 27) > varactor.duty(355 * FF, 3.3, 27)


def test_sense_voltage_pulls_towards_the_sense_electrode(varactor):
    assert varactor.capacitance(0, 27, sense_v=0.3) > varactor.capacitance(0, 27)


def test_pull_in_is_reported(varactor):
    assert varactor.capacitance(3.63**2, 125) > 200 * FF
    with pytest.raises(PullIn):
        varactor.capacitance(100, 125)
    with pytest.raises(PullIn):
        varactor.capacitance(0, 27, sense_v=2.0)


def test_target_out_of_reach_fails(varactor):
    with pytest.raises(ValueError):
        varactor.duty(260 * FF, 2.97, -40)
    with pytest.raises(ValueError):
        varactor.duty(370 * FF, 3.3, 27)


@pytest.mark.parametrize("arguments", [(-1.0, 27), (math.nan, 27), (1.0, math.inf)])
def test_garbled_drive_fails(varactor, arguments):
    with pytest.raises(ValueError):
        varactor.capacitance(*arguments)


def test_duty_outside_range_fails(varactor):
    with pytest.raises(ValueError):
        varactor.duty_capacitance(1.2, 3.3, 27)


def test_numbers_take_si_prefixes():
    assert number("275f") == pytest.approx(275e-15)
    assert number("10k") == pytest.approx(1e4)
    assert number("-1.0816e-3") == pytest.approx(-1.0816e-3)
    with pytest.raises(ValueError):
        number("2pF")


def test_missing_parameter_fails(tmp_path):
    text = SOURCE.read_text().replace("parameter real compliance", "parameter real stiffness")
    path = tmp_path / "varactor.va"
    path.write_text(text)
    with pytest.raises(ValueError, match="compliance"):
        Varactor.from_source(path)


def test_garbled_parameter_fails(tmp_path):
    text = SOURCE.read_text().replace("c_sense = 275f", "c_sense = two75f")
    path = tmp_path / "varactor.va"
    path.write_text(text)
    with pytest.raises(ValueError):
        Varactor.from_source(path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(OSError):
        Varactor.from_source(tmp_path / "none.va")


def test_position_gives_back_its_capacitance(varactor):
    assert varactor.position(365 * FF) == pytest.approx(0, abs=1e-9)
    # c_pad + c_sense / 2: the membrane one sense gap away
    assert varactor.position(227.5 * FF) == pytest.approx(1.0, rel=1e-6)
    y = varactor.position(320 * FF)
    assert varactor.c_pad + varactor.c_sense / (1 + y) == pytest.approx(320 * FF, rel=1e-9)


@pytest.mark.parametrize("capacitance", [90 * FF, 50 * FF, math.nan])
def test_position_below_the_pad_fails(varactor, capacitance):
    with pytest.raises(ValueError):
        varactor.position(capacitance)


def test_the_sense_pull_asks_for_more_duty(varactor):
    plain = varactor.duty(320 * FF, 3.3, 27)
    pulled = varactor.duty(320 * FF, 3.3, 27, 0.27)
    assert pulled > plain
    assert varactor.duty_capacitance(pulled, 3.3, 27, 0.27) == pytest.approx(320 * FF, abs=0.01 * FF)
    # 0.27 V on the sense electrode pulls about as hard as 1.6% more duty at 3.3 V
    assert pulled - plain == pytest.approx(0.016, abs=0.002)
