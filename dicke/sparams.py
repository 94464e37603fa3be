# ---------------------------------------------------------------------------
# dicke/sparams.py   S-parameter figures of the switch over the band
# ---------------------------------------------------------------------------

import numpy as np
import skrf

from .ngspice import SimulationError, columns

PORTS = ("common", "throw_a", "throw_b")
BAND_HZ = (125e9, 155e9)

# selected throw: (through index, isolated index), ports counted from 0
PATHS = {"a": (1, 2), "b": (2, 1)}


def read_wrdata(path, ports=3):
    """A Network from a wrdata file of s_1_1, s_1_2, ... s_N_N, each written as frequency, real, imaginary."""
    count = ports * ports
    rows = np.array(columns(path, 3 * count))
    frequency = rows[:, 0]
    if np.any(np.diff(frequency) <= 0) or np.any(rows[:, 0::3] != frequency[:, None]):
        raise SimulationError(f"{path}: frequencies are not one rising column")
    s = (rows[:, 1::3] + 1j * rows[:, 2::3]).reshape(len(frequency), ports, ports)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def in_band(network, band=BAND_HZ):
    f = network.f
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if inside.sum() < 2 or f[inside][0] > band[0] * 1.001 or f[inside][-1] < band[1] * 0.999:
        raise SimulationError(f"the sweep does not cover {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    return network.s[inside]


def loss_db(values):
    return -20 * np.log10(np.abs(values))


def state_figures(network, selected):
    """Worst figures over the band for one state; selected is the throw that passes RF ('a' or 'b')."""
    through, isolated = PATHS[selected]
    s = in_band(network)
    return {
        "il_max_db": float(loss_db(s[:, through, 0]).max()),
        "iso_min_db": float(loss_db(s[:, isolated, 0]).min()),
        "rl_common_min_db": float(loss_db(s[:, 0, 0]).min()),
        "rl_throw_min_db": float(loss_db(s[:, through, through]).min()),
    }


def worst(figures):
    """The worst of several states' figures: the largest loss, the least isolation and return loss."""
    if not figures:
        raise SimulationError("no state was measured")
    names = figures[0].keys()
    return {name: (max if name.endswith("_max_db") else min)(one[name] for one in figures) for name in names}


def at_frequency(network, selected, frequency_hz):
    """Insertion loss, isolation and both return losses at one frequency, interpolated."""
    through, isolated = PATHS[selected]
    f = network.f
    if not f[0] <= frequency_hz <= f[-1]:
        raise SimulationError(f"{frequency_hz / 1e9:g} GHz is outside the sweep")

    def pick(i, j):
        return float(np.interp(frequency_hz, f, loss_db(network.s[:, i, j])))

    return {"il_db": pick(through, 0), "iso_db": pick(isolated, 0), "rl_common_db": pick(0, 0),
            "rl_throw_db": pick(through, through)}
