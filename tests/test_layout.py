import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import netlist  # noqa: E402
import sensor  # noqa: E402


def variant_of(model, w, l, ng=None):
    return sensor.variant_name(model, w, l, ng)


def test_values():
    assert netlist.value("18u") == pytest.approx(18e-6)
    assert netlist.value("0.051p") == pytest.approx(0.051e-12)
    assert netlist.value("40") == 40
    with pytest.raises(ValueError):
        netlist.value("18 um")


def test_flatten_maps_ports_and_inner_nets(tmp_path):
    deck = tmp_path / "two.spice"
    deck.write_text(
        "* two levels\n.subckt inner A B\nxm1 A G B B sg13_lv_nmos w=2u l=1u  $ note\n.ends inner\n"
        ".subckt outer P Q\nxone P mid inner\nxtwo mid Q inner\n.ends outer\n"
    )
    devices = netlist.flatten(netlist.read_subcircuits([deck]), "outer")
    assert [d["name"] for d in devices] == ["xone.xm1", "xtwo.xm1"]
    assert devices[0]["nets"] == ["P", "xone.G", "mid", "mid"]
    assert devices[1]["nets"] == ["mid", "xtwo.G", "Q", "Q"]
    assert devices[0]["parameters"]["w"] == "2u"


def test_missing_subcircuit_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.read_subcircuits([tmp_path / "absent.spice"])


def test_sensor_device_count():
    ports, devices = netlist.sensor_devices(ROOT)
    assert ports[:2] == ["VDD", "VSS"] and ports[-1] == "REFERENCE_FIRED"
    models = [d["model"] for d in devices]
    assert models.count("cap_cmim") == 32
    assert models.count("sg13g2_inv_1") == 7
    assert "cparasitic" not in models


def test_split_device_keeps_total_width():
    device = {"name": "x", "model": "sg13_lv_pmos", "nets": ["d", "g", "s", "b"],
              "parameters": {"w": "18u", "l": "24u", "ng": "6"}}
    piece = sensor.mos_item(device, variant_of, pieces=6)
    assert piece["variant"] == "sg13_lv_pmos_w3u_l24u_ng1"
    dummy = sensor.mos_item(device, variant_of, pieces=6, dummy="VDD")
    assert set(dummy["nets"].values()) == {"VDD"}


def centroid(items, name):
    places = [k for k, item in enumerate(items) if item["name"] == name and len(set(item["nets"].values())) > 1]
    return sum(places) / len(places), len(places)


def test_ramps_and_pairs_share_a_centroid():
    _, devices = netlist.sensor_devices(ROOT)
    rows = sensor.floorplan(devices, variant_of)
    ramps = [g for g in rows[4] if g["items"][0]["kind"] == "turned"][0]["items"]
    sense, count = centroid(ramps, "xsense_ramp.xsource")
    reference, _ = centroid(ramps, "xreference_ramp.xsource")
    assert count == 6 and sense == reference
    assert set(ramps[0]["nets"].values()) == {"VDD"} and set(ramps[-1]["nets"].values()) == {"VDD"}
    pair = [g for g in rows[3] if g.get("taps", ("", ""))[1].endswith("tail1")][0]["items"]
    first = [k for k, i in enumerate(pair) if i["name"].endswith("xm1") and i["nets"]["g"] == "SENSE"]
    second = [k for k, i in enumerate(pair) if i["name"].endswith("xm2") and i["nets"]["g"] == "VTH"]
    assert len(first) == len(second) == 2
    assert sum(first) == sum(second)
    assert set(pair[0]["nets"].values()) == set(pair[-1]["nets"].values()) == {"xsense_comparator.tail1"}


def test_cascodes_sit_in_wells_of_their_sources():
    _, devices = netlist.sensor_devices(ROOT)
    rows = sensor.floorplan(devices, variant_of)
    for row in (rows[3], rows[5]):
        for group in row:
            for item in group["items"]:
                if item["name"].endswith(("xk1", "xk2")):
                    assert group["taps"] == ("n", item["nets"]["s"])
                    assert item["nets"]["b"] == item["nets"]["s"] != item["nets"]["d"]


