# ---------------------------------------------------------------------------
# dicke/model.py   shunt characterisation, model fit and comparison decks
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field

import numpy as np

from . import ngspice

FREQUENCY_HZ = 140e9
OMEGA = 2 * math.pi * FREQUENCY_HZ
IB_REF_A = 1e-3
RANGE_C = (-20.0, 85.0)
SIDES = ("a", "b")

# base currents of the fit; the calibrated codes span about 0.5 to 2.5 mA
FIT_A = (0.0, 0.2e-3, 0.4e-3, 0.8e-3, 1.2e-3, 1.6e-3, 2.0e-3, 2.52e-3, 3.2e-3)

DEVICE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+npn13g2\b", re.I)
SUBCKT = re.compile(r"^\.subckt\s+shunt_pair\s+(.*)$", re.I)


class ModelError(RuntimeError):
    """A characterisation that can't be split, read or fitted."""


# ---------------------------------------------------------------------------
# Extracted shunt pair
# ---------------------------------------------------------------------------

@dataclass
class ShuntPair:
    ports: list
    devices: dict = field(default_factory=dict)
    wiring: list = field(default_factory=list)


def split_shunt_pair(netlist_text):
    """The shunt_pair subcircuit of a netlist: its ports, each side's npn13G2 lines, and every other line."""
    lines = _joined(netlist_text)
    start = next((i for i, line in enumerate(lines) if SUBCKT.match(line)), None)
    if start is None:
        raise ModelError("no .subckt shunt_pair in the netlist")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise ModelError("shunt_pair has no .ends")

    pair = ShuntPair(ports=SUBCKT.match(lines[start])[1].split(), devices={side: [] for side in SIDES})
    for line in lines[start + 1:end]:
        if not line or line.startswith("*"):
            continue
        match = DEVICE.match(line)
        if match is None:
            pair.wiring.append(line)
            continue
        collector, base, emitter = (node.lower() for node in match.groups())
        side = collector[-1]
        if side not in SIDES or (collector, base, emitter) != (f"coll_{side}", f"base_{side}", f"emit_{side}"):
            raise ModelError(f"device on no one side of the shunt: {line}")
        pair.devices[side].append(line)
    for side in SIDES:
        if not pair.devices[side]:
            raise ModelError(f"side {side} of shunt_pair holds no npn13G2")
    return pair


