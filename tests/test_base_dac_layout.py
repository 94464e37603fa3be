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


# ---------------------------------------------------------------------------
# Cascode gate switches
# ---------------------------------------------------------------------------

SCHEMATIC = Path(__file__).resolve().parents[1] / "spice/base_dac.spice"


def constant(name):
    tree = ast.parse(SCRIPT.read_text())
    found = [node for node in tree.body
             if isinstance(node, ast.Assign) and any(getattr(t, "id", "") == name for t in node.targets)]
    assert found, f"layout/base_dac.py has no {name}"
    return ast.literal_eval(found[0].value)


def switch_devices():
    """{bit: [(drain, gate, source, model, w in um, ng)]} of the schematic's cascode gate switches."""
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("XMcg"):
            continue
        parameters = dict(word.split("=") for word in words[6:] if "=" in word)
        bit = int(words[0][-1])
        devices.setdefault(bit, []).append((words[1], words[2], words[3], words[5],
                                            float(parameters["w"].rstrip("u")), int(parameters["ng"])))
    return devices


def test_every_bit_has_a_switch_of_en_and_its_code_bit():
    devices = switch_devices()
    assert sorted(devices) == list(range(6))
    for bit, found in devices.items():
        nmos = [d for d in found if d[3] == "sg13_hv_nmos"]
        pmos = [d for d in found if d[3] == "sg13_hv_pmos"]
        assert len(nmos) == 2 and len(pmos) == 2
        # vbc reaches the cascode gate only through both NMOS in series
        low = next(d for d in nmos if d[2] == "vbc")
        high = next(d for d in nmos if d[0] == f"vcg{bit}")
        assert low[0] == high[2] != "vbc"
        assert {low[1], high[1]} == {"en_h", f"sel{bit}"}
        # either PMOS alone pulls the gate to vdrive
        assert all(d[0] == f"vcg{bit}" and d[2] == "vdrive" for d in pmos)
        assert {d[1] for d in pmos} == {"en_h", f"sel{bit}"}


def test_layout_draws_the_schematic_switch_sizes():
    nmos = constant("SWITCH_NMOS")
    pmos = constant("SWITCH_PMOS")
    for bit, found in switch_devices().items():
        for drain, gate, source, model, width, fingers in found:
            if model == "sg13_hv_nmos":
                assert (width, fingers) == nmos[bit]
            else:
                assert (width, fingers) == (pmos[bit], 1)


def test_switches_follow_their_share_of_the_cascode_gates():
    nmos = constant("SWITCH_NMOS")
    # bits 5 to 3 halve with their load, and no bit is slower than bit 5
    assert [nmos[bit][0] for bit in (5, 4, 3)] == [4.0, 2.0, 1.0]
    for bit in range(5):
        assert nmos[bit][0] / 2 ** bit >= nmos[5][0] / 32
