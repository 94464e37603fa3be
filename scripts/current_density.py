# ---------------------------------------------------------------------------
# scripts/current_density.py   current density of the drawn DC paths
# ---------------------------------------------------------------------------
# Runs under KLayout's Python:
#   $PYTHON_EXE scripts/current_density.py GDS_FOLDER OUT.rst

import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import replica_wiring as rw          # noqa: E402
from replica_wiring import InputError, wiring   # noqa: E402

SCRIPT       = "scripts/current_density.py"
BLOCKS       = ("replica", "base_dac", "shunt_pair")
CLUSTER_UM   = 0.7        # cuts closer than this form one array
SHORTEST_UM  = 0.05       # elements shorter than this give no width

# ---------------------------------------------------------------------------
# Terminals and nets of a path
# ---------------------------------------------------------------------------
# A net is a port label, a net of the replica found from its devices, or the
# net that the most contacts of one kind of MOS reach, other than the ports.
# A terminal selects where the current enters or leaves the net: a label, the
# Metal1 of an npn13G2 on the net, or the diffusion contacts of MOS PCells on
# it (optionally of one gate length, of devices that also reach another net).


@dataclass(frozen=True)
class Label:
    text: str
    layer: str = "Metal3"

    def net(self, block):
        return block.drawing.net_of(block.drawing.label(self.text, self.layer), self.layer)

    def ports(self, block, net):
        return [(self.layer, block.drawing.label(self.text, self.layer))], 0


@dataclass(frozen=True)
class ReplicaNet:
    side: str                 # forced, twin, base_forced or base_twin

    def net(self, block):
        sides, _, _ = block.replica()
        side = self.side.replace("base_", "")
        net, group, _, _ = sides[side]
        if self.side == side:
            return net
        vss = block.drawing.net_of(block.drawing.label("vss"), "Metal3").cluster_id
        rails = [region for _, _, others in group for region in others
                 if block.drawing.net_of(region).cluster_id != vss]
        return block.drawing.net_of(rails[0])


@dataclass(frozen=True)
class MosNet:
    pcell: str
    length: float
    rank: int = 0             # 0 the net with the most such contacts, 1 the next

    def net(self, block):
        ports = {block.drawing.net_of(block.drawing.label(text, layer), layer).cluster_id
                 for text, layer in block.labels()}
        counts = {}
        for device in block.mos(self.pcell):
            if abs(device["length"] - self.length) < 0.005:
                for cluster, cuts in device["cuts"].items():
                    if cluster not in ports:
                        counts[cluster] = counts.get(cluster, 0) + len(cuts)
        ranked = sorted(counts, key=lambda cluster: -counts[cluster])
        if len(ranked) <= self.rank:
            raise InputError(f"fewer than {self.rank + 1} nets reach {self.pcell} contacts of {self.length} um gates")
        return block.nets[ranked[self.rank]]


@dataclass(frozen=True)
class Hbt:
    role: str                 # emitter, or rail for a base or collector rail on the net
    side: str = None          # forced or twin replica HBTs only

    def ports(self, block, net):
        found, cuts = [], 0
        emitters = ReplicaNet(self.side).net(block).cluster_id if self.side else None
        for _, metal, window in block.drawing.cells("npn13G2"):
            if emitters is not None and not any(block.drawing.net_of(region).cluster_id == emitters
                                                for region in metal if not (region & window).is_empty()):
                continue
            for region in metal:
                emitter = not (region & window).is_empty()
                if emitter == (self.role == "emitter") and block.drawing.net_of(region).cluster_id == net.cluster_id:
                    found.append(("Metal1", region))
                    cuts += sum(contact_count(block, cut) for cut in (block.drawing.regions["Cont"] & region).each())
        return found, cuts


def contact_count(block, cut):
    """Cuts of the standard size that a contact bar of the PCells stands for, by its length."""
    rules = block.rules()
    size, space = rules["Cnt_a"], rules["Cnt_b"]
    length = max(cut.bbox().width(), cut.bbox().height()) * block.drawing.dbu
    return max(1, int((length + space) / (size + space) + 1e-6))


@dataclass(frozen=True)
class Contacts:
    pcell: str
    length: float = None
    other: object = None      # a net the device must also reach

    def ports(self, block, net):
        other = self.other.net(block).cluster_id if self.other else None
        found = []
        for device in block.mos(self.pcell):
            if self.length is not None and abs(device["length"] - self.length) > 0.005:
                continue
            if other is not None and other not in device["cuts"]:
                continue
            found += [("Metal1", block.drawing.db.Region(cut)) for cut in device["cuts"].get(net.cluster_id, [])]
        return found, sum(contact_count(block, region.bbox()) for _, region in found)


@dataclass
class Route:
    name: str
    net: object
    sources: list             # (terminal, mA)
    sinks: list
    rows: list = field(default_factory=list)

    @property
    def current(self):
        return sum(amount for _, amount in self.sources)


