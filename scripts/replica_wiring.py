# ---------------------------------------------------------------------------
# scripts/replica_wiring.py   wiring resistance of the drawn replica
# ---------------------------------------------------------------------------
# Runs under KLayout's Python:
#   $PYTHON_EXE scripts/replica_wiring.py extract GDS OUT.spice
#   $PYTHON_EXE scripts/replica_wiring.py split WIRING.spice NETLIST.spice

import json
import os
import re
import sys
from pathlib import Path

# one thread for the solves, as for every simulation on the shared machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dicke import wiring   # noqa: E402

SCRIPT        = "scripts/replica_wiring.py"
LABEL_PURPOSE = 25
FORCE_MA      = 5.88      # I_F / N
BASE_MA       = 0.256     # each replica's base current at code 32
DEVICE_OHM    = 97.0      # one forced HBT at the decision, 6 x 5 x 3.23 ohm

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "NWell": 31, "EmWind": 33,
          "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
          "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
          "TopVia2": 133, "TopMetal2": 134}
CONDUCTORS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
REQUIRED   = ["Activ", "Cont", "NWell", "EmWind", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
VIA_RULE   = {"Via1": "V1_a", "Via2": "Vn_a", "Via3": "Vn_a", "Via4": "Vn_a", "TopVia1": "TV1_a", "TopVia2": "TV2_a"}

# Split nets of the extracted replica: (name, from, to) of each wiring element
ELEMENTS = [
    ("Rwire_feed",        "emit_forced_force",      "emit_forced_tap"),
    ("Rwire_shared",      "emit_forced_tap",        "emit_forced_device"),
    ("Rwire_sense",       "emit_forced_tap",        "emit_forced"),
    ("Rwire_twin",        "emit_twin_device",       "emit_twin"),
    ("Rwire_rail_forced", "vss_collector_forced",   "vss_collector"),
    ("Rwire_rail",        "vss_collector",          "vss"),
    ("Rwire_return",      "vss_return",             "vss"),
]


class InputError(RuntimeError):
    """A drawing or netlist that the wiring can't be read from."""


# ---------------------------------------------------------------------------
# Reading the drawn nets
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self, path, required=REQUIRED):
        import klayout.db as db
        self.db = db
        if not Path(path).is_file():
            raise InputError(f"{path}: no such GDS")
        self.layout = db.Layout()
        self.layout.read(str(path))
        if len(self.layout.top_cells()) != 1:
            raise InputError(f"{path} holds {len(self.layout.top_cells())} top cells, not one")
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.regions = {}
        for name, number in LAYERS.items():
            index = self.layout.find_layer(number, 0)
            if index is None or self.top.bbox_per_layer(index).empty():
                if name in required:
                    raise InputError(f"{path}: no {name} ({number}/0) is drawn")
                index = self.layout.layer(number, 0)
            self.regions[name] = self.l2n.make_layer(index, name)
        for name in CONDUCTORS:
            self.l2n.connect(self.regions[name])
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            self.l2n.connect(self.regions[lower], self.regions[upper])
        self.l2n.extract_netlist()
        self.check_via_sizes()

    def check_via_sizes(self):
        rules = tech_rules()
        for name, rule in VIA_RULE.items():
            size = round(rules[rule] / self.dbu)
            wrong = [p.bbox() for p in self.regions[name].each() if p.bbox().width() != size or p.bbox().height() != size]
            if wrong:
                raise InputError(f"{name} at {wrong[0]} is not the {rules[rule]} um square of {rule}")

    def cells(self, name):
        """Instances of a PCell, with their Metal1 and emitter windows in top coordinates."""
        db = self.db
        found = []
        for inst in self.top.each_inst():
            if inst.cell.name.split("$")[0] != name:
                continue
            metal = db.Region(inst.cell.begin_shapes_rec(self.layout.layer(LAYERS["Metal1"], 0))).transformed(inst.cplx_trans)
            window = db.Region(inst.cell.begin_shapes_rec(self.layout.layer(LAYERS["EmWind"], 0))).transformed(inst.cplx_trans)
            found.append((inst, [db.Region(p) for p in metal.merged().each()], window))
        return found

    def net_of(self, region, layer="Metal1"):
        box = region.bbox()
        inside = region & self.db.Region(box)
        point = next(inside.each()).bbox().center() if not inside.is_empty() else box.center()
        return self.l2n.probe_net(self.regions[layer], self.db.DPoint(point.x * self.dbu, point.y * self.dbu))

    def label(self, text, layer="Metal3"):
        index = self.layout.find_layer(LAYERS[layer], LABEL_PURPOSE)
        found = [s.text for s in self.top.shapes(index).each() if s.is_text() and s.text.string == text] if index is not None else []
        if len(found) != 1:
            raise InputError(f"label {text} on {layer} is drawn {len(found)} times, not once")
        point = found[0].trans.disp
        half = round(0.15 / self.dbu)
        return self.db.Region(self.db.Box(point.x - half, point.y - half, point.x + half, point.y + half))

    def shapes(self, net):
        return {name: self.l2n.shapes_of_net(net, self.regions[name], True) for name in CONDUCTORS}

    def network(self, net, ports, elements=None):
        """The net's resistor network, ports given as (node name, layer, region) triples.

        elements, where given, receives every resistor as (node a, node b, ohm,
        layer a, layer b, box a, box b), with no series resistors joined."""
        import klayout.pex as pex
        geometry = self.shapes(net)
        ids = {name: k + 1 for k, name in enumerate(CONDUCTORS)}
        tech = pex.RExtractorTech()
        tech.skip_simplify = elements is not None
        for name in CONDUCTORS:
            if name in wiring.SHEET_OHM:
                conductor = pex.RExtractorTechConductor()
                conductor.layer = ids[name]
                conductor.resistance = wiring.SHEET_OHM[name]
                tech.add_conductor(conductor)
        rules = tech_rules()
        for lower, via, upper in zip(CONDUCTORS[0::2], CONDUCTORS[1::2], CONDUCTORS[2::2]):
            cut = pex.RExtractorTechVia()
            cut.cut_layer, cut.bottom_conductor, cut.top_conductor = ids[via], ids[lower], ids[upper]
            cut.resistance = wiring.CUT_OHM[via] * rules[VIA_RULE[via]] ** 2
            tech.add_via(cut)
        polygons, names = {}, {}
        for name, layer, region in ports:
            if (region & geometry[layer]).is_empty():
                raise InputError(f"port {name} lies off the net on {layer}")
            for polygon in (region & geometry[layer]).each():
                names[(ids[layer], len(polygons.setdefault(ids[layer], [])))] = name
                polygons[ids[layer]].append(polygon)
        extracted = pex.RNetExtractor(self.dbu).extract(tech, {ids[k]: v for k, v in geometry.items()}, {}, polygons)
        network = wiring.Network()
        label = {}
        for node in extracted.each_node():
            if node.type() == pex.RNodeType.PolygonPort:
                label[node.object_id()] = names[(node.layer(), node.port_index())]
            else:
                label[node.object_id()] = f"n{node.object_id()}"
        layer = {number: name for name, number in ids.items()}
        for element in extracted.each_element():
            a, b = element.a(), element.b()
            network.add(label[a.object_id()], label[b.object_id()], max(element.resistance(), 1e-9))
            if elements is not None:
                elements.append((label[a.object_id()], label[b.object_id()], max(element.resistance(), 1e-9),
                                 layer[a.layer()], layer[b.layer()], a.location(), b.location()))
        missing = sorted(set(names.values()) - set(network.index))
        if missing:
            raise InputError(f"ports {missing[:3]} are not joined to the net")
        return network


