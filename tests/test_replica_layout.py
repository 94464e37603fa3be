# ---------------------------------------------------------------------------
# tests/test_replica_layout.py   unit and device order of the drawn replica
# ---------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout/replica.py"


def load(name, *needs):
    """One function or constant of the layout script, and the constants it needs, without KLayout."""
    tree = ast.parse(SCRIPT.read_text())
    found = []
    for wanted in (*needs, name):
        nodes = [node for node in tree.body
                 if isinstance(node, ast.FunctionDef) and node.name == wanted
                 or isinstance(node, ast.Assign) and any(getattr(t, "id", "") == wanted for t in node.targets)]
        if not nodes:
            raise LookupError(f"layout/replica.py has no {wanted}")
        found += nodes
    space = {}
    exec(compile(ast.Module(body=found, type_ignores=[]), str(SCRIPT), "exec"), space)
    return space[name]


def centroid(places):
    return sum(places) / len(places)


# ---------------------------------------------------------------------------
# DAC columns
# ---------------------------------------------------------------------------

def test_each_side_has_every_bit_at_its_weight():
    units = load("unit_order")()
    assert len(units) == 126
    for side in ("forced", "twin"):
        for bit in range(6):
            assert units.count((side, bit)) == 2 ** bit


def test_sides_alternate_in_pairs():
    units = load("unit_order")()
    for k in range(0, 126, 2):
        assert {units[k][0], units[k + 1][0]} == {"forced", "twin"}
        assert units[k][1] == units[k + 1][1]


def test_both_sides_of_a_bit_share_the_centroid():
    units = load("unit_order")()
    for bit in range(6):
        forced = [k for k, unit in enumerate(units) if unit == ("forced", bit)]
        twin = [k for k, unit in enumerate(units) if unit == ("twin", bit)]
        # a lone bit-0 unit of each side can only sit next to the other
        assert abs(centroid(forced) - centroid(twin)) <= (1.0 if bit == 0 else 0.5)
        assert abs(centroid(forced) - 62.5) <= 0.5


def test_every_bit_of_several_units_has_its_x_and_c_tracks():
    tracks = load("bit_tracks")()
    expected = {(side, bit, node) for side in ("forced", "twin") for bit in range(1, 6) for node in ("x", "c")}
    assert len(tracks) == len(set(tracks)) == 20
    assert set(tracks) == expected


def test_schematic_units_share_their_bit_nodes():
    schematic = SCRIPT.parents[1] / "spice/replica.spice"
    units = [line.split() for line in schematic.read_text().splitlines() if line.startswith("XU")]
    assert len(units) == 63
    for words in units:
        bit = words[0][2]
        assert words[1:10] == ["base", "vbp", "vcg", f"sel{bit}b", f"sel{bit}", f"x{bit}", f"c{bit}", "vdrive", "vss"]


# ---------------------------------------------------------------------------
# HBT row
# ---------------------------------------------------------------------------

def test_hbt_row_is_balanced_about_its_centre():
    order = load("HBT_ORDER")
    forced = [k for k, side in enumerate(order) if side == "F"]
    twin = [k for k, side in enumerate(order) if side == "T"]
    assert len(forced) == len(twin) == 6
    assert centroid(forced) == centroid(twin) == 5.5


# ---------------------------------------------------------------------------
# Divider heads
# ---------------------------------------------------------------------------

def test_divider_senses_apart_from_the_force_path():
    heads = load("RESISTORS", "SENSE", "RETURN")
    sense, ret = load("SENSE"), load("RETURN")
    assert heads[2] == (sense, "cmp_m")            # XRm1 on the forced sense lines
    assert heads[3] == ("cmp_m", ret)              # XRm2 on its own return
    assert "emit_forced" not in {net for pair in heads for net in pair}
    assert sense != "emit_forced" and ret != "vss"


def test_missing_name_fails():
    with pytest.raises(LookupError):
        load("no_such_function")
