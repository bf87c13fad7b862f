from pathlib import Path

import pytest

from mesrx.netlist import NetlistError, devices, hbt_terminals, read_subcircuits

CASES = Path(__file__).parent / "cases"


def test_flattened_names_follow_ngspice():
    cells = read_subcircuits([CASES / "two_level.spice"])
    found = dict(devices(cells, "amp", "xdut", ["rfin", "ifp", "vcc", "0"]))
    assert found == {
        "xdut.xp.xqa": ["ifp", "rfin", "rfin", "0"],
        "xdut.xp.xqb": ["xdut.node", "rfin", "rfin", "0"],
        "xdut.xqf": ["vcc", "xdut.node", "ifp", "0"],
    }


def test_terminals_map_ground():
    terminals = hbt_terminals([CASES / "two_level.spice"], "amp", "xdut", ["rfin", "ifp", "vcc", "gnd"])
    assert ("xdut.xqf", "vcc", "xdut.node", "ifp") in terminals
    assert len(terminals) == 3


def test_missing_subcircuit_and_port_count_fail():
    cells = read_subcircuits([CASES / "two_level.spice"])
    with pytest.raises(NetlistError):
        devices(cells, "mixer", "xdut", [])
    with pytest.raises(NetlistError):
        devices(cells, "amp", "xdut", ["rfin", "ifp"])


def test_no_or_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        hbt_terminals([], "amp", "xdut", [])
    with pytest.raises(NetlistError):
        hbt_terminals([tmp_path / "absent.spice"], "amp", "xdut", [])