def tech_rules():
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    if not path.is_file():
        raise InputError(f"{path} is missing, so the via sizes cannot be checked")
    with open(path) as stream:
        return json.load(stream)["techParams"]


# ---------------------------------------------------------------------------
# The replica's nets and terminals
# ---------------------------------------------------------------------------

def replica_terminals(drawing):
    hbts = drawing.cells("npn13G2")
    if len(hbts) != 12:
        raise InputError(f"{len(hbts)} npn13G2 are drawn, not twelve")
    emitters = []
    for inst, metal, window in hbts:
        on = [region for region in metal if not (region & window).is_empty()]
        if len(on) != 1:
            raise InputError(f"the npn13G2 at {inst.trans} has {len(on)} emitter metals")
        emitters.append((inst, on[0], [region for region in metal if region is not on[0]]))
    nets = {}
    for inst, emitter, others in emitters:
        nets.setdefault(drawing.net_of(emitter).cluster_id, []).append((inst, emitter, others))
    if len(nets) != 2 or any(len(group) != 6 for group in nets.values()):
        raise InputError(f"the emitters lie on {len(nets)} nets of {[len(g) for g in nets.values()]}, not two of six")

    # the forced net is the one that the force mirror's drains reach
    mirror = drawing.regions["Cont"] & drawing.regions["Activ"] & drawing.regions["NWell"]
    sides = {}
    for group in nets.values():
        net = drawing.net_of(group[0][1])
        contacts = mirror & drawing.shapes(net)["Metal1"]
        sides["forced" if not contacts.is_empty() else "twin"] = (net, group, contacts)
    if set(sides) != {"forced", "twin"}:
        raise InputError("the force mirror's drains reach both emitter nets or neither")

    heads = []
    for inst, metal, _ in drawing.cells("rppd"):
        if len(metal) != 2:
            raise InputError(f"the rppd at {inst.trans} has {len(metal)} heads")
        heads.append([(region, drawing.net_of(region).cluster_id) for region in metal])
    vss = drawing.net_of(drawing.label("vss"), "Metal3")
    cmp_m = drawing.net_of(drawing.label("cmp_m"), "Metal3")
    for name, (net, group, contacts) in sides.items():
        sides[name] = (net, group, contacts, [region for pair in heads for region, cluster in pair if cluster == net.cluster_id])
    returns = [region for pair in heads for region, cluster in pair if cluster == vss.cluster_id
               and any(other == cmp_m.cluster_id for _, other in pair)]
    if len(sides["forced"][3]) != 1:
        raise InputError(f"the forced emitters reach {len(sides['forced'][3])} divider heads, not one")
    if len(returns) != 1:
        raise InputError(f"{len(returns)} divider heads join cmp_m to vss, not one")
    return sides, vss, returns[0]


