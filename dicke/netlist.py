# ---------------------------------------------------------------------------
# dicke/netlist.py   parallel MOS fingers merged in an extracted netlist
# ---------------------------------------------------------------------------

import re
from collections import OrderedDict

from .ngspice import SimulationError

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
SUMMED = ("w", "as", "ad", "ps", "pd")
TURNED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.I)


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SimulationError(f"'{text}' is no number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def _same(text):
    """A parameter's value as merged fingers must share it: its number to nine digits, or else its text."""
    try:
        return float(f"{value(text):.9g}")
    except SimulationError:
        return text.strip().lower()


def _mos(words):
    """(drain, gate, source, bulk, model, {parameter: text}) of an extracted MOS line, or None for another line."""
    if len(words) < 6 or not words[0].upper().startswith("X") or not MOS.match(words[5]):
        return None
    parameters = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise SimulationError(f"'{word}' is no parameter in: {' '.join(words)}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise SimulationError(f"no {key} on: {' '.join(words)}")
    return words[1], words[2], words[3], words[4], words[5].lower(), parameters


def _is(line, keyword):
    words = line.split()
    return bool(words) and words[0].lower() == keyword


def merge(text):
    """The extracted subcircuit with MOS fingers merged into one device where they share every terminal, the
    model and every parameter that is not summed (l, pre_layout and any other); w, ng and the junctions are
    summed. Source and drain may be exchanged between fingers. Capacitors between the same two nets are summed.
    Every other line is kept as it is."""
    devices = OrderedDict()
    capacitors = OrderedDict()
    head, tail = [], []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            (tail if inside else head).append(line)
            continue
        if words[0].lower() == ".subckt":
            inside = True
            head.append(line)
            continue
        if words[0].lower() == ".ends":
            tail.append(line)
            inside = False
            continue
        device = _mos(words) if inside else None
        if device:
            drain, gate, source, bulk, model, parameters = device
            ends = tuple(sorted((drain, source)))
            kept = tuple((name, _same(text)) for name, text in parameters.items() if name not in SUMMED + ("ng",))
            key = (ends, gate, bulk, model, tuple(sorted(kept)))
            fingers = value(parameters.get("ng", "1"))
            if key in devices:
                merged = devices[key]
                merged["fingers"] += fingers
                turned = TURNED if drain != merged["drain"] else {}
                for name in SUMMED:
                    merged[turned.get(name, name)] += value(parameters.get(name, "0"))
            else:
                devices[key] = {"drain": drain, "source": source, "fingers": fingers,
                                "kept": [(name, text) for name, text in parameters.items()
                                         if name not in SUMMED + ("ng", "l")],
                                "l": parameters["l"],
                                **{name: value(parameters.get(name, "0")) for name in SUMMED}}
            continue
        if inside and words[0].upper().startswith("C") and len(words) == 4:
            pair = tuple(sorted(words[1:3]))
            if pair[0] != pair[1]:
                capacitors[pair] = capacitors.get(pair, 0.0) + value(words[3])
            continue
        if inside:
            tail.append(line)
        else:
            head.append(line)
    if not any(_is(line, ".subckt") for line in head):
        raise SimulationError("no .subckt in the extracted netlist")

    body = []
    for number, ((ends, gate, bulk, model, _), merged) in enumerate(devices.items()):
        kept = "".join(f" {name}={text}" for name, text in merged["kept"])
        body.append(f"XM{number} {merged['drain']} {gate} {merged['source']} {bulk} {model} "
                    f"w={merged['w']:.6g} l={value(merged['l']):.6g} ng={merged['fingers']:.0f} "
                    f"as={merged['as']:.6g} ad={merged['ad']:.6g} ps={merged['ps']:.6g} pd={merged['pd']:.6g}"
                    f"{kept}")
    for number, ((first, second), farads) in enumerate(capacitors.items()):
        body.append(f"Cw{number} {first} {second} {farads:.6g}")
    ends_at = next(i for i, line in enumerate(tail) if _is(line, ".ends"))
    return "\n".join(head + tail[:ends_at] + body + tail[ends_at:]) + "\n"


def rename(text, name):
    """The netlist with its one subcircuit, and the .ends that closes it, renamed. Every other line is kept."""
    lines = text.splitlines()
    opens = [i for i, line in enumerate(lines) if _is(line, ".subckt")]
    if len(opens) != 1:
        raise SimulationError(f"the netlist holds {len(opens)} subcircuits, not one")
    first = opens[0]
    words = lines[first].split()
    if len(words) < 2:
        raise SimulationError(f"no name on: {lines[first]}")
    old = words[1]
    closes = [i for i, line in enumerate(lines) if i > first and _is(line, ".ends")]
    if not closes:
        raise SimulationError(f"no .ends closes {old}")
    lines[first] = " ".join([words[0], name] + words[2:])
    close = lines[closes[0]].split()
    if len(close) > 1 and close[1] != old:
        raise SimulationError(f"'{lines[closes[0]]}' does not close {old}")
    lines[closes[0]] = f"{close[0]} {name}"
    return "\n".join(lines) + "\n"
