# ---------------------------------------------------------------------------
# dicke/wiring.py   wiring resistance and current density of drawn paths
# ---------------------------------------------------------------------------

import math
import numbers

import numpy as np

# ---------------------------------------------------------------------------
# SG13G2 wiring, typical at 27 C
# ---------------------------------------------------------------------------
# Sheet and cut resistances are the kit's typical figures (its parasitics ITF
# and Magic's extraction deck give the same). Current limits hold for 11 years
# at 105 C, so they are used as they stand at 85 C.

REFERENCE_C = 27.0
TC_PER_K    = 3.5e-3         # metals; the vias are taken alike

SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
             "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_OHM   = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0,
             "TopVia1": 2.2, "TopVia2": 1.1}

LINE_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                  "TopMetal1": 15.0, "TopMetal2": 16.0}
NARROW_UM      = (0.2, 0.3)  # Metal2 to Metal5 of this width carry a fixed current
NARROW_MA      = 0.6
CUT_MA         = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
                  "TopVia1": 1.4, "TopVia2": 10.0}


def _number(value, name):
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} is missing or not a number: {value!r}")
    return float(value)


def at_temperature(ohm, temp_c):
    """A wiring resistance given at 27 C, at temp_c."""
    return _number(ohm, "resistance") * (1 + TC_PER_K * (_number(temp_c, "temperature") - REFERENCE_C))


def line_limit_ma(layer, width_um):
    """Largest DC current (mA) of a line of this layer and width."""
    if layer not in LINE_MA_PER_UM:
        raise ValueError(f"no current limit for layer {layer!r}")
    width = _number(width_um, "width")
    if width <= 0:
        raise ValueError(f"a line of {layer} has no width: {width}")
    if layer in ("Metal2", "Metal3", "Metal4", "Metal5") and NARROW_UM[0] <= width <= NARROW_UM[1]:
        return NARROW_MA
    return LINE_MA_PER_UM[layer] * width


def cut_limit_ma(layer, count):
    """Largest DC current (mA) of count cuts in parallel."""
    if layer not in CUT_MA:
        raise ValueError(f"no current limit for cut layer {layer!r}")
    if not isinstance(count, numbers.Integral) or count < 1:
        raise ValueError(f"{layer} needs at least one cut, not {count!r}")
    return CUT_MA[layer] * count


# ---------------------------------------------------------------------------
# Resistor networks
# ---------------------------------------------------------------------------

class Network:
    """Resistors between named nodes, solved by nodal analysis."""

    def __init__(self):
        self.index = {}
        self.resistors = []

    def node(self, name):
        return self.index.setdefault(name, len(self.index))

    def add(self, a, b, ohm):
        ohm = _number(ohm, f"resistor {a} to {b}")
        self.node(a)
        self.node(b)
        if a == b:
            return
        if ohm <= 0:
            raise ValueError(f"resistor {a} to {b} must be positive: {ohm}")
        self.resistors.append((self.index[a], self.index[b], ohm))

    def solve(self, currents, ground):
        """Node voltages (V) for currents (A) injected at nodes, ground at 0 V."""
        if ground not in self.index:
            raise KeyError(f"ground node {ground!r} is not in the network")
        missing = [name for name in currents if name not in self.index]
        if missing:
            raise KeyError(f"current injected at nodes not in the network: {missing[:3]}")
        size = len(self.index)
        matrix = np.zeros((size, size))
        for a, b, ohm in self.resistors:
            g = 1 / ohm
            matrix[a, a] += g
            matrix[b, b] += g
            matrix[a, b] -= g
            matrix[b, a] -= g
        vector = np.zeros(size)
        for name, amps in currents.items():
            vector[self.index[name]] += _number(amps, f"current at {name}")
        keep = [k for k in range(size) if k != self.index[ground]]
        reached = self._reached(self.index[ground])
        if set(self.index[name] for name in currents) - reached:
            raise ValueError("current is injected at a node with no path to ground")
        keep = [k for k in keep if k in reached]
        volts = np.full(size, np.nan)
        volts[self.index[ground]] = 0.0
        volts[keep] = np.linalg.solve(matrix[np.ix_(keep, keep)], vector[keep])
        return {name: float(volts[k]) for name, k in self.index.items()}

    def _reached(self, start):
        neighbours = {}
        for a, b, _ in self.resistors:
            neighbours.setdefault(a, []).append(b)
            neighbours.setdefault(b, []).append(a)
        seen, stack = {start}, [start]
        while stack:
            for other in neighbours.get(stack.pop(), []):
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        return seen

    def resistance(self, a, b):
        """Two-terminal resistance (ohm) between nodes a and b."""
        return self.solve({a: 1.0}, b)[a]


def mean(values):
    values = list(values)
    if not values:
        raise ValueError("a mean of no values")
    return sum(values) / len(values)