def test_pair_keeps_the_schematic_finger():
    _, devices = netlist.sensor_devices(ROOT)
    rows = sensor.floorplan(devices, variant_of)
    pair = [g for g in rows[3] if g.get("taps", ("", ""))[1].endswith("tail1")][0]["items"]
    assert {i["variant"] for i in pair} == {"sg13_lv_pmos_w8u_l0.5u_ng1"}


def test_finger_count_that_does_not_split_fails():
    device = {"name": "x", "model": "sg13_lv_pmos", "nets": ["d", "g", "s", "b"],
              "parameters": {"w": "18u", "l": "24u", "ng": "6"}}
    with pytest.raises(ValueError):
        sensor.mos_item(device, variant_of, pieces=4)
    device["parameters"]["w"] = "18 um"
    with pytest.raises(ValueError):
        sensor.mos_item(device, variant_of, pieces=6)


def test_resistor_loads_use_their_own_model():
    _, devices = netlist.sensor_devices(ROOT)
    rows = sensor.floorplan(devices, variant_of)
    resistors = [i for g in rows[0] for i in g["items"] if i["kind"] == "resistor"]
    assert [i["variant"] for i in resistors] == ["rppd_w0.5u_l54u", "rppd_w0.5u_l54u", "rhigh_w0.5u_l16u"]
    assert resistors[0]["nets"] == {"a": "xsense_comparator.da", "b": "VSS"}
    assert resistors[1]["nets"] == {"a": "xsense_comparator.db", "b": "VSS"}


def test_trim_units_in_columns_of_one_bit():
    _, devices = netlist.sensor_devices(ROOT)
    slots = sensor.array_slots(devices, variant_of)
    bits = {}
    for (c, r), slot in slots.items():
        if slot and slot["net"] and slot["net"] != "VSS":
            bits.setdefault(int(slot["net"][-1]), []).append((c, r))
    assert sorted(len(v) for v in bits.values()) == [1, 2, 4, 8, 16]
    middle = (sensor.ARRAY_SIZE[0] - 1) / 2
    for bit, places in bits.items():
        # each column of a bit starts in the bottom row and holds nothing else below its top unit
        for c in {c for c, _ in places}:
            rows = sorted(r for cc, r in places if cc == c)
            assert rows == list(range(len(rows)))
        assert sum(c for c, _ in places) / len(places) == middle
    for bit in (3, 4):
        assert sum(r for _, r in bits[bit]) / len(bits[bit]) == 1.5
    assert bits[0] == [(middle, 0)]
    for bit in (0, 1, 2):
        assert max(r for _, r in bits[bit]) <= 1
    edges = [s for (c, r), s in slots.items() if c in (0, sensor.ARRAY_SIZE[0] - 1) or r == sensor.ARRAY_SIZE[1] - 1]
    assert edges and all(s["net"] is None for s in edges)


def test_bottom_tracks_lie_between_shields():
    pins = [(f"{sensor.BOTTOM}{k}", 2.0 * k, 0.0, 1) for k in range(5)]
    pins += [("reference", 1.0, 0.0, 1), ("VSS", 0.5, 0.0, 1), ("TRIM0", 9.0, 0.0, 1)]
    slots = sensor.trim_slots(pins)
    shields = sensor.shield_slots(slots)
    bottoms = [slots[f"{sensor.BOTTOM}{k}"] for k in range(5)]
    assert bottoms == sorted(bottoms)
    assert len(shields) == 6
    for low, high in zip(bottoms, bottoms[1:]):
        assert sum(low < s < high for s in shields) == 1
    assert min(shields) < bottoms[0] and max(shields) > bottoms[-1]
    assert min(shields) > slots["reference"] > max(slots["VSS"], slots["TRIM0"]) - 1
    used = set(slots.values())
    assert not used & set(shields)
