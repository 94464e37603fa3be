# ---------------------------------------------------------------------------
# tests/test_drift_model.py   model netlist and figures of the drift record
# ---------------------------------------------------------------------------

import pytest

from benches import drift_model
from dicke import model

NETLIST = """* cells
.subckt base_dac base en vss
R1 base vss 1k
.ends base_dac

.subckt shunt_pair emit_a base_a coll_a emit_b base_b coll_b vss
X0 coll_a base_a emit_a vss npn13g2 nx=10
X1 coll_b base_b emit_b vss npn13g2 nx=10
Cw0 coll_a vss 1e-15
.ends shunt_pair

.subckt bias iref vss
R1 iref vss 10k
.ends bias
"""

MODEL = """.subckt shunt_pair_model emit_a base_a coll_a emit_b base_b coll_b vss
Na  emit_a  coll_a  base_a  shunt_a
Nb  emit_b  coll_b  base_b  shunt_b
Cw0 coll_a vss 1e-15
.ends shunt_pair_model"""


def test_shunt_pair_replaced_and_renamed():
    text = drift_model.with_model(NETLIST, MODEL)
    pair = text[text.index(".subckt shunt_pair"):text.index(".ends shunt_pair") + len(".ends shunt_pair")]
    assert "npn13g2" not in text
    assert "shunt_pair_model" not in text
    assert pair.splitlines()[0] == ".subckt shunt_pair emit_a base_a coll_a emit_b base_b coll_b vss"
    assert "Na  emit_a  coll_a  base_a  shunt_a" in pair


def test_other_cells_kept():
    text = drift_model.with_model(NETLIST, MODEL)
    assert ".subckt base_dac base en vss\nR1 base vss 1k\n.ends base_dac" in text
    assert ".subckt bias iref vss\nR1 iref vss 10k\n.ends bias" in text


def test_missing_shunt_pair_fails():
    with pytest.raises(model.ModelError):
        drift_model.with_model(NETLIST.replace("shunt_pair", "other"), MODEL)


def test_second_shunt_pair_fails():
    with pytest.raises(model.ModelError):
        drift_model.with_model(NETLIST + MODEL.replace("shunt_pair_model", "shunt_pair"), MODEL)


def test_temperature_names():
    assert drift_model.tag(-20.0) == "m20c"
    assert drift_model.tag(85.0) == "85c"


def test_errors_only_where_transistors_ran():
    rows = [("cold", 21, -20.0, "model", 2.5, 22.0), ("cold", 21, 10.0, "model", 2.4, 21.0),
            ("cold", 21, -20.0, "transistors", 2.3, 22.25)]
    differences = drift_model.errors(rows)
    assert list(differences) == [("cold", -20.0)]
    assert differences["cold", -20.0] == pytest.approx((0.2, -0.25))
