# ---------------------------------------------------------------------------
# scripts/shunt_loop.py   loop inductance of the drawn shunt sides
# ---------------------------------------------------------------------------
# Runs under KLayout's Python: $PYTHON_EXE scripts/shunt_loop.py GDS OUT.spice

import json
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dicke import inductance   # noqa: E402

TECH_JSON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

# ---------------------------------------------------------------------------
# Metal stack: (name, GDS layer, thickness um, via size rule), from Metal1 up
# ---------------------------------------------------------------------------

METAL1_BOTTOM = 1.04
STACK = [
    ("Metal1",    8,   0.42, None),
    ("Via1",      19,  0.54, "V1_a"),
    ("Metal2",    10,  0.49, None),
    ("Via2",      29,  0.54, "Vn_a"),
    ("Metal3",    30,  0.49, None),
    ("Via3",      49,  0.54, "Vn_a"),
    ("Metal4",    50,  0.49, None),
    ("Via4",      66,  0.54, "Vn_a"),
    ("Metal5",    67,  0.49, None),
    ("TopVia1",   125, 0.85, "TV1_a"),
    ("TopMetal1", 126, 2.00, None),
    ("TopVia2",   133, 2.80, "TV2_a"),
    ("TopMetal2", 134, 3.00, None),
]
LABEL_PURPOSE = 25
CLUSTER_GAP   = 1.5     # um; vias closer than this count as one array for coupling
SEARCH        = 4.0     # um from an emitter bar to its collector strip


def heights():
    z, result = METAL1_BOTTOM, {}
    for name, _, thickness, _ in STACK:
        result[name] = (z, z + thickness)
        z += thickness
    return result


# ---------------------------------------------------------------------------
# Reading the drawn nets
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        self.layers = {}
        for name, number, _, _ in STACK:
            index = self.layout.find_layer(number, 0)
            if index is None:
                raise SystemExit(f"{path}: no {name} ({number}/0) is drawn")
            self.layers[name] = db.Region(self.top.begin_shapes_rec(index))

    def label(self, layer, text):
        number = dict((name, number) for name, number, _, _ in STACK)[layer]
        index = self.layout.find_layer(number, LABEL_PURPOSE)
        found = [shape.text for shape in self.top.shapes(index).each() if shape.is_text() and shape.text.string == text] if index is not None else []
        if len(found) != 1:
            raise SystemExit(f"label {text} on {layer} is drawn {len(found)} times, not once")
        point = found[0].trans.disp
        return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))

    def boxes(self, region, name):
        result = []
        for polygon in region.each():
            if not polygon.is_box():
                raise SystemExit(f"{name} holds a shape that is not a rectangle at {polygon.bbox()}")
            result.append(polygon.bbox())
        return result


def emitter_stack(drawing, side):
    """{layer: [boxes]} of the emitter net from its TopMetal2 label down to Via1."""
    names = [name for name, _, _, _ in STACK]
    net = {"TopMetal2": drawing.layers["TopMetal2"].merged().interacting(drawing.label("TopMetal2", f"emit_{side}"))}
    for upper, lower in zip(reversed(names[1:]), reversed(names[:-1])):
        if lower == "Metal1":
            break
        shapes = drawing.layers[lower] if lower.startswith(("Via", "TopVia")) else drawing.layers[lower].merged()
        net[lower] = shapes.interacting(net[upper])
        if net[lower].is_empty():
            raise SystemExit(f"emit_{side}: no {lower} joins the stack")
    return {name: drawing.boxes(region, name) for name, region in net.items()}


def check_via_sizes(stack, drawing):
    with open(TECH_JSON) as stream:
        rules = json.load(stream)["techParams"]
    for name, _, _, rule in STACK:
        if rule is None or name not in stack:
            continue
        size = round(rules[rule] / drawing.dbu)
        wrong = [b for b in stack[name] if b.width() != size or b.height() != size]
        if wrong:
            raise SystemExit(f"{name} at {wrong[0]} is not the {rules[rule]} um square of {rule}")


# ---------------------------------------------------------------------------
# The loop of one side
# ---------------------------------------------------------------------------

def um_bar(drawing, b, z, axis="z"):
    scale = drawing.dbu
    return inductance.Bar(b.left * scale, b.right * scale, b.bottom * scale, b.top * scale, z[0], z[1], axis)


