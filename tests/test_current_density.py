# ---------------------------------------------------------------------------
# tests/test_current_density.py   loads of solved path networks
# ---------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_script():
    sys.path.insert(0, str(ROOT / "scripts"))
    spec = importlib.util.spec_from_file_location("current_density", ROOT / "scripts/current_density.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Point:
    def __init__(self, x, y):
        self.x, self.y = x, y

    def __eq__(self, other):
        return (self.x, self.y) == (other.x, other.y)

    def __hash__(self):
        return hash((self.x, self.y))


class Box:
    def __init__(self, x, y):
        self.point = Point(x, y)

    def center(self):
        return self.point


def bar(a, b, layer, length, width, x=0.0):
    """A resistor element of a bar of the layer, from (x, 0) along x."""
    sheet = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088}[layer]
    return (a, b, sheet * length / width, layer, layer, Box(x, 0), Box(x + length, 0))


def via(a, b, lower, upper, ohm, x, y):
    return (a, b, ohm, lower, upper, Box(x, y), Box(x, y))


def test_bar_load_and_width():
    script = load_script()
    element = bar("a", "b", "Metal1", 10.0, 0.5)
    volts = {"a": 0.5e-3 * element[2], "b": 0.0}          # 0.5 mA
    rows = script.loads(volts, [element], 0.5, [])
    assert rows == [("Metal1", "0.50 um", pytest.approx(0.5), pytest.approx(0.5))]


def test_worst_piece_is_picked_in_either_order():
    script = load_script()
    wide = bar("a", "b", "Metal3", 10.0, 2.0)
    narrow = bar("b", "c", "Metal3", 10.0, 0.5, x=10.0)
    volts = {"a": 1e-3 * (wide[2] + narrow[2]), "b": 1e-3 * narrow[2], "c": 0.0}
    for elements in ([wide, narrow], [narrow, wide]):
        rows = script.loads(volts, elements, 1.0, [])
        assert rows == [("Metal3", "0.50 um", pytest.approx(1.0), pytest.approx(1.0))]


def test_cut_current_and_array_size():
    script = load_script()
    # 1 mA through four cuts of 9 ohm at a 0.48 um pitch, and one far cut with 0.1 mA
    elements = [via(f"l{k}", f"u{k}", "Metal1", "Metal2", 9.0, 0.48 * (k % 2), 0.48 * (k // 2)) for k in range(4)]
    elements.append(via("l9", "u9", "Metal1", "Metal2", 9.0, 20.0, 0.0))
    volts = {f"l{k}": 0.25e-3 * 9.0 for k in range(4)} | {f"u{k}": 0.0 for k in range(4)}
    volts |= {"l9": 0.1e-3 * 9.0, "u9": 0.0}
    rows = script.loads(volts, elements, 1.1, [(0.9, 3)])
    assert rows[0] == ("Via1", "4 cuts", pytest.approx(0.25), pytest.approx(0.4))
    assert rows[1] == ("Cont", "3 cuts", pytest.approx(0.3), pytest.approx(0.3))


def test_garbled_element_fails():
    script = load_script()
    element = ("a", "b", 1.0, "Metal9", "Metal9", Box(0, 0), Box(1, 0))
    with pytest.raises(script.InputError):
        script.loads({"a": 1e-3, "b": 0.0}, [element], 1.0, [])
