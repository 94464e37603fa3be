# ---------------------------------------------------------------------------
# tests/test_base_dac_layout.py   unit order of the drawn DAC array
# ---------------------------------------------------------------------------

import ast
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "layout/base_dac.py"


def load(name):
    """One function of the layout script, without the kit's KLayout modules."""
    tree = ast.parse(SCRIPT.read_text())
    found = [node for node in tree.body if isinstance(node, ast.FunctionDef) and node.name == name]
    assert found, f"layout/base_dac.py has no function {name}"
    space = {}
    exec(compile(ast.Module(body=found, type_ignores=[]), str(SCRIPT), "exec"), space)
    return space[name]


def test_every_bit_has_its_weight_and_one_slot_is_spare():
    slots = load("bit_order")()
    assert len(slots) == 64
    assert slots.count(None) == 1
    for bit in range(6):
        assert slots.count(bit) == 2 ** bit


def test_bits_one_to_five_are_centred():
    slots = load("bit_order")()
    for bit in range(1, 6):
        places = [i for i, slot in enumerate(slots) if slot == bit]
        assert sum(places) / len(places) == 31.5


def test_bits_are_interleaved():
    slots = load("bit_order")()
    # the two centre slots are the only neighbours that share a bit
    neighbours = [i for i in range(63) if slots[i] == slots[i + 1]]
    assert neighbours == [31]