# ---------------------------------------------------------------------------
# Paths over 0.4 mA, at full scale
# ---------------------------------------------------------------------------
# Currents: the replica's I_F / N of 5.88 mA and its DACs' 63 units of 8 uA;
# the base DAC's full scale of 2.6 mA (bit 5 of 32 units and bit 4 of 16 at
# 40 uA); the shunt's 2.6 mA of base current a side, taken whole in the
# collector and again in the emitter stack.

FORCE  = 5.88
REPLICA_DAC = 0.504
FULL   = 2.6
UNIT   = 0.040

PATHS = {
    "replica": [
        Route("Force, mirror drains to the forced emitters", ReplicaNet("forced"),
             [(Contacts("pmos"), FORCE)], [(Hbt("emitter"), FORCE)]),
        Route("Force into the clamp at a low code", ReplicaNet("forced"),
             [(Contacts("pmos"), FORCE)], [(Contacts("nmos"), FORCE)]),
        Route("Mirror supply, vdd pin to the mirror sources", Label("vdd"),
             [(Label("vdd"), FORCE)], [(Contacts("pmos", 1.0, ReplicaNet("forced")), FORCE)]),
        Route("Collector rail to the vss pin", Label("vss"),
             [(Hbt("rail", "forced"), FORCE + REPLICA_DAC), (Hbt("rail", "twin"), REPLICA_DAC)],
             [(Label("vss"), FORCE + 2 * REPLICA_DAC)]),
        Route("Clamp source to the vss pin", Label("vss"),
             [(Contacts("nmos", None, ReplicaNet("forced")), FORCE)], [(Label("vss"), FORCE)]),
        Route("Forced base, DAC to the HBTs", ReplicaNet("base_forced"),
             [(Contacts("pmosHV"), REPLICA_DAC)], [(Hbt("rail"), REPLICA_DAC)]),
        Route("Twin base, DAC to the HBTs", ReplicaNet("base_twin"),
             [(Contacts("pmosHV"), REPLICA_DAC)], [(Hbt("rail"), REPLICA_DAC)]),
        Route("DAC supply, vdrive pin to both DACs", Label("vdrive"),
             [(Label("vdrive"), 2 * REPLICA_DAC)], [(Contacts("pmosHV", 0.62), 2 * REPLICA_DAC)]),
        Route("DAC dump of both DACs to the vss pin", Label("vss"),
             [(Contacts("pmosHV", 0.4), 2 * REPLICA_DAC)], [(Label("vss"), 2 * REPLICA_DAC)]),
    ],
    "base_dac": [
        Route("Base output, steering drains to the base pin", Label("base", "Metal1"),
             [(Contacts("pmosHV", 0.4), FULL)], [(Label("base", "Metal1"), FULL)]),
        Route("Dump, steering drains to the vss pin", Label("vss", "Metal1"),
             [(Contacts("pmosHV", 0.4), FULL)], [(Label("vss", "Metal1"), FULL)]),
        Route("Supply, vdrive pin to the unit sources", Label("vdrive", "Metal1"),
             [(Label("vdrive", "Metal1"), FULL)], [(Contacts("pmosHV", 0.62), FULL)]),
        Route("Bit 5 x, sources to cascodes", MosNet("pmosHV", 0.62, 0),
             [(Contacts("pmosHV", 0.62), 32 * UNIT)], [(Contacts("pmosHV", 0.4), 32 * UNIT)]),
        Route("Bit 4 x, sources to cascodes", MosNet("pmosHV", 0.62, 1),
             [(Contacts("pmosHV", 0.62), 16 * UNIT)], [(Contacts("pmosHV", 0.4), 16 * UNIT)]),
        Route("Bit 5 c, cascodes to the base side", MosNet("pmosHV", 0.4, 0),
             [(Contacts("pmosHV", 0.4, MosNet("pmosHV", 0.62, 0)), 32 * UNIT)],
             [(Contacts("pmosHV", 0.4, Label("base", "Metal1")), 32 * UNIT)]),
        Route("Bit 4 c, cascodes to the base side", MosNet("pmosHV", 0.4, 1),
             [(Contacts("pmosHV", 0.4, MosNet("pmosHV", 0.62, 1)), 16 * UNIT)],
             [(Contacts("pmosHV", 0.4, Label("base", "Metal1")), 16 * UNIT)]),
    ],
    "shunt_pair": [
        Route(f"{part}, side {side}", Label(f"{kind}_{side}", layer), [(first, FULL)], [(second, FULL)])
        for side in ("a", "b")
        for part, kind, layer, first, second in (
            ("Base, pin to the HBT base rails", "base", "Metal2", Label(f"base_{side}", "Metal2"), Hbt("rail")),
            ("Collector, HBT collector rails to the pin", "coll", "Metal1", Hbt("rail"), Label(f"coll_{side}", "Metal1")),
            ("Emitter stack, HBT emitters to the RF pin", "emit", "TopMetal2", Hbt("emitter"), Label(f"emit_{side}", "TopMetal2")))
    ],
}
REQUIRED = {"replica": rw.REQUIRED, "base_dac": ["Activ", "Cont", "GatPoly", "Metal1", "Via1", "Metal2"],
            "shunt_pair": ["Activ", "Cont", "EmWind", "Metal1", "Via1", "Metal2", "TopMetal2"]}


