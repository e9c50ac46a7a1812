# Tests of the macro's route loads

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import route_loads  # noqa: E402

MACRO = """* channel, extracted by Magic
.subckt channel VDD VSS IN
X0 VDD V1 V2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1
Cw0 V1 VSS 12f
Cw1 V1 V2 3e-15
Cw2 mem VSS 0.004p
.ends
"""

READOUT = """.subckt readout VDD VSS V1 V2 OUT
Cw0 V1 VSS 2e-15
Cw1 OUT VSS 1e-15
.ends
"""


def test_values_with_and_without_scale():
    assert route_loads.value("12f") == pytest.approx(12e-15)
    assert route_loads.value("3e-15") == pytest.approx(3e-15)
    assert route_loads.value("0.004p") == pytest.approx(4e-15)
    assert route_loads.value("5.0292fF") == pytest.approx(5.0292e-15)


def test_unreadable_value_fails():
    with pytest.raises(route_loads.LoadError):
        route_loads.value("twelve")
    with pytest.raises(route_loads.LoadError):
        route_loads.net_loads("Cw0 V1 VSS\n")


def test_net_loads_count_coupling_on_both_nets():
    loads = route_loads.net_loads(MACRO)
    assert loads["v1"] == pytest.approx(15e-15)
    assert loads["v2"] == pytest.approx(3e-15)
    assert loads["mem"] == pytest.approx(4e-15)


def test_block_pins_renamed_and_subtracted(monkeypatch):
    monkeypatch.setattr(route_loads, "NETS", ["v1", "mem"])
    macro = route_loads.net_loads(MACRO)
    block = route_loads.net_loads(READOUT, {"out": "mem"})
    loads = route_loads.route_loads(macro, [block])
    assert loads["v1"] == pytest.approx(13e-15)
    assert loads["mem"] == pytest.approx(3e-15)


def test_missing_net_or_empty_netlist_fails(monkeypatch):
    monkeypatch.setattr(route_loads, "NETS", ["v1", "range"])
    with pytest.raises(route_loads.LoadError):
        route_loads.route_loads(route_loads.net_loads(MACRO), [])
    with pytest.raises(route_loads.LoadError):
        route_loads.net_loads("* nothing\n.subckt x a b\n.ends\n")
