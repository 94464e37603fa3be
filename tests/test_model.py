# ---------------------------------------------------------------------------
# tests/test_model.py   shunt netlist split, model fit and decks
# ---------------------------------------------------------------------------

import math

import pytest

from dicke import model

NETLIST = """* extracted
.subckt shunt_pair emit_a base_a coll_a emit_b base_b coll_b
+ vss
X0 coll_b base_b emit_b vss npn13g2 nx=10
X1 coll_a base_a emit_a vss npn13g2 nx=10
X2 coll_a base_a emit_a vss npn13g2 nx=10
Cw0 base_a coll_a 1.9e-15
Cw1 emit_b vss 9e-15
.ends shunt_pair
"""

TRUE = model.Fit(ron_floor=2.7, ron_knee=0.6, knee_exp=0.55, tc_floor=0.002, tc_knee=0.006,
                 coff=31e-15, tc_coff=4e-4, roff=3.0, tc_roff=1e-3, is_base=3e-17, n_base=1.15, tnom=27.0)
CURRENTS = (0.0, 0.2e-3, 0.4e-3, 0.8e-3, 1.6e-3, 2.52e-3, 3.2e-3)


# ---------------------------------------------------------------------------
# Netlist split
# ---------------------------------------------------------------------------

def test_split_counts_each_side_and_keeps_wiring():
    pair = model.split_shunt_pair(NETLIST)
    assert pair.ports == ["emit_a", "base_a", "coll_a", "emit_b", "base_b", "coll_b", "vss"]
    assert len(pair.devices["a"]) == 2 and len(pair.devices["b"]) == 1
    assert pair.wiring == ["Cw0 base_a coll_a 1.9e-15", "Cw1 emit_b vss 9e-15"]


def test_split_refuses_a_device_across_sides():
    with pytest.raises(model.ModelError, match="no one side"):
        model.split_shunt_pair(NETLIST.replace("X0 coll_b base_b emit_b", "X0 coll_b base_a emit_b"))


def test_split_refuses_a_missing_cell_or_side():
    with pytest.raises(model.ModelError, match="no .subckt"):
        model.split_shunt_pair(NETLIST.replace("shunt_pair", "other"))
    with pytest.raises(model.ModelError, match="side b"):
        model.split_shunt_pair(NETLIST.replace("X0 coll_b base_b emit_b vss npn13g2 nx=10\n", ""))


# ---------------------------------------------------------------------------
# Admittances
# ---------------------------------------------------------------------------

def off_admittance(coff, roff):
    return 1 / (roff + 1 / (1j * model.OMEGA * coff))


def test_off_path_gives_back_its_capacitor_and_resistor():
    coff, roff = model.off_path(off_admittance(31e-15, 3.0))
    assert coff == pytest.approx(31e-15, rel=1e-9)
    assert roff == pytest.approx(3.0, rel=1e-9)


def test_off_path_refuses_an_inductive_admittance():
    with pytest.raises(model.ModelError, match="not capacitive"):
        model.off_path(1 / (1.0 + 20j))


def test_on_resistance_takes_out_the_off_path():
    off = off_admittance(31e-15, 3.0)
    assert model.on_resistance(1 / 3.1 + off, off) == pytest.approx(3.1, rel=1e-9)
    with pytest.raises(model.ModelError, match="not positive"):
        model.on_resistance(off, off + 0.01)


def test_ron_formula_at_known_points():
    assert TRUE.ron(1e-3, 27.0) == pytest.approx(3.3)
    assert TRUE.ron(4e-3, 27.0) == pytest.approx(2.7 + 0.6 * 4 ** -0.55)
    assert TRUE.ron(1e-3, 77.0) == pytest.approx(2.7 * 1.1 + 0.6 * 1.3)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def synthetic(truth, temps):
    """Characterisation points that the true model would give."""
    points = {}
    for temp in temps:
        delta = temp - truth.tnom
        coff = truth.coff * (1 + truth.tc_coff * delta)
        roff = truth.roff * (1 + truth.tc_roff * delta)
        off = off_admittance(coff, roff)
        vt = 1.380649e-23 * (truth.tnom + 273.15) / 1.602176634e-19
        rows = []
        for ib in CURRENTS:
            vb = 0.0 if ib == 0 else truth.n_base * vt * math.log(ib / truth.is_base)
            admittance = off if ib == 0 else off + 1 / truth.ron(ib, temp)
            rows.append((ib, vb, admittance))
        points[temp] = rows
    return points


@pytest.mark.parametrize("temps", [(-20.0, 27.0, 85.0), (85.0, 27.0, -20.0)])
def test_fit_recovers_a_known_model(temps):
    found = model.fit(synthetic(TRUE, temps), 27.0)
    for name in ("ron_floor", "ron_knee", "coff", "roff", "n_base", "tc_floor", "tc_knee", "tc_coff", "tc_roff"):
        assert getattr(found, name) == pytest.approx(getattr(TRUE, name), rel=0.02), name
    assert found.knee_exp == pytest.approx(TRUE.knee_exp, abs=0.006)
    assert found.is_base == pytest.approx(TRUE.is_base, rel=0.05)


def test_fit_follows_a_doubled_floor():
    doubled = model.Fit(**{**vars(TRUE), "ron_floor": 5.4})
    found = model.fit(synthetic(doubled, (-20.0, 27.0, 85.0)), 27.0)
    assert found.ron_floor == pytest.approx(5.4, rel=0.02)


def test_fit_needs_the_reference_temperature_and_the_off_point():
    points = synthetic(TRUE, (-20.0, 85.0))
    with pytest.raises(model.ModelError, match="reference temperature"):
        model.fit(points, 27.0)
    points = synthetic(TRUE, (-20.0, 27.0, 85.0))
    points[27.0] = points[27.0][1:]
    with pytest.raises(model.ModelError, match="off point"):
        model.fit(points, 27.0)


# ---------------------------------------------------------------------------
# Decks and their printed values
# ---------------------------------------------------------------------------

def test_model_pair_keeps_wiring_and_puts_one_side_each():
    text = model.model_pair(model.split_shunt_pair(NETLIST), {"a": TRUE, "b": TRUE})
    assert text.count("dicke_shunt") == 2
    assert "Na  emit_a  coll_a  base_a  shunt_a" in text
    assert "npn13g2" not in text and "Cw1 emit_b vss 9e-15" in text


def test_comparison_reads_the_selected_path_of_each_state():
    pair = model.split_shunt_pair(NETLIST)
    deck = model.comparison_deck("h.spice", "n.spice", [], pair, {"a": TRUE, "b": TRUE}, 27.0, [1e-3])
    assert "let il = -db(s_3_1)" in deck and "let il = -db(s_5_4)" in deck
    assert "let il = -db(s_6_4)" in deck and "let il = -db(s_2_1)" in deck


def test_missing_printed_values_fail():
    with pytest.raises(model.ModelError, match="il_m_b_0"):
        model.il_errors({"il_t_a_0": 2.0, "il_m_a_0": 2.1, "il_t_b_0": 2.0}, [1e-3])
    with pytest.raises(model.ModelError, match="g_a_0"):
        model.read_characterisation({"vb_a_0": 0.0, "c_a_0": 0.02}, [0.0])
