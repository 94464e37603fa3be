# ---------------------------------------------------------------------------
# layout/shunt_pair.py   npn13G2 shunts with emitter stacks to TopMetal2
# ---------------------------------------------------------------------------

import json
import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import pya                 # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401  registers SG13_dev

# ---------------------------------------------------------------------------
# Layers and rules (um)
# ---------------------------------------------------------------------------

LAYERS = {
    "Metal1":    (8, 0),   "Via1":    (19, 0),
    "Metal2":    (10, 0),  "Via2":    (29, 0),
    "Metal3":    (30, 0),  "Via3":    (49, 0),
    "Metal4":    (50, 0),  "Via4":    (66, 0),
    "Metal5":    (67, 0),  "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
LABEL_PURPOSE = 25
GRID          = 0.005

# via: (size, space across x, space across y, enclosure below, enclosure above)
# from the PCell library's rules. Via2 to Via4 fill arrays of more than 3 x 3,
# so x takes the array space (Vn.b1) and y the plain one.
with open(os.path.join(KLAYOUT_PYTHON, "sg13g2_pycell_lib/sg13g2_tech.json")) as stream:
    RULES = json.load(stream)["techParams"]
ARRAY = (RULES["Vn_a"], RULES["Vn_b1"], RULES["Vn_b"], RULES["Vn_c1"], RULES["Vn_c1"])
VIAS = {
    "Via1":    (RULES["V1_a"], RULES["V1_b"], RULES["V1_b"], RULES["V1_c1"], RULES["V1_c1"]),
    "Via2":    ARRAY,
    "Via3":    ARRAY,
    "Via4":    ARRAY,
    "TopVia1": (RULES["TV1_a"], RULES["TV1_b"], RULES["TV1_b"], RULES["TV1_c"], RULES["TV1_d"]),
    "TopVia2": (RULES["TV2_a"], RULES["TV2_b"], RULES["TV2_b"], RULES["TV2_c"], RULES["TV2_d"]),
}

NX          = 10      # emitters per device, three devices a side
DEVICES     = 3
TIE_WIDTH   = 1.60    # collector rail and its tie strip, M1: low resistance to both end bars
FRAME_WIDTH = 2.00    # M1 ground piece at both ends of the devices
TOP_BAR     = 3.00    # M1 ground piece above the top device
SPACE_M1    = 0.30
SPACE_M2    = 0.30
BASE_STUB   = 1.80    # base rail run out past the device end for its Via1 array
BASE_STRAP  = 1.40    # M2 strap joining the three base rails, 2.6 mA at 2 mA/um
STUB_DROP   = 0.76    # base stub run down past the rail, so 0.87 mA meets 1 mA/um of M1
BASE_TAIL   = 2.00    # base strap run below the devices to its port
SIDE_GAP    = 4.00    # between the two sides' collector pieces


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / GRID) * GRID


def box(x0, y0, x1, y1):
    return pya.Box(um(x0), um(y0), um(x1), um(y1))


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

class Side:
    """One shunt side, drawn in its own coordinates and placed by trans."""

    def __init__(self, layout, top, trans):
        self.layout = layout
        self.top = top
        self.trans = trans

    def shape(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(box(x0, y0, x1, y1).transformed(self.trans))

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        index = self.layout.layer(number, LABEL_PURPOSE)
        self.top.shapes(index).insert(pya.Text(text, self.trans * pya.Trans(um(x), um(y))))

    def device(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), self.trans * pya.Trans(um(x), um(y))))

    def via_array(self, via, x0, y0, x1, y1):
        """The largest centred array of via inside the box, with its enclosure."""
        size, space_x, space_y, below, above = VIAS[via]
        margin = max(below, above)
        count_x = int((x1 - x0 - 2 * margin + space_x) / (size + space_x) + 1e-9)
        count_y = int((y1 - y0 - 2 * margin + space_y) / (size + space_y) + 1e-9)
        if count_x < 1 or count_y < 1:
            raise ValueError(f"no {via} fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")
        pitch_x, pitch_y = size + space_x, size + space_y
        start_x = snap((x0 + x1) / 2 - (count_x * pitch_x - space_x) / 2)
        start_y = snap((y0 + y1) / 2 - (count_y * pitch_y - space_y) / 2)
        for i in range(count_x):
            for j in range(count_y):
                left = round(start_x + i * pitch_x, 3)
                bottom = round(start_y + j * pitch_y, 3)
                self.shape(via, left, bottom, left + size, bottom + size)


