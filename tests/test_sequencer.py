import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "benches/sequencer.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

OUTPUT = """FAIL at 82501.0 ns: 1 ns after CLK rise, lock 0 where 1 is expected
lock rises 247, falls 189, near misses 55 and 39
checks = 161131
failures = 2
sequencer bench finished
"""


# READING

def test_figures_known_answer():
    figures = bench.read_figures(OUTPUT, bench.BENCH_FIGURES, bench.BENCH_END)
    assert figures == {"checks": 161131, "failures": 2}


def test_a_failure_message_is_no_figure():
    text = OUTPUT.replace("failures = 2", "FAIL at 3.0 ns: failures = 7\nfailures = 0")
    assert bench.read_figures(text, bench.BENCH_FIGURES, bench.BENCH_END)["failures"] == 0


@pytest.mark.parametrize("text", [
    OUTPUT.replace("sequencer bench finished\n", ""),
    OUTPUT.replace("failures = 2\n", ""),
    OUTPUT.replace("failures = 2", "failures = x"),
    OUTPUT.replace("failures = 2", "failures = -2"),
    OUTPUT.replace("failures = 2", "failures = 2.5"),
    OUTPUT.replace("failures = 2", "failures = "),
    OUTPUT.replace("failures = 2", "failures = 2\nfailures = 0"),
    "",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_figures(text, bench.BENCH_FIGURES, bench.BENCH_END)


def test_totals_add_every_netlist_in_either_order():
    first = {"checks": 100, "failures": 3}
    second = {"checks": 50, "failures": 0}
    assert bench.totals({"rtl": first, "gates": second}, bench.BENCH_FIGURES) == {"checks": 150, "failures": 3}
    assert bench.totals({"rtl": second, "gates": first}, bench.BENCH_FIGURES) == {"checks": 150, "failures": 3}


def test_totals_of_nothing_fail():
    with pytest.raises(bench.BenchError):
        bench.totals({}, bench.BENCH_FIGURES)


# BENCHES ON THE RTL AND ON SLIPS OF IT

SLIPS = {
    "wait of 63": ("count == 6'(WAIT_CYCLES - 1)", "count == 6'(WAIT_CYCLES - 2)"),
    "lock after 15": ("count == 6'(LOCK_CYCLES - 1)", "count == 6'(LOCK_CYCLES - 2)"),
    "window ignored": ("valid & window", "valid"),
    "count kept over a bad race": ("    end else begin\n      count <= '0;\n", "    end else begin\n"),
}


def changed(tmp_path, before, after):
    text = bench.RTL.read_text()
    assert before in text
    path = tmp_path / "sequencer.sv"
    path.write_text(text.replace(before, after, 1))
    return path


def test_the_rtl_passes(tmp_path):
    results, reset = bench.check_netlist(tmp_path, "rtl", [bench.RTL])
    assert results["failures"] == 0
    assert results["checks"] > 100000
    assert reset["reset_unknowns"] == 0


@pytest.mark.parametrize("name", SLIPS)
def test_a_slip_is_caught(tmp_path, name):
    results, _ = bench.check_netlist(tmp_path, "slip", [changed(tmp_path, *SLIPS[name])])
    assert results["failures"] > 0


def test_a_synchronous_reset_leaves_unknowns(tmp_path):
    path = changed(tmp_path, "posedge clk or posedge pd", "posedge clk")
    _, reset = bench.check_netlist(tmp_path, "synchronous", [path])
    assert reset["reset_unknowns"] == 4


def test_initial_values_make_the_reset_test_fail(tmp_path):
    path = changed(tmp_path, "logic       waiting;", "logic       waiting = 1'b1;")
    with pytest.raises(bench.BenchError, match="known before PD"):
        bench.check_netlist(tmp_path, "initialised", [path])
