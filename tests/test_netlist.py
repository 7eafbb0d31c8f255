from pathlib import Path

import pytest

from taivar import netlist

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = sorted([*ROOT.glob("spice/*.spice"), *ROOT.glob("benches/*.spice")])


def test_the_planted_netlist_is_caught():
    clashes = netlist.case_clashes((ROOT / "tests/cases/case_folded_port.spice").read_text())
    assert clashes == [("folded", "pd", "PD"), ("folded", "lock", "LOCK")]


def test_a_net_named_as_its_port_is_no_clash():
    assert netlist.case_clashes(".subckt a VDD OUT\nx1 OUT VDD cell\n.ends\n") == []


def test_a_port_of_another_subcircuit_is_no_clash():
    text = ".subckt a PD\nx1 PD cell\n.ends\n.subckt b Q\nx1 pd Q cell\n.ends\n"
    assert netlist.case_clashes(text) == []


def test_comments_and_parameters_are_not_nets():
    text = ".subckt a PD W=1u\n* pd\nx1 PD cell w=2u $ pd\nr1 PD 0 r=1k\n.ends\n"
    assert netlist.case_clashes(text) == []


def test_a_continued_line_is_read():
    assert netlist.case_clashes(".subckt a PD\nx1 out\n+ pd cell\n.ends\n") == [("a", "pd", "PD")]


def test_a_subcircuit_without_a_name_fails():
    with pytest.raises(ValueError):
        netlist.case_clashes(".subckt\n.ends\n")


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_no_net_of_the_project_is_a_port_in_another_case(path):
    assert netlist.case_clashes(path.read_text()) == []


def test_the_project_has_netlists():
    assert len(NETLISTS) > 10
