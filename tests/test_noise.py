import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches/noise.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_the_bandwidth_goes_into_the_noise_run_and_the_sum():
    deck = bench.noise_deck("header.spice", "cells.spice", 12345.4)
    assert "BANDWIDTH_HZ" not in deck
    assert "noise v(meter) vhold dec 20 10 12345\n" in deck
    assert "sqrt(2 * 12345 / 1e6)" in deck
    assert ".include header.spice" in deck and ".include cells.spice" in deck
    assert ".param vdd" not in deck


@pytest.mark.parametrize("bandwidth", [0.0, -5e3, 2e6, float("nan")])
def test_a_bandwidth_outside_the_clock_fails(bandwidth):
    with pytest.raises(ValueError):
        bench.noise_deck("header.spice", "cells.spice", bandwidth)


def test_a_template_without_its_placeholders_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/noise.sp").write_text("noise\nnoise v(meter) vhold dec 20 10 18k\n.end\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        bench.noise_deck("header.spice", "cells.spice", 12e3)