def features(cell):
    """Emitter bar, collector rail and base rail of the PCell, from its own shapes (um)."""
    layout = cell.layout()
    emitter = pya.Region(cell.begin_shapes_rec(layout.layer(10, 0))).bbox()
    rails = sorted((shape.bbox() for shape in cell.each_shape(layout.layer(8, 2))), key=lambda b: b.bottom)
    outline = pya.Region(cell.begin_shapes_rec(layout.layer(14, 0))).bbox()
    base, collector = rails

    def scaled(b):
        return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)

    return scaled(emitter), scaled(collector), scaled(base), scaled(outline)


# ---------------------------------------------------------------------------
# One side
# ---------------------------------------------------------------------------

def draw_side(side, device, name):
    """Three devices stacked in y, emitter plates over them, collector pieces around."""
    emitter, collector, base, outline = features(device)
    pitch = outline[3] - outline[1]

    # devices, pSD outlines abutting
    for k in range(DEVICES):
        side.device(device, 0.0, k * pitch)

    # emitter stack: Via2 on each bar, solid plates Metal3 to TopMetal2
    # TopMetal2 is the metal of the quarter-wave line, so the stack ends on the
    # RF node. No ground piece runs under the plates but the tie strips of the
    # two lower rails, and halving their width saves only 0.34 fF.
    ex0, ey0, ex1, ey1 = emitter
    plate = (ex0, ey0, ex1, ey1 + (DEVICES - 1) * pitch)
    for k in range(DEVICES):
        side.via_array("Via2", ex0, ey0 + k * pitch, ex1, ey1 + k * pitch)
    for metal, via in (("Metal3", "Via3"), ("Metal4", "Via4"), ("Metal5", "TopVia1"),
                       ("TopMetal1", "TopVia2")):
        side.shape(metal, *plate)
        side.via_array(via, *plate)
    side.shape("TopMetal2", *plate)
    side.label("TopMetal2", f"emit_{name}", (plate[0] + plate[2]) / 2, (plate[1] + plate[3]) / 2)

    # collector ground piece: end bars, a tie strip along every rail, top bar
    cx0, cy0, cx1, cy1 = collector
    bx0, by0, bx1, by1 = base
    left_inner = min(bx0, cx0) - SPACE_M1
    right_inner = bx1 + BASE_STUB + SPACE_M1
    top = cy0 + (DEVICES - 1) * pitch + TIE_WIDTH + TOP_BAR
    side.shape("Metal1", left_inner - FRAME_WIDTH, cy0, left_inner, top)
    side.shape("Metal1", right_inner, cy0, right_inner + FRAME_WIDTH, top)
    for k in range(DEVICES):
        side.shape("Metal1", left_inner, cy0 + k * pitch, right_inner, cy0 + k * pitch + TIE_WIDTH)
    side.shape("Metal1", left_inner, top - TOP_BAR, right_inner, top)
    side.label("Metal1", f"coll_{name}", left_inner - FRAME_WIDTH / 2, top - TOP_BAR / 2)

    # base rails out to one M2 strap beyond the emitter bars
    strap_x0 = ex1 + SPACE_M2
    strap_x1 = strap_x0 + BASE_STRAP
    stub_y = (by0 + by1) / 2
    for k in range(DEVICES):
        y = stub_y + k * pitch
        side.shape("Metal1", bx1 - 0.2, y - 0.22 - STUB_DROP, bx1 + BASE_STUB, y + 0.22)
        side.via_array("Via1", strap_x0, y - 0.22 - STUB_DROP, strap_x1, y + 0.22)
    tail = outline[1] - BASE_TAIL
    side.shape("Metal2", strap_x0, tail, strap_x1, stub_y + (DEVICES - 1) * pitch + 0.22)
    side.label("Metal2", f"base_{name}", (strap_x0 + strap_x1) / 2, tail + 0.5)

    return left_inner - FRAME_WIDTH, right_inner + FRAME_WIDTH, tail


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------

def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("shunt_pair")
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": NX})

    # side b is side a mirrored about a vertical axis, collector pieces facing
    side_a = Side(layout, top, pya.Trans())
    left, right, tail = draw_side(side_a, device, "a")
    axis = 2 * right + SIDE_GAP
    draw_side(Side(layout, top, pya.Trans(pya.Trans.M90, um(axis), 0)), device, "b")

    # substrate tie between the base tails
    tap = layout.create_cell("ptap1", "SG13_dev", {})
    tap_box = tap.bbox()
    centre = axis / 2
    top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(um(centre) - tap_box.center().x, um(tail) - tap_box.center().y)))
    top.shapes(layout.layer(8, LABEL_PURPOSE)).insert(pya.Text("vss", pya.Trans(um(centre), um(tail))))

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: shunt_pair.py OUT.gds")
    main(sys.argv[1])
