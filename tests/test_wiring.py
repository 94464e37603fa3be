# ---------------------------------------------------------------------------
# tests/test_wiring.py   wiring resistance against known networks and bars
# ---------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dicke import wiring

ROOT       = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def load_script():
    spec = importlib.util.spec_from_file_location("replica_wiring", ROOT / "scripts/replica_wiring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------------------
# Material data and limits
# ---------------------------------------------------------------------------

def test_temperature_coefficient():
    assert wiring.at_temperature(10.0, 27) == pytest.approx(10.0)
    assert wiring.at_temperature(10.0, 85) == pytest.approx(10.0 * (1 + 3.5e-3 * 58))
    assert wiring.at_temperature(10.0, -20) == pytest.approx(10.0 * (1 - 3.5e-3 * 47))


def test_line_and_cut_limits():
    assert wiring.line_limit_ma("Metal1", 1.0) == pytest.approx(1.0)
    assert wiring.line_limit_ma("Metal3", 4.0) == pytest.approx(8.0)
    assert wiring.line_limit_ma("Metal2", 0.21) == pytest.approx(0.6)
    assert wiring.line_limit_ma("TopMetal2", 2.0) == pytest.approx(32.0)
    assert wiring.cut_limit_ma("Via1", 15) == pytest.approx(6.0)
    assert wiring.cut_limit_ma("Cont", 1) == pytest.approx(0.3)
    assert wiring.cut_limit_ma("TopVia2", 2) == pytest.approx(20.0)


@pytest.mark.parametrize("call", [
    lambda: wiring.line_limit_ma("Metal9", 1.0),
    lambda: wiring.line_limit_ma("Metal1", 0.0),
    lambda: wiring.line_limit_ma("Metal1", None),
    lambda: wiring.cut_limit_ma("Via1", 0),
    lambda: wiring.at_temperature(float("nan"), 27),
])
def test_bad_inputs_raise(call):
    with pytest.raises(ValueError):
        call()


# ---------------------------------------------------------------------------
# Networks
# ---------------------------------------------------------------------------

def test_series_and_parallel():
    network = wiring.Network()
    network.add("a", "b", 10.0)
    network.add("b", "c", 20.0)
    network.add("b", "c", 20.0)
    assert network.resistance("a", "c") == pytest.approx(20.0)
    assert network.resistance("c", "a") == pytest.approx(20.0)


def test_divider_voltages_and_sign():
    network = wiring.Network()
    network.add("top", "middle", 3.0)
    network.add("middle", "ground", 1.0)
    volts = network.solve({"top": 2.0}, "ground")
    assert volts["top"] == pytest.approx(8.0)
    assert volts["middle"] == pytest.approx(2.0)
    volts = network.solve({"top": -2.0}, "ground")
    assert volts["middle"] == pytest.approx(-2.0)


def test_bridge_of_unequal_arms():
    # Wheatstone bridge: the detector carries no current only when the arms balance
    network = wiring.Network()
    for a, b, ohm in (("s", "l", 1.0), ("s", "r", 2.0), ("l", "g", 2.0), ("r", "g", 4.0), ("l", "r", 5.0)):
        network.add(a, b, ohm)
    volts = network.solve({"s": 1.0}, "g")
    assert volts["l"] == pytest.approx(volts["r"])
    network.add("r", "g", 4.0)
    volts = network.solve({"s": 1.0}, "g")
    assert volts["l"] > volts["r"]


def test_network_faults_raise():
    network = wiring.Network()
    network.add("a", "b", 1.0)
    network.add("c", "d", 1.0)
    with pytest.raises(ValueError):
        network.solve({"c": 1.0}, "a")
    with pytest.raises(KeyError):
        network.solve({"a": 1.0}, "nowhere")
    with pytest.raises(ValueError):
        network.add("a", "b", -1.0)
    with pytest.raises(ValueError):
        network.add("a", "b", float("inf"))


# ---------------------------------------------------------------------------
# Drawn bars and vias, through KLayout's R extractor
# ---------------------------------------------------------------------------
# Metal1 from 0 to 20.5 um and Metal2 from 19.5 to 40 um, both 1 um wide,
# joined in their 1 um overlap by CUTS vias: about 20 squares of each metal
# and the cuts in parallel.

CASE = r'''
import sys
sys.path.insert(0, sys.argv[1])
import klayout.db as db
import replica_wiring as rw
gds, cuts, skip = sys.argv[2], int(sys.argv[3]), sys.argv[4]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bars")
def box(name, x0, y0, x1, y1):
    if name != skip:
        top.shapes(layout.layer(rw.LAYERS[name], 0)).insert(db.Box(int(x0 * 1000), int(y0 * 1000), int(x1 * 1000), int(y1 * 1000)))
box("Metal1", 0, 0, 20.5, 1)
box("Metal2", 19.5, 0, 40, 1)
for k in range(cuts):
    x, y = 19.76 + 0.48 * (k % 2), 0.26 + 0.48 * (k // 2)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
for k, name in enumerate(("Activ", "Cont", "NWell", "EmWind", "Metal3", "Metal4")):
    box(name, 100 + 2 * k, 100, 100.16 + 2 * k, 100.16)
for k, name in enumerate(("Via2", "Via3")):
    box(name, 120 + 2 * k, 100, 120.19 + 2 * k, 100.19)
layout.write(gds)
drawing = rw.Drawing(gds)
net = drawing.net_of(db.Region(db.Box(0, 0, 100, 1000)))
ports = [("a", "Metal1", db.Region(db.Box(0, 0, 100, 1000))), ("b", "Metal2", db.Region(db.Box(39900, 0, 40000, 1000)))]
print(drawing.network(net, ports).resistance("a", "b"))
'''


def run_case(tmp_path, cuts, skip="none"):
    if not os.access(PYTHON_EXE, os.X_OK):
        raise AssertionError(f"KLayout's Python {PYTHON_EXE} is missing, so the drawn case can't run")
    gds = tmp_path / "bars.gds"
    return subprocess.run([PYTHON_EXE, "-c", CASE, str(ROOT / "scripts"), str(gds), str(cuts), skip],
                          capture_output=True, text=True)


@pytest.mark.parametrize("cuts", [1, 4])
def test_bars_and_via_array(tmp_path, cuts):
    result = run_case(tmp_path, cuts)
    assert result.returncode == 0, result.stderr
    expected = 20 * 0.110 + 9.0 / cuts + 20 * 0.088
    assert float(result.stdout.split()[-1]) == pytest.approx(expected, abs=0.15)


def test_missing_layer_fails(tmp_path):
    result = run_case(tmp_path, 4, skip="EmWind")
    assert result.returncode != 0
    assert "no EmWind" in result.stderr


def test_missing_gds_fails(tmp_path):
    result = subprocess.run([PYTHON_EXE, str(ROOT / "scripts/replica_wiring.py"), "extract",
                             str(tmp_path / "none.gds"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such GDS" in result.stderr
    assert not (tmp_path / "out.spice").exists()


# ---------------------------------------------------------------------------
# Split of the extracted netlist
# ---------------------------------------------------------------------------

NETLIST = """* replica, extracted by Magic
.subckt replica cmp_m vss vdd
X1 emit_forced cmp_m vss rppd l=0.19m w=0.5u b=0
X2 cmp_m vss vss rppd l=0.19m w=0.5u b=0
X3 emit_twin vss vss rppd l=0.19m w=0.5u b=0
{forced}{twin}XM1 vdd isink_rep emit_forced vdd sg13_lv_pmos w=1u l=1u ng=1
XM2 emit_forced emit_forced vss vss sg13_lv_nmos w=1u l=0.13u ng=1
C1 emit_forced vss 1f
.ends replica
"""


def write_case(tmp_path, forced=6, twin=6):
    script = load_script()
    values = {name: 1.0 + k for k, (name, _, _) in enumerate(script.ELEMENTS)}
    values["Rwire_shared"] = -0.25
    include = tmp_path / "wiring.spice"
    include.write_text(script.include_text(values, "case.gds"))
    netlist = tmp_path / "replica.spice"
    netlist.write_text(NETLIST.format(
        forced="".join(f"XQ{k} vss base_forced emit_forced vss npn13g2 nx=1\n" for k in range(forced)),
        twin="".join(f"XT{k} vss base_twin emit_twin vss npn13g2 nx=1\n" for k in range(twin))))
    return script, include, netlist


def test_split_moves_devices_and_adds_wiring(tmp_path):
    script, include, netlist = write_case(tmp_path)
    script.split(include, netlist)
    lines = netlist.read_text().splitlines()
    assert "XQ0 vss_collector_forced base_forced emit_forced_device vss npn13g2 nx=1" in lines
    assert "XT5 vss_collector base_twin emit_twin_device vss npn13g2 nx=1" in lines
    assert "XM1 vdd isink_rep emit_forced_force vdd sg13_lv_pmos w=1u l=1u ng=1" in lines
    assert "XM2 emit_forced_force emit_forced_force vss vss sg13_lv_nmos w=1u l=0.13u ng=1" in lines
    assert "X1 emit_forced cmp_m vss rppd l=0.19m w=0.5u b=0" in lines
    assert "X2 cmp_m vss_return vss rppd l=0.19m w=0.5u b=0" in lines
    assert "C1 emit_forced vss 1f" in lines
    wires = [line.split() for line in lines if line.startswith("Rwire_")]
    assert [words[0] for words in wires] == [name for name, _, _ in script.ELEMENTS]
    shared = next(words for words in wires if words[0] == "Rwire_shared")
    assert shared[1:4] == ["emit_forced_tap", "emit_forced_device", "-0.25"]
    assert max(k for k, line in enumerate(lines) if line.startswith("Rwire_")) < lines.index(".ends replica")
    with pytest.raises(script.InputError):
        script.split(include, netlist)


@pytest.mark.parametrize("forced, twin", [(5, 6), (6, 7)])
def test_split_with_missing_or_extra_device_fails(tmp_path, forced, twin):
    script, include, netlist = write_case(tmp_path, forced, twin)
    with pytest.raises(script.InputError):
        script.split(include, netlist)


def test_split_with_garbled_include_fails(tmp_path):
    script, include, netlist = write_case(tmp_path)
    include.write_text(include.read_text().replace("Rwire_rail ", "Rwire_rial "))
    with pytest.raises(script.InputError):
        script.split(include, netlist)
    with pytest.raises(script.InputError):
        script.split(tmp_path / "none.spice", netlist)