# ---------------------------------------------------------------------------
# A drawn block
# ---------------------------------------------------------------------------

class Block:
    def __init__(self, name, gds):
        self.name = name
        self.gds = gds
        self.drawing = rw.Drawing(gds, REQUIRED[name])
        self.nets = {}
        self._mos = {}
        self._rules = None
        self._replica = None

    def rules(self):
        if self._rules is None:
            self._rules = rw.tech_rules()
        return self._rules

    def replica(self):
        if self._replica is None:
            self._replica = rw.replica_terminals(self.drawing)
        return self._replica

    def labels(self):
        found = []
        for layer in rw.CONDUCTORS:
            index = self.drawing.layout.find_layer(rw.LAYERS[layer], rw.LABEL_PURPOSE)
            if index is not None:
                found += [(s.text.string, layer) for s in self.drawing.top.shapes(index).each() if s.is_text()]
        return found

    def mos(self, pcell):
        """Each instance of the PCell: its gate length and its diffusion contacts by net."""
        if pcell not in self._mos:
            db, drawing = self.drawing.db, self.drawing
            gates = drawing.regions["GatPoly"] & drawing.regions["Activ"]
            cuts = drawing.regions["Cont"] & drawing.regions["Activ"]
            devices = []
            for inst in drawing.top.each_inst():
                if inst.cell.name.split("$")[0] != pcell:
                    continue
                box = db.Region(inst.bbox())
                inside = (gates & box).each()
                gate = next(inside, None)
                if gate is None:
                    continue
                by_net = {}
                for cut in (cuts & box).each():
                    net = drawing.net_of(db.Region(cut))
                    self.nets[net.cluster_id] = net
                    by_net.setdefault(net.cluster_id, []).append(cut)
                devices.append({"length": min(gate.bbox().width(), gate.bbox().height()) * drawing.dbu, "cuts": by_net})
            if not devices:
                raise InputError(f"{self.gds} holds no {pcell} with a gate")
            self._mos[pcell] = devices
        return self._mos[pcell]


# ---------------------------------------------------------------------------
# Loads of one path
# ---------------------------------------------------------------------------

def solve(block, path):
    net = path.net.net(block)
    ports, currents, contacts = [], {}, []
    for sign, ends in ((1, path.sources), (-1, path.sinks)):
        for k, (terminal, amount) in enumerate(ends):
            found, cuts = terminal.ports(block, net)
            if not found:
                raise InputError(f"{block.name}: {path.name}: {terminal} finds nothing on its net")
            for j, (layer, region) in enumerate(found):
                name = f"{'source' if sign > 0 else 'sink'}{k}_{j}"
                ports.append((name, layer, region))
                currents[name] = sign * amount / 1000 / len(found)
            if cuts and amount > 0:
                contacts.append((amount, cuts))
    elements = []
    network = block.drawing.network(net, ports, elements)
    ground = next(name for name in currents if currents[name] < 0)
    volts = network.solve(currents, ground)
    return loads(volts, elements, path.current, contacts)


def loads(volts, elements, total_ma, contacts):
    """Worst line and cut of each layer: (layer, measure, load mA, limit mA)."""
    worst, cuts = {}, {}
    for a, b, ohm, layer_a, layer_b, box_a, box_b in elements:
        if layer_a not in rw.CONDUCTORS or layer_b not in rw.CONDUCTORS:
            raise InputError(f"an element joins {layer_a} to {layer_b}, which are no layers of the stack")
        amps = abs(volts[a] - volts[b]) / ohm
        if layer_a == layer_b and layer_a in wiring.SHEET_OHM:
            length = abs(box_a.center().x - box_b.center().x) + abs(box_a.center().y - box_b.center().y)
            if length < SHORTEST_UM:
                continue
            width = wiring.SHEET_OHM[layer_a] * length / ohm
            ratio = amps * 1000 / wiring.line_limit_ma(layer_a, width)
            if ratio > worst.get(layer_a, (0,))[0]:
                worst[layer_a] = (ratio, width, amps * 1000)
        elif layer_a != layer_b:
            lower, upper = sorted((rw.CONDUCTORS.index(layer_a), rw.CONDUCTORS.index(layer_b)))
            if upper - lower != 2:
                continue
            via = rw.CONDUCTORS[lower + 1]
            per_cut = amps * ohm / wiring.CUT_OHM[via] * 1000
            cuts.setdefault(via, []).append((per_cut, box_a.center()))
    rows = []
    for layer in rw.CONDUCTORS:
        if layer in worst:
            ratio, width, amps = worst[layer]
            rows.append((layer, f"{width:.2f} um", amps, wiring.line_limit_ma(layer, width)))
        if layer in cuts:
            found = cuts[layer]
            top, centre = max(found, key=lambda cut: cut[0])
            if top < 1e-3 * total_ma:
                continue
            array = cluster([point for _, point in found], centre)
            rows.append((layer, f"{array} cut{'s' * (array != 1)}", top, wiring.CUT_MA[layer]))
    for amount, count in contacts:
        rows.append(("Cont", f"{count} cut{'s' * (count != 1)}", amount / count, wiring.CUT_MA["Cont"]))
    return rows


