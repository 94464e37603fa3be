# ---------------------------------------------------------------------------
# tests/test_netlist.py   merging parallel fingers of an extracted netlist
# ---------------------------------------------------------------------------

import pytest

from dicke import netlist
from dicke.ngspice import SimulationError

EXTRACTED = """* cell, extracted by Magic
.subckt cell a b vdd vss
X0 a g vdd vdd sg13_hv_pmos ad=0.1p pd=1u as=0.3p ps=3u w=0.8u l=0.6u pre_layout=0
X1 vdd g a vdd sg13_hv_pmos ad=0.2p pd=2u as=0.4p ps=4u w=0.8u l=0.6u pre_layout=0
X2 a g vdd vdd sg13_hv_pmos ad=0.1p pd=1u as=0.3p ps=3u w=0.8u l=0.4u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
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


def test_every_parameter_survives_the_merge():
    for words in devices(netlist.merge(EXTRACTED)):
        parameters = dict(word.split("=") for word in words[6:])
        assert parameters["pre_layout"] == "0"
    extra = EXTRACTED.replace("l=0.13u pre_layout=0", "l=0.13u pre_layout=0 nrd=0.5")
    only = next(words for words in devices(netlist.merge(extra)) if words[5] == "sg13_lv_nmos")
    assert "nrd=0.5" in only


def test_fingers_that_differ_in_a_kept_parameter_stay_apart():
    # a finger with the kit's pre-layout estimates must not take the extracted finger's setting
    text = EXTRACTED.replace("w=0.8u l=0.6u pre_layout=0", "w=0.8u l=0.6u pre_layout=1", 1)
    merged = [words for words in devices(netlist.merge(text)) if "l=6e-07" in words]
    settings = sorted(dict(word.split("=") for word in words[6:])["pre_layout"] for words in merged)
    assert settings == ["0", "1"]
    for words in merged:
        assert dict(word.split("=") for word in words[6:])["ng"] == "1"
    # the same number written another way still merges
    text = EXTRACTED.replace("w=0.8u l=0.6u pre_layout=0", "w=0.8u l=600n pre_layout=0.0", 1)
    assert len([words for words in devices(netlist.merge(text)) if "l=6e-07" in words]) == 1


def test_other_length_and_other_devices_stay_apart():
    text = netlist.merge(EXTRACTED)
    assert len(devices(text)) == 3
    assert "X4 a b vss npn13g2 nx=1" in text


def test_capacitors_between_the_same_nets_add():
    capacitors = [line.split() for line in netlist.merge(EXTRACTED).splitlines() if line.startswith("Cw")]
    values = {tuple(words[1:3]): float(words[3]) for words in capacitors}
    assert values[("a", "vss")] == pytest.approx(3e-15)
    assert values[("a", "b")] == pytest.approx(0.5e-15)


def test_rename_keeps_every_finger():
    text = netlist.rename(EXTRACTED, "cell_units")
    lines = text.splitlines()
    assert ".subckt cell_units a b vdd vss" in lines
    assert ".ends cell_units" in lines
    assert [line for line in lines if line.startswith("X")] == \
        [line for line in EXTRACTED.splitlines() if line.startswith("X")]
    assert "Cw1 vss a 2f" in lines


def test_rename_refuses_what_it_cannot_read():
    with pytest.raises(SimulationError):
        netlist.rename("X0 a g vdd vdd sg13_hv_pmos w=1u l=1u\n", "cell_units")
    with pytest.raises(SimulationError):
        netlist.rename(EXTRACTED + EXTRACTED, "cell_units")
    with pytest.raises(SimulationError):
        netlist.rename(EXTRACTED.replace(".ends cell", ""), "cell_units")
    with pytest.raises(SimulationError):
        netlist.rename(EXTRACTED.replace(".ends cell", ".ends other"), "cell_units")


def test_garbled_lines_fail():
    with pytest.raises(SimulationError):
        netlist.merge(EXTRACTED.replace("w=0.8u l=0.6u", "w=0.8u l=wide", 1))
    with pytest.raises(SimulationError):
        netlist.merge(EXTRACTED.replace(" l=0.13u", ""))
    with pytest.raises(SimulationError):
        netlist.merge("X0 a g vdd vdd sg13_hv_pmos w=1u l=1u\n")
