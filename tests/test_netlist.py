from pathlib import Path

import pytest

import netlist

CASES = Path(__file__).parent / "cases"


def test_hbt_terminals_follow_the_hierarchy():
    terminals = netlist.hbt_terminals((CASES / "two_level.spice").read_text())
    assert sorted(terminals) == [
        ("xdut.xp.xq1", "out", "xdut.tail"),
        ("xdut.xp.xq2", "xdut.inner", "xdut.tail"),
        ("xdut.xq3", "vcc", "xdut.inner"),
    ]


def test_collector_emitter_volts_known_answer():
    terminals = netlist.hbt_terminals((CASES / "two_level.spice").read_text())
    voltages = netlist.read_operating_point((CASES / "two_level_op.txt").read_text())
    volts = netlist.collector_emitter_volts(terminals, voltages)
    assert volts["xdut.xp.xq1"] == pytest.approx(2.8)
    assert volts["xdut.xp.xq2"] == pytest.approx(2.0)
    assert volts["xdut.xq3"] == pytest.approx(1.2)


def test_a_missing_node_fails():
    terminals = [("xq", "c", "e")]
    with pytest.raises(netlist.NetlistError):
        netlist.collector_emitter_volts(terminals, {"c": 1.0})


def test_garbled_operating_point_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read_operating_point("vcc = 3.3\nthis is not a value\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read_operating_point("")


def test_a_deck_without_hbts_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.hbt_terminals("* title\nr1 a 0 1k\n.end\n")


def test_port_count_mismatch_fails():
    deck = ".subckt cell a b\nxq a b 0 0 npn13G2\n.ends\nx1 n1 cell\n"
    with pytest.raises(netlist.NetlistError):
        netlist.hbt_terminals(deck)


def test_net_devices_list_the_leaves_on_each_node():
    found = netlist.net_devices((CASES / "two_level.spice").read_text())
    assert found["xdut.tail"] == {"npn13g2", "r"}
    assert found["out"] == {"npn13g2", "r"}
    assert found["vcc"] == {"v", "r", "npn13g2"}
    assert "a" not in found
    with pytest.raises(netlist.NetlistError):
        netlist.net_devices("title\nr1 a\n.end\n")
