from pathlib import Path

import pytest

from taivar import trim_steps

SMALL = Path(__file__).parent / "cases/trim_steps_small.spice"

# The small sensor by hand: a 10 um cmim of 151.6 fF to VSS, units of 2, 4, 8, 16 and 32 fF, 1 fF from
# bottom0 to VSS, 0.5 fF between bottom1 and bottom2, 0.2, 0.1, 0.05 and 0.02 fF from bottom0 to bottom4,
# bottom3, bottom1 and bottom2, and minimum switches without diffusion areas. An off bit adds 0.6708 fF of
# switch (five overlaps and gate edges, two conducting channels), an on bit 0.0517 fF.
KNOWN_FF = {0: 155.9541, 1: 156.7050, 2: 159.8850, 6: 166.7859, 31: 213.8586}


# KNOWN ANSWERS

def test_small_sensor_known_answer():
    values = trim_steps.code_capacitances_ff(trim_steps.read_network(SMALL))
    assert len(values) == 32
    for code, expected in KNOWN_FF.items():
        assert values[code] == pytest.approx(expected, abs=0.002), code


def test_small_sensor_steps():
    values = trim_steps.code_capacitances_ff(trim_steps.read_network(SMALL))
    (low, low_code), (high, high_code) = trim_steps.step_extremes(values)
    # Bit 0 last, against every other bit that is on; bit 4 for bits 0 to 3, with 2.2 fF of switches less.
    assert low_code == 31 and low == pytest.approx(0.0109, abs=0.002)
    assert high_code == 16 and high == pytest.approx(4.8573, abs=0.002)
    assert values[31] - values[0] == pytest.approx(213.8586 - 155.9541, abs=0.002)


def test_cmim_area_scales_with_the_corner():
    typical = trim_steps.read_network(SMALL)
    high = trim_steps.read_network(SMALL, cmim_scale=1.1)
    difference = trim_steps.reference_capacitance(high, 0) - trim_steps.reference_capacitance(typical, 0)
    assert difference == pytest.approx(15e-15, rel=1e-6)


def test_cut_by_hand():
    capacitors = [("reference", "VSS", 100e-15), ("reference", "xreference_capacitor_bottom3", 8e-15),
                  ("xreference_capacitor_bottom3", "VSS", 2e-15),
                  ("xreference_capacitor_bottom3", "xreference_capacitor_bottom4", 1e-15)]
    network = (capacitors, [])
    assert trim_steps.reference_capacitance(network, 0) == pytest.approx(102e-15)
    assert trim_steps.reference_capacitance(network, 8) == pytest.approx(109e-15)
    assert trim_steps.reference_capacitance(network, 16) == pytest.approx(103e-15)
    assert trim_steps.reference_capacitance(network, 24) == pytest.approx(108e-15)


def test_one_switch_by_hand():
    switch = {"d": "xreference_capacitor_bottom2", "g": "xreference_capacitor_trim2_b",
              "s": "xreference_capacitor_short2", "b": "VSS",
              "w": 0.15e-6, "l": 0.13e-6, "as": 0.1e-12, "ad": 0.2e-12, "ps": 1.0e-6, "pd": 2.0e-6, "ng": 1}
    found = {}
    for a, b, c in trim_steps.switch_capacitors([switch], 0):
        found[a, b] = found.get((a, b), 0.0) + c * 1e15
    # Drain junction 0.97636 * 0.2 + 0.025279 * 2 + 0.03 * 0.15 fF, its overlap and half the channel
    assert found["xreference_capacitor_bottom2", "VSS"] == pytest.approx(0.2503, abs=1e-4)
    assert found["xreference_capacitor_bottom2", "xreference_capacitor_trim2_b"] == pytest.approx(0.1503, abs=1e-4)
    on = [c for a, b, c in trim_steps.switch_capacitors([switch], 4) if b == switch["g"]]
    assert sum(on) * 1e15 == pytest.approx(2 * 0.0472, abs=1e-4)


# WORST STEP IN EITHER ORDER

def test_step_extremes_in_both_orders():
    rising = [0.0, 3.0, 5.0, 9.5, 12.0]
    assert trim_steps.step_extremes(rising) == ((2.0, 2), (4.5, 3))
    falling = [12.0, 9.5, 5.0, 3.0, 0.0]
    assert trim_steps.step_extremes(falling) == ((-4.5, 2), (-2.0, 3))


def test_step_extremes_needs_two_codes():
    with pytest.raises(ValueError):
        trim_steps.step_extremes([1.0])


# BAD INPUT

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        trim_steps.read_network(tmp_path / "absent.spice")


def test_garbled_capacitor_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(SMALL.read_text().replace("Cw2 reference xreference_capacitor_bottom2 8f",
                                             "Cw2 reference xreference_capacitor_bottom2 8 fF"))
    with pytest.raises(ValueError):
        trim_steps.read_network(bad)


def test_netlist_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(SMALL.read_text().replace("taivar_sensor", "taivar_other"))
    with pytest.raises(ValueError, match="no subcircuit"):
        trim_steps.read_network(other)


def test_missing_switch_fails(tmp_path):
    short = tmp_path / "short.spice"
    short.write_text("\n".join(line for line in SMALL.read_text().splitlines() if not line.startswith("X20 ")))
    with pytest.raises(ValueError, match="19 trim switches"):
        trim_steps.read_network(short)


def test_switch_without_diffusion_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(SMALL.read_text().replace("as=0 ad=0 ps=0 pd=0", "", 1))
    with pytest.raises(ValueError, match="without"):
        trim_steps.read_network(bare)


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        trim_steps.reference_capacitance(trim_steps.read_network(SMALL), 32)


def test_header_corner():
    assert trim_steps.cmim_scale(".lib '/kit/cornerCAP.lib' cap_wcs\n") == 1.1
    assert trim_steps.cmim_scale(".lib /kit/cornerCAP.lib cap_bcs\n") == 0.9
    assert trim_steps.cmim_scale(".lib \"/kit/cornerCAP.lib\" cap_typ\n") == 1.0
    with pytest.raises(ValueError):
        trim_steps.cmim_scale(".lib /kit/cornerMOSlv.lib mos_tt\n")