def cluster(points, start):
    """Number of cuts in the array that holds start."""
    found, frontier = {start}, [start]
    remaining = [point for point in points if point != start]
    while frontier:
        here = frontier.pop()
        near = [point for point in remaining if abs(point.x - here.x) <= CLUSTER_UM and abs(point.y - here.y) <= CLUSTER_UM]
        remaining = [point for point in remaining if point not in near]
        found.update(near)
        frontier += near
    return len(found)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

TITLES = {"replica": ("Replica", "the replica"), "base_dac": ("Base DAC", "the base DAC"),
          "shunt_pair": ("Shunt pair", "the shunt pair")}


def document(results, folder):
    lines = ["Current density of the drawn DC paths",
             "=====================================",
             "",
             f"This page is generated by {SCRIPT} from {folder}/replica.gds, {folder}/base_dac.gds and "
             f"{folder}/shunt_pair.gds, and must not be edited by hand.",
             "",
             "1. Method",
             "---------",
             "",
             "Each path carries its full-scale DC current from its source terminals to its sink terminals, "
             "shared equally among the cuts or pieces of metal of each terminal. KLayout's resistance extractor "
             "turns the path's net into a resistor network (Metal1 110, Metal2 to Metal5 88, TopMetal1 18 and "
             "TopMetal2 11 mohm/sq; 9 ohm a Via1 to Via4, 2.2 ohm a TopVia1 and 1.1 ohm a TopVia2), which is solved "
             "for the current in every piece of metal and every cut. Each layer's row gives its most loaded piece, "
             "whose width is estimated from its resistance and length, and each via layer's row gives its most loaded "
             "cut with the size of its array. Contacts of a terminal are taken to share its current equally, and a "
             "contact bar of a PCell counts as the standard cuts that its length holds at the contact pitch. The "
             "limits hold for 11 years at 105 C: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um (0.6 mA for widths of "
             "0.2 to 0.3 um), TopMetal1 15 and TopMetal2 16 mA/um, 0.3 mA a contact, 0.4 mA a Via1 to Via4, 1.4 mA a "
             "TopVia1 and 10 mA a TopVia2.",
             ""]
    for number, name in enumerate(BLOCKS, start=2):
        title = f"{number}. {TITLES[name][0]}"
        lines += [title, "-" * len(title), "",
                  f"The table below gives every path of {TITLES[name][1]} that carries more than 0.4 mA.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Path", "     - Current (mA)", "     - Layer", "     - Narrowest width or array",
                  "     - Load (mA)", "     - Limit (mA)", "     - Met"]
        for path in results[name]:
            for k, (layer, measure, load, limit) in enumerate(path.rows):
                lines += [f"   * - {path.name if k == 0 else ''}".rstrip(), f"     - {path.current:.2f}" if k == 0 else "     -",
                          f"     - {layer}", f"     - {measure}", f"     - {load:.3f}", f"     - {limit:.2f}",
                          f"     - {'yes' if load <= limit else 'no'}"]
        lines.append("")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        sys.exit(f"usage: {SCRIPT} GDS_FOLDER OUT.rst")
    folder, out = argv
    results = {}
    for name in BLOCKS:
        gds = Path(folder) / f"{name}.gds"
        if not gds.is_file():
            raise InputError(f"{gds}: no such GDS")
        block = Block(name, str(gds))
        results[name] = PATHS[name]
        for path in PATHS[name]:
            path.rows = solve(block, path)
            missed = [row for row in path.rows if row[2] > row[3]]
            print(f"{name:<11}{path.name:<50}{path.current:6.2f} mA  "
                  + ("met" if not missed else "missed: " + ", ".join(f"{row[0]} {row[2]:.2f}/{row[3]:.2f}" for row in missed)))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(document(results, folder))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except InputError as error:
        sys.exit(f"{SCRIPT}: {error}")
