# ---------------------------------------------------------------------------
# dicke/netlist.py   parallel MOS fingers merged in an extracted netlist
# ---------------------------------------------------------------------------

import re
from collections import OrderedDict

from .ngspice import SimulationError

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
SUMMED = ("w", "as", "ad", "ps", "pd")
MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.I)


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SimulationError(f"'{text}' is no number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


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


def merge(text):
    """The extracted subcircuit with MOS fingers that share every terminal, model and length merged into one
    device (w, ng and junctions summed), and capacitors between the same two nets summed. Source and drain
    may be exchanged between fingers. Every other line is kept as it is."""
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
            key = (ends, gate, bulk, model, value(parameters["l"]))
            fingers = value(parameters.get("ng", "1"))
            if key in devices:
                merged = devices[key]
                merged["fingers"] += fingers
                turned = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"} if drain != merged["drain"] else {}
                for name in SUMMED:
                    merged[turned.get(name, name)] += value(parameters.get(name, "0"))
            else:
                devices[key] = {"drain": drain, "source": source, "fingers": fingers,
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
    if not any(line.split() and line.split()[0].lower() == ".subckt" for line in head):
        raise SimulationError("no .subckt in the extracted netlist")

    body = []
    for number, ((ends, gate, bulk, model, length), merged) in enumerate(devices.items()):
        body.append(f"XM{number} {merged['drain']} {gate} {merged['source']} {bulk} {model} "
                    f"w={merged['w']:.6g} l={length:.6g} ng={merged['fingers']:.0f} "
                    f"as={merged['as']:.6g} ad={merged['ad']:.6g} ps={merged['ps']:.6g} pd={merged['pd']:.6g}")
    for number, ((first, second), farads) in enumerate(capacitors.items()):
        body.append(f"Cw{number} {first} {second} {farads:.6g}")
    ends_at = next(i for i, line in enumerate(tail) if line.split() and line.split()[0].lower() == ".ends")
    return "\n".join(head + tail[:ends_at] + body + tail[ends_at:]) + "\n"