def vertical_part(drawing, stack, z):
    """Stack from the ground plane (top of Metal1) to the bottom of TopMetal2."""
    order = [name for name, _, _, _ in STACK if name in stack and name != "TopMetal2"]
    segments = [[um_bar(drawing, b, z[name]) for b in stack[name]] for name in order]
    total, parts = inductance.stack_inductance(segments, z["Metal1"][1], CLUSTER_GAP)
    return total, list(zip(order, parts))


def collector_part(drawing, side, stack, z):
    """Each device's collector strip, fed along its emitter bar and drained at the ground bars beyond its ends."""
    ground = drawing.layers["Metal1"].merged().interacting(drawing.label("Metal1", f"coll_{side}"))
    big = 10 ** 9
    step = round(0.2 / drawing.dbu)
    search = round(SEARCH / drawing.dbu)
    devices = []
    for bar in sorted(stack["Metal2"], key=lambda b: b.bottom):
        near = (ground & db.Region(db.Box(bar.left, bar.bottom - search, bar.right, bar.top + search))).merged()
        pieces = sorted(near.each(), key=lambda p: min(abs(p.bbox().bottom - bar.top), abs(bar.bottom - p.bbox().top)))
        if not pieces:
            raise SystemExit(f"coll_{side}: no collector strip beside the emitter bar at {bar}")
        strip = pieces[0].bbox()
        band = (ground & db.Region(db.Box(-big, strip.bottom, big, strip.top))).merged()
        run = [p.bbox() for p in band.each() if p.bbox().overlaps(strip)][0]
        edges = (ground & (db.Region(db.Box(-big, strip.top, big, strip.top + step)) + db.Region(db.Box(-big, strip.bottom - step, big, strip.bottom)))).merged()
        left = [p.bbox().right for p in edges.each() if p.bbox().right <= bar.left]
        right = [p.bbox().left for p in edges.each() if p.bbox().left >= bar.right]
        if not left or not right:
            raise SystemExit(f"coll_{side}: the strip at {strip} reaches no ground bar at both ends")
        runs = ((bar.left - max(left)) + (min(right) - bar.right)) / 2 * drawing.dbu
        per_length = inductance.strip_per_length(
            um_bar(drawing, db.Box(run.left, strip.bottom, run.right, strip.top), z["Metal1"], "x"), z["Metal1"][1])
        devices.append(inductance.fed_strip(per_length, bar.width() * drawing.dbu, runs))
    return 1 / sum(1 / value for value in devices), devices


def side_loop(drawing, side):
    z = heights()
    stack = emitter_stack(drawing, side)
    check_via_sizes(stack, drawing)
    vertical, parts = vertical_part(drawing, stack, z)
    collector, devices = collector_part(drawing, side, stack, z)
    return vertical + collector, vertical, parts, collector, devices


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(gds, out):
    drawing = Drawing(gds)
    loops = {side: side_loop(drawing, side) for side in ("a", "b")}
    a, b = loops["a"][0], loops["b"][0]
    if abs(a - b) > 0.01 * max(a, b):
        raise SystemExit(f"the sides differ: {a * 1e12:.3f} pH and {b * 1e12:.3f} pH")
    total, vertical, parts, collector, devices = loops["a"]

    print(f"{'part':<12}{'own pH':>9}{'image pH':>10}")
    for name, (own, image) in parts:
        print(f"{name:<12}{own * 1e12:9.3f}{image * 1e12:10.3f}")
    print(f"{'emitter stack':<22}{vertical * 1e12:9.3f} pH")
    print(f"{'collector strips':<22}{collector * 1e12:9.3f} pH "
          f"({', '.join(f'{value * 1e12:.3f}' for value in devices)} pH each)")
    print(f"{'loop, side a':<22}{total * 1e12:9.3f} pH")
    print(f"{'loop, side b':<22}{b * 1e12:9.3f} pH")

    worst = max(a, b)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(
        f"* generated by scripts/shunt_loop.py from {gds}; do not edit\n"
        f"* shunt loop per side: emitter stack {vertical * 1e12:.3f} pH, collector strips {collector * 1e12:.3f} pH\n"
        f".param l_loop={worst * 1e12:.3f}p\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: shunt_loop.py GDS OUT.spice")
    main(sys.argv[1], sys.argv[2])