def _joined(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# ---------------------------------------------------------------------------
# Characterisation deck
# ---------------------------------------------------------------------------

def characterisation_deck(header, pair, temp_c, currents_a):
    """Both sides' devices alone, each base fed as in the IP, .op and .sp at 140 GHz for every base current."""
    lines = [f"* shunt devices at {temp_c:g} C", f".include {header}", f".temp {temp_c:g}"]
    for side in SIDES:
        lines.append(f".subckt devices_{side} coll_{side} base_{side} emit_{side} vss")
        lines += pair.devices[side]
        lines.append(".ends")
    for port, side in enumerate(SIDES, 1):
        lines += [
            f"Vport{side}  p{side}  0  dc 0 ac {1 if port == 1 else 0} portnum {port} z0 50",
            f"Cblk{side}   p{side}  e{side}  10p",
            f"Lret{side}   e{side}  0  100n",
            f"XLF{side}    b{side}  l{side}  rf_inductor  l=300p  q=15",
            f"Ib{side}     0  l{side}  dc 0",
            f"Rl{side}     l{side}  0  100k",
            f"Xdev{side}   0  b{side}  e{side}  0  devices_{side}",
        ]
    lines += [".control", "set num_threads=1"]
    for index, current in enumerate(currents_a):
        # each analysis opens a new plot, so the base voltages are printed before .sp
        lines += [f"alter iba dc = {current:.6g}", f"alter ibb dc = {current:.6g}", "op"]
        lines += [f"let vb_{side} = v(b{side})" for side in SIDES]
        lines += [f"echo \"vb_{side}_{index} = $&vb_{side}\"" for side in SIDES]
        lines += [f"sp lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g} 0",
                  "let ya = (1 - s_1_1) / (1 + s_1_1) / 50",
                  "let yb = (1 - s_2_2) / (1 + s_2_2) / 50"]
        for side in SIDES:
            lines += [f"let g_{side} = real(y{side})", f"let c_{side} = imag(y{side})",
                      f"echo \"g_{side}_{index} = $&g_{side}\"",
                      f"echo \"c_{side}_{index} = $&c_{side}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_characterisation(found, currents_a):
    """{side: [(ib, vb, admittance)]} from the printed values of one characterisation run."""
    points = {side: [] for side in SIDES}
    for index, current in enumerate(currents_a):
        for side in SIDES:
            try:
                vb, g, b = (found[f"{name}_{side}_{index}"] for name in ("vb", "g", "c"))
            except KeyError as missing:
                raise ModelError(f"characterisation printed no {missing}") from None
            points[side].append((current, vb, complex(g, b)))
    return points


def characterise(header, folder, pair, temp_c, currents_a=FIT_A):
    """Run the characterisation at one temperature: {side: [(ib, vb, admittance)]}."""
    name = f"characterise_{temp_c:g}".replace("-", "m")
    text = ngspice.run(characterisation_deck(header, pair, temp_c, currents_a), folder, name)
    return read_characterisation(ngspice.values(text), currents_a)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

@dataclass
class Fit:
    ron_floor: float
    ron_knee: float
    knee_exp: float
    tc_floor: float
    tc_knee: float
    coff: float
    tc_coff: float
    roff: float
    tc_roff: float
    is_base: float
    n_base: float
    tnom: float

    def ron(self, ib, temp_c):
        delta = temp_c - self.tnom
        floor = self.ron_floor * (1 + self.tc_floor * delta)
        knee = self.ron_knee * (1 + self.tc_knee * delta)
        return floor + knee * (ib / IB_REF_A) ** (-self.knee_exp)

    def card(self, name):
        values = {"ron_floor": self.ron_floor, "ron_knee": self.ron_knee, "knee_exp": self.knee_exp,
                  "tc_floor": self.tc_floor, "tc_knee": self.tc_knee, "ib_ref": IB_REF_A,
                  "coff": self.coff, "tc_coff": self.tc_coff, "roff": self.roff, "tc_roff": self.tc_roff,
                  "is_base": self.is_base, "n_base": self.n_base, "tnom": self.tnom}
        return f".model {name} dicke_shunt " + " ".join(f"{key}={value:.6g}" for key, value in values.items())


def off_path(admittance):
    """(Coff, series R) of an off admittance taken as a capacitor behind a resistor."""
    impedance = 1 / admittance
    if impedance.imag >= 0:
        raise ModelError(f"off admittance {admittance} is not capacitive")
    return -1 / (OMEGA * impedance.imag), impedance.real


def on_resistance(admittance, off_admittance):
    """Ron of an on admittance, with the off path, which the model keeps in both states, taken out."""
    conductance = admittance.real - off_admittance.real
    if conductance <= 0:
        raise ModelError(f"on conductance {conductance} is not positive")
    return 1 / conductance


def _trend(temps, values, tnom):
    """(value at tnom, linear coefficient per kelvin), exact at tnom."""
    temps = np.asarray(temps, float)
    values = np.asarray(values, float)
    here = np.flatnonzero(np.isclose(temps, tnom))
    if here.size != 1:
        raise ModelError(f"no characterisation at the reference temperature {tnom:g} C")
    base = values[here[0]]
    delta = temps - tnom
    slope = float(np.dot(delta, values - base) / np.dot(delta, delta))
    return float(base), slope / base


def _knee(curves):
    """Common exponent with a floor and knee for each temperature, least squares on relative error."""
    best = None
    for exponent in np.arange(0.20, 2.001, 0.005):
        total, pieces = 0.0, []
        for currents, resistances in curves:
            x = (np.asarray(currents) / IB_REF_A) ** (-exponent)
            r = np.asarray(resistances)
            weight = 1 / r
            matrix = np.column_stack([np.ones_like(x), x]) * weight[:, None]
            solution, *_ = np.linalg.lstsq(matrix, r * weight, rcond=None)
            total += float(np.sum((matrix @ solution - r * weight) ** 2))
            pieces.append(solution)
        if best is None or total < best[0]:
            best = (total, exponent, pieces)
    return best[1], best[2]


def fit(points_by_temp, tnom):
    """A Fit from {temp_c: [(ib, vb, admittance)]}, the first point of each at zero base current."""
    temps = sorted(points_by_temp)
    coffs, roffs, curves = [], [], []
    for temp in temps:
        points = points_by_temp[temp]
        if points[0][0] != 0 or len(points) < 4:
            raise ModelError(f"characterisation at {temp:g} C needs the off point first and three on points")
        off = points[0][2]
        coff, roff = off_path(off)
        coffs.append(coff)
        roffs.append(roff)
        curves.append(([p[0] for p in points[1:]], [on_resistance(p[2], off) for p in points[1:]]))

    exponent, pieces = _knee(curves)
    floor, tc_floor = _trend(temps, [piece[0] for piece in pieces], tnom)
    knee, tc_knee = _trend(temps, [piece[1] for piece in pieces], tnom)
    coff, tc_coff = _trend(temps, coffs, tnom)
    roff, tc_roff = _trend(temps, roffs, tnom)
    if floor <= 0 or knee < 0:
        raise ModelError(f"fitted floor {floor:.4g} ohm and knee {knee:.4g} ohm are not physical")

    # base junction at the reference temperature
    on = points_by_temp[temps[[i for i, t in enumerate(temps) if math.isclose(t, tnom)][0]]][1:]
    vt = 1.380649e-23 * (tnom + 273.15) / 1.602176634e-19
    slope, intercept = np.polyfit([p[1] for p in on], np.log([p[0] for p in on]), 1)
    if slope <= 0:
        raise ModelError("base current does not rise with base voltage")
    return Fit(ron_floor=floor, ron_knee=knee, knee_exp=float(exponent), tc_floor=tc_floor, tc_knee=tc_knee,
               coff=coff, tc_coff=tc_coff, roff=roff, tc_roff=tc_roff,
               is_base=float(math.exp(intercept)), n_base=float(1 / (slope * vt)), tnom=tnom)


def characterise_and_fit(header, folder, pair, temp_c):
    """Both sides characterised at the corner's temperature, both ends of the range and 27 C, and fitted
    at the corner's temperature: ({side: {temp_c: points}}, {side: Fit})."""
    by_side = {side: {} for side in SIDES}
    for temp in sorted({temp_c, *RANGE_C, 27.0}):
        for side, points in characterise(header, folder, pair, temp).items():
            by_side[side][temp] = points
    return by_side, {side: fit(by_side[side], temp_c) for side in SIDES}


# ---------------------------------------------------------------------------
# Comparison deck
# ---------------------------------------------------------------------------

def model_pair(pair, fits):
    """shunt_pair_model: the extracted wiring of the pair with one Verilog-A side in place of each device group."""
    lines = [".subckt shunt_pair_model " + " ".join(pair.ports)]
    for side in SIDES:
        lines.append(fits[side].card(f"shunt_{side}"))
        lines.append(f"N{side}  emit_{side}  coll_{side}  base_{side}  shunt_{side}")
    lines += pair.wiring
    lines.append(".ends shunt_pair_model")
    return "\n".join(lines)


def comparison_deck(header, netlist, includes, pair, fits, temp_c, currents_a):
    """The IP's passive network twice, once with the extracted transistors and once with the model,
    at each base current with side a on and then side b on."""
    lines = [f"* model against transistors at {temp_c:g} C", f".include {header}", f".temp {temp_c:g}",
             f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines.append(model_pair(pair, fits))
    for offset, (tag, shunt) in enumerate((("t", "shunt_pair"), ("m", "shunt_pair_model"))):
        first = 3 * offset + 1
        lines += [
            f"Vcom{tag}  pc{tag}  0  dc 0 ac 1 portnum {first} z0 50",
            f"Vta{tag}   pa{tag}  0  dc 0 ac 0 portnum {first + 1} z0 50",
            f"Vtb{tag}   pb{tag}  0  dc 0 ac 0 portnum {first + 2} z0 50",
            f"XRF{tag}   pc{tag} pa{tag} pb{tag} na{tag} ca{tag} nb{tag} cb{tag} 0 rf_path",
            f"XLFa{tag}  ba{tag} la{tag} rf_inductor l=300p q=15",
            f"XLFb{tag}  bb{tag} lb{tag} rf_inductor l=300p q=15",
            f"Ia{tag}    0 la{tag} dc 0",
            f"Ib{tag}    0 lb{tag} dc 0",
            f"Rla{tag}   la{tag} 0 100k",
            f"Rlb{tag}   lb{tag} 0 100k",
            f"XSH{tag}   na{tag} ba{tag} ca{tag} nb{tag} bb{tag} cb{tag} 0 {shunt}",
        ]
    lines += [".control", "set num_threads=1"]
    for index, current in enumerate(currents_a):
        for on in SIDES:
            for tag in ("t", "m"):
                lines.append(f"alter ia{tag} dc = {current if on == 'a' else 0:.6g}")
                lines.append(f"alter ib{tag} dc = {current if on == 'b' else 0:.6g}")
            lines += ["op", f"sp lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g} 0"]
            selected = 3 if on == "a" else 2
            for tag, first in (("t", 1), ("m", 4)):
                through = f"s_{first + selected - 1}_{first}"
                lines += [f"let il = -db({through})", f"echo \"il_{tag}_{on}_{index} = $&il\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def il_errors(found, currents_a):
    """[(ib, side on, transistor loss, model loss)] from the printed values of one comparison run."""
    rows = []
    for index, current in enumerate(currents_a):
        for on in SIDES:
            try:
                rows.append((current, on, found[f"il_t_{on}_{index}"], found[f"il_m_{on}_{index}"]))
            except KeyError as missing:
                raise ModelError(f"comparison printed no {missing}") from None
    return rows