# ---------------------------------------------------------------------------
# Wiring of the force and sense paths
# ---------------------------------------------------------------------------

def forced_paths(drawing, sides):
    """Feed, shared and sense resistance of the forced side, and each device's emitter voltage per ampere."""
    net, group, contacts, heads = sides["forced"]
    ports = [(f"device{k}", "Metal1", emitter) for k, (_, emitter, _) in enumerate(group)]
    ports.append(("sense", "Metal1", heads[0]))
    ports += [(f"force{k}", "Metal1", drawing.db.Region(contact)) for k, contact in enumerate(contacts.each())]
    network = drawing.network(net, ports)
    for k in range(len(group)):
        network.add(f"device{k}", "ground", DEVICE_OHM)
    forces = [name for name, _, _ in ports if name.startswith("force")]
    volts = network.solve({name: 1.0 / len(forces) for name in forces}, "ground")
    devices = [volts[f"device{k}"] for k in range(len(group))]
    shared = volts["sense"] - wiring.mean(devices)
    feed = wiring.mean(volts[name] for name in forces) - volts["sense"]

    # sense line: from the divider head to the devices, with no force current
    for k in range(1, len(group)):
        network.add("device0", f"device{k}", 1e-9)
    sense = network.resistance("sense", "device0")
    order = sorted(range(len(group)), key=lambda k: group[k][1].bbox().center().x)
    return {"feed": feed, "shared": shared, "sense": sense}, [devices[k] - wiring.mean(devices) for k in order]


