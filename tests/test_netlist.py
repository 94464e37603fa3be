# ---------------------------------------------------------------------------
# tests/test_netlist.py   merging parallel fingers of an extracted netlist
# ---------------------------------------------------------------------------

import pytest

from dicke import netlist
from dicke.ngspice import SimulationError

EXTRACTED = """* cell, extracted by Magic
.subckt cell a b vdd vss
X0 a g vdd vdd sg13_hv_pmos ad=0.1p pd=1u as=0.3p ps=3u w=0.8u l=0.6u
X1 vdd g a vdd sg13_hv_pmos ad=0.2p pd=2u as=0.4p ps=4u w=0.8u l=0.6u
X2 a g vdd vdd sg13_hv_pmos ad=0.1p pd=1u as=0.3p ps=3u w=0.8u l=0.4u
X3 b g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
X4 a b vss npn13g2 nx=1
Cw0 a vss 1e-15
Cw1 vss a 2f
Cw2 a b 0.5f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_fingers_with_turned_ends_merge():
    merged = devices(netlist.merge(EXTRACTED))
    first = next(words for words in merged if "l=6e-07" in words)
    parameters = dict(word.split("=") for word in first[6:])
    assert first[1:6] == ["a", "g", "vdd", "vdd", "sg13_hv_pmos"]
    assert float(parameters["w"]) == pytest.approx(1.6e-6)
    assert parameters["ng"] == "2"
    # the second finger's source lies on a, so its as joins the merged drain
    assert float(parameters["ad"]) == pytest.approx(0.5e-12)
    assert float(parameters["as"]) == pytest.approx(0.5e-12)
    assert float(parameters["pd"]) == pytest.approx(5e-6)


def test_other_length_and_other_devices_stay_apart():
    text = netlist.merge(EXTRACTED)
    assert len(devices(text)) == 3
    assert "X4 a b vss npn13g2 nx=1" in text


def test_capacitors_between_the_same_nets_add():
    capacitors = [line.split() for line in netlist.merge(EXTRACTED).splitlines() if line.startswith("Cw")]
    values = {tuple(words[1:3]): float(words[3]) for words in capacitors}
    assert values[("a", "vss")] == pytest.approx(3e-15)
    assert values[("a", "b")] == pytest.approx(0.5e-15)


def test_garbled_lines_fail():
    with pytest.raises(SimulationError):
        netlist.merge(EXTRACTED.replace("w=0.8u l=0.6u", "w=0.8u l=wide", 1))
    with pytest.raises(SimulationError):
        netlist.merge(EXTRACTED.replace(" l=0.13u", ""))
    with pytest.raises(SimulationError):
        netlist.merge("X0 a g vdd vdd sg13_hv_pmos w=1u l=1u\n")