def twin_path(drawing, sides):
    net, group, _, heads = sides["twin"]
    if not heads:
        raise InputError("no divider head reaches the twin emitters")
    ports = [("device", "Metal1", emitter) for _, emitter, _ in group] + [("sense", "Metal1", head) for head in heads]
    return drawing.network(net, ports).resistance("sense", "device")


def ground_paths(drawing, sides, vss, head):
    """Collector rail to the vss pin, forced against twin collectors, and the divider's return."""
    shapes = drawing.shapes(vss)["Metal1"]
    ports, currents = [], {}
    for side, (_, group, _, _) in sides.items():
        for k, (inst, _, others) in enumerate(group):
            on = [region for region in others if not (region & shapes).is_empty()]
            if len(on) != 1:
                raise InputError(f"the npn13G2 at {inst.trans} has {len(on)} collector metals on vss")
            name = f"{side}{k}"
            ports.append((name, "Metal1", on[0]))
            currents[name] = ((FORCE_MA if side == "forced" else 0.0) + BASE_MA) / 6 / 1000
    ports += [("pin", "Metal3", drawing.label("vss")), ("return", "Metal1", head)]
    network = drawing.network(vss, ports)
    volts = network.solve(currents, "pin")
    total = sum(currents.values())
    forced_current = sum(value for name, value in currents.items() if name.startswith("forced"))
    twin = wiring.mean(volts[name] for name in currents if name.startswith("twin"))
    forced = wiring.mean(volts[name] for name in currents if name.startswith("forced"))
    return {"rail": twin / total, "rail_forced": (forced - twin) / forced_current,
            "return": network.resistance("return", "pin")}


def replica_wiring(gds):
    drawing = Drawing(gds)
    sides, vss, head = replica_terminals(drawing)
    forced, spread = forced_paths(drawing, sides)
    ground = ground_paths(drawing, sides, vss, head)
    values = {"Rwire_feed": forced["feed"], "Rwire_shared": forced["shared"], "Rwire_sense": forced["sense"],
              "Rwire_twin": twin_path(drawing, sides), "Rwire_rail_forced": ground["rail_forced"],
              "Rwire_rail": ground["rail"], "Rwire_return": ground["return"]}
    return values, spread


# ---------------------------------------------------------------------------
# Netlist include, and the split of the extracted netlist
# ---------------------------------------------------------------------------

NOTES = {
    "Rwire_feed":        "mirror drains to the sense tap",
    "Rwire_shared":      "tap to the forced emitters' mean, force current and sense alike",
    "Rwire_sense":       "tap to XRm1, no force current",
    "Rwire_twin":        "twin emitters to XRp2 and XRtw",
    "Rwire_rail_forced": "forced collectors' mean above the twins'",
    "Rwire_rail":        "twin collectors' mean to the vss pin",
    "Rwire_return":      "XRm2 to the vss pin",
}


def include_text(values, gds):
    lines = [f"* generated by {SCRIPT} from {gds}; do not edit",
             f"* wiring of the replica at {wiring.REFERENCE_C:.0f} C, {wiring.TC_PER_K * 1e6:.0f} ppm/K, "
             f"for {FORCE_MA} mA of force current and {BASE_MA} mA a base",
             "* Rwire_shared and Rwire_rail_forced are effective values of the drawn network and may be negative."]
    for name, a, b in ELEMENTS:
        lines.append(f"{name:<18} {a:<22} {b:<22} {values[name]:.6g} tc1={wiring.TC_PER_K:g}   $ {NOTES[name]}")
    return "\n".join(lines) + "\n"


def read_include(path):
    text = Path(path).read_text() if Path(path).is_file() else None
    if text is None:
        raise InputError(f"{path}: no wiring include")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Rwire_"):
            found[words[0]] = line.split("$")[0].rstrip()
    wanted = [name for name, _, _ in ELEMENTS]
    if sorted(found) != sorted(wanted):
        raise InputError(f"{path} holds {sorted(found)}, not {wanted}")
    for name, a, b in ELEMENTS:
        words = found[name].split()
        if words[1:3] != [a, b] or not re.fullmatch(r"-?[0-9.eE+-]+", words[3]):
            raise InputError(f"{path}: {name} is not '{name} {a} {b} VALUE'")
    return [found[name] for name, _, _ in ELEMENTS]


def split(include, netlist):
    """Move the replica's devices onto the split nets and add the wiring between them."""
    elements = read_include(include)
    text = Path(netlist).read_text()
    if "Rwire_" in text:
        raise InputError(f"{netlist} already holds the wiring")
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt replica ")), None)
    if start is None:
        raise InputError(f"{netlist} holds no .subckt replica")
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    moved = {"forced npn": 0, "twin npn": 0, "force mos": 0, "XRm1": 0, "XRm2": 0}
    out = lines[:start + 1]
    k = start + 1
    while k < end:
        line = lines[k]
        while k + 1 < end and lines[k + 1].startswith("+"):
            k += 1
            line += " " + lines[k][1:].strip()
        words = line.split()
        model = next((word.lower() for word in words[1:] if "=" not in word and word.lower() in MODELS), None)
        if model:
            count = MODELS[model]
            nodes = words[1:1 + count]
            nodes, kind = moved_nodes(model, nodes)
            if kind:
                moved[kind] += 1
                words[1:1 + count] = nodes
                line = " ".join(words)
        out.append(line)
        k += 1
    wanted = {"forced npn": 6, "twin npn": 6, "force mos": 2, "XRm1": 1, "XRm2": 1}
    if moved != wanted:
        raise InputError(f"{netlist}: moved {moved}, expected {wanted}")
    out += ["* wiring from the drawn geometry, " + SCRIPT] + elements + lines[end:]
    Path(netlist).write_text("\n".join(out) + "\n")


MODELS = {"npn13g2": 4, "sg13_lv_pmos": 4, "sg13_lv_nmos": 4, "rppd": 3}


def moved_nodes(model, nodes):
    nodes = list(nodes)
    if model == "npn13g2":
        collector, base, emitter, _ = nodes
        if emitter == "emit_forced" and collector == "vss":
            return ["vss_collector_forced", base, "emit_forced_device", nodes[3]], "forced npn"
        if emitter == "emit_twin" and collector == "vss":
            return ["vss_collector", base, "emit_twin_device", nodes[3]], "twin npn"
        return nodes, None
    if model.startswith("sg13_lv_") and "emit_forced" in nodes[:3]:
        return [("emit_forced_force" if node == "emit_forced" else node) for node in nodes[:3]] + nodes[3:], "force mos"
    if model == "rppd":
        if "emit_forced" in nodes[:2]:
            return nodes, "XRm1"
        if sorted(nodes[:2]) == ["cmp_m", "vss"]:
            return [("vss_return" if node == "vss" else node) for node in nodes[:2]] + nodes[2:], "XRm2"
    return nodes, None


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv):
    if len(argv) == 3 and argv[0] == "extract":
        gds, out = argv[1:]
        values, spread = replica_wiring(gds)
        print(f"{'element':<19}{'27 C ohm':>10}{'85 C ohm':>10}  path")
        for name, _, _ in ELEMENTS:
            print(f"{name:<19}{values[name]:10.4f}{wiring.at_temperature(values[name], 85):10.4f}  {NOTES[name]}")
        print("forced emitters about their mean, left to right (mV at 5.88 mA): "
              + " ".join(f"{value * FORCE_MA:+.3f}" for value in spread))
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(include_text(values, gds))
    elif len(argv) == 3 and argv[0] == "split":
        split(*argv[1:])
    else:
        sys.exit(f"usage: {SCRIPT} extract GDS OUT.spice | split WIRING.spice NETLIST.spice")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except InputError as error:
        sys.exit(f"{SCRIPT}: {error}")
