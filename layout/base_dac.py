# ---------------------------------------------------------------------------
# layout/base_dac.py   6-bit PMOS steering DAC with its level shifters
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
    "Activ":   (1, 0),   "GatPoly": (5, 0),   "Cont":  (6, 0),
    "Metal1":  (8, 0),   "Via1":    (19, 0),  "Metal2": (10, 0),
    "Via2":    (29, 0),  "Metal3":  (30, 0),  "Via3":  (49, 0),
    "Metal4":  (50, 0),  "pSD":     (14, 0),  "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
LABEL_PURPOSE = 25

with open(os.path.join(KLAYOUT_PYTHON, "sg13g2_pycell_lib/sg13g2_tech.json")) as stream:
    RULES = json.load(stream)["techParams"]

VIA        = RULES["V1_a"]     # Via1 to Via3, 0.19
WIRE       = 0.30              # M2 to M4 wire, holds a via with its endcaps
TRACK      = 0.51              # M3 track pitch at WIRE width
BAR        = 0.40              # M1 source and drain bars
BAR_SPACE  = 0.25              # M1 to a bar wider than 0.3 um (M1.e 0.22)
STRAP      = 0.30              # poly gate strap over the finger ends
PAD_LEFT   = 0.55              # gate contact pad reaches this far left of Activ

# DAC array
PITCH      = 6.20              # unit column pitch
UNITS      = 63
DUMMY_LEFT = 2
DUMMY_RIGHT = 2                # the spare slot of the bit 0 pair, and one more
X_LIFT     = 4.10              # cascode row: six vcg and six x tracks, up under the source row
C_LIFT     = 1.50              # base row: the steering track and six c tracks, up under the cascodes
DUMP_LIFT  = 0.0               # dump row: its one steering track
STUB       = 1.00              # x and c stubs, clear of the gate stubs and the jumper
MIN_RUN    = 0.50              # a WIRE this long meets the 0.144 um2 metal area

# Metal1 1 mA/um: the base line, the dump line to vss and the vdrive plate
# each carry the full scale of 2.6 mA along the array.
LINE       = 2.70              # base and vss lines
PLATE      = 3.00              # vdrive plate over the source row and the taps


def um(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return pya.Box(um(x0), um(y0), um(x1), um(y1))


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

class Canvas:
    """Shapes, labels and PCells of one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.devices = {}

    def shape(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell(name, "SG13_dev", params)
        device = self.devices[key]
        self.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(um(x), um(y))))
        return device

    def place(self, child, x, y):
        self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(um(x), um(y))))

    def via(self, name, x, y, metal_below, metal_above):
        """One via centred on (x, y) with square pads of WIRE on both metals."""
        half = VIA / 2
        pad = WIRE / 2
        self.shape(name, x - half, y - half, x + half, y + half)
        self.shape(metal_below, x - pad, y - pad, x + pad, y + pad)
        self.shape(metal_above, x - pad, y - pad, x + pad, y + pad)

    def stack(self, x, y, top):
        """Vias from Metal1 up to the given metal, centred on (x, y). The
        middle pads are drawn 0.5 um tall for the minimum metal area."""
        metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
        names = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3"}
        for lower, upper in zip(metals, metals[1:metals.index(top) + 1]):
            self.via(names[upper], x, y, lower, upper)
        for metal in metals[1:metals.index(top)]:
            self.shape(metal, x - WIRE / 2, y - 0.25, x + WIRE / 2, y + 0.25)


class OffsetCanvas(Canvas):
    """A canvas that moves everything drawn on it by (dx, dy)."""

    def __init__(self, canvas, dx, dy):
        super().__init__(canvas.layout, canvas.cell)
        self.devices = canvas.devices
        self.dx, self.dy = dx, dy

    def shape(self, layer, x0, y0, x1, y1):
        super().shape(layer, x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    def label(self, layer, text, x, y):
        super().label(layer, text, x + self.dx, y + self.dy)

    def pcell(self, name, params, x, y):
        return super().pcell(name, params, x + self.dx, y + self.dy)


class Device:
    """A MOS PCell with its gate strap, gate pad and source and drain bars.

    Activ starts at (x, y). Source stripes run up to a bar above the gate
    strap and drain stripes down to a bar below the device. With ng odd the
    last stripe is a drain, with ng even a source.
    """

    def __init__(self, canvas, kind, w, l, ng, x, y, lift=0.0):
        params = {"w": f"{w}u", "l": f"{l}u", "ng": ng}
        cell = canvas.pcell(kind, params, x, y)
        layout = canvas.layout
        stripes = sorted((s.bbox() for s in cell.each_shape(layout.layer(8, 0))), key=lambda b: b.left)
        stripes = [b for i, b in enumerate(stripes) if i == 0 or b.left != stripes[i - 1].left]
        fingers = sorted((s.bbox() for s in cell.each_shape(layout.layer(5, 0))), key=lambda b: b.left)
        fingers = [b for i, b in enumerate(fingers) if i == 0 or b.left != fingers[i - 1].left]
        active = pya.Region(cell.begin_shapes_rec(layout.layer(1, 0))).bbox()
        self.canvas = canvas
        self.x, self.y = x, y
        self.width = active.width() / 1000
        self.height = active.height() / 1000
        self.stripes = [(x + b.left / 1000, x + b.right / 1000) for b in stripes]
        self.sources = self.stripes[0::2]
        self.drains = self.stripes[1::2]

        top = y + self.height
        poly_end = fingers[0].top / 1000 + y
        self.strap = (poly_end, poly_end + STRAP)
        self.source_bar = (self.strap[1] + BAR_SPACE + lift, self.strap[1] + BAR_SPACE + lift + BAR)
        self.drain_bar = (y - BAR_SPACE - BAR, y - BAR_SPACE)
        self.pad = (x - PAD_LEFT, x - PAD_LEFT + 0.30)
        self.top = top

        # gate strap and contact
        canvas.shape("GatPoly", self.pad[0], self.strap[0], x + fingers[-1].right / 1000, self.strap[1])
        cx = (self.pad[0] + self.pad[1]) / 2
        cy = (self.strap[0] + self.strap[1]) / 2
        canvas.shape("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        canvas.shape("Metal1", self.pad[0], self.strap[0], self.pad[1], self.strap[1])
        self.gate_point = (cx, cy)

    def source_stripes(self):
        for left, right in self.sources:
            self.canvas.shape("Metal1", left, self.y, right, self.source_bar[1])

    def drain_stripes(self):
        for left, right in self.drains:
            self.canvas.shape("Metal1", left, self.drain_bar[0], right, self.y + self.height)

    def right(self):
        return self.x + self.width


# ---------------------------------------------------------------------------
# Unit placement
# ---------------------------------------------------------------------------

def bit_order():
    """Bit of each of the 64 slots, left to right: 1D common centroid.

    Slots pair up symmetrically about the centre, and the pair at distance p
    (1 to 32) from it takes bit 5 less the trailing zeros of p, so bits 1 to 5
    are centred exactly. The outermost pair holds bit 0 and the spare dummy.
    """
    slots = [None] * 64
    for p in range(1, 33):
        bit = 5 - ((p & -p).bit_length() - 1)
        slots[32 - p] = bit
        slots[31 + p] = bit
    slots[63] = None
    return slots


# ---------------------------------------------------------------------------
# DAC array
# ---------------------------------------------------------------------------

ROWS = [  # name, length, lift
    ("src",  0.62, 0.0),
    ("cas",  0.40, X_LIFT),
    ("base", 0.40, C_LIFT),
    ("dump", 0.40, DUMP_LIFT),
]


def row_heights():
    """Activ bottom of each row, the dump row at y = 0. A row's drain bar is
    the source bar of the row below it, except under the base row, whose
    drain bar is the shared base line."""
    span = 0.80 + 0.18 + STRAP + BAR_SPACE + BAR   # Activ bottom to its source bar top
    below = BAR_SPACE + BAR                        # Activ bottom to its drain bar bottom
    lift = {name: value for name, _, value in ROWS}
    dump = 0.0
    base = dump + span + lift["dump"] + BAR_SPACE + below + LINE - BAR
    cas = base + span - BAR + lift["base"] + below
    src = cas + span - BAR + lift["cas"] + below
    return {"dump": dump, "base": base, "cas": cas, "src": src}


def draw_array(canvas):
    heights = row_heights()
    order = bit_order()
    columns = [None] * DUMMY_LEFT + order + [None] * (DUMMY_RIGHT - 1)
    first_unit = DUMMY_LEFT
    last_unit = DUMMY_LEFT + 62
    width = 5.30
    tracks = {}
    shared = {}
    units = []

    for column, bit in enumerate(columns):
        x = column * PITCH
        devices = {}
        for name, length, lift in ROWS:
            devices[name] = Device(canvas, "pmosHV", 4, length, 5, x, heights[name], lift)
            devices[name].source_stripes()
            devices[name].drain_stripes()
        units.append((x, bit, devices))

        # local bars: x between src and cas, c between cas and steering,
        # c again above the dump row
        for name in ("cas", "base", "dump"):
            y0, y1 = devices[name].source_bar
            canvas.shape("Metal1", x, y0, x + width, y1)

        if bit is None:
            # dummy: gate, source and drain on vdrive, off and shorted
            for name, _, _ in ROWS:
                device = devices[name]
                canvas.shape("Metal1", device.pad[0], device.strap[0], device.pad[1], device.source_bar[1])
                canvas.shape("Metal1", device.pad[0], device.source_bar[0], x + width, device.source_bar[1])
            for name in ("base", "dump"):
                y0, y1 = devices[name].drain_bar
                canvas.shape("Metal1", x, y0, x + width, y1)
            strap_x = x + 2.65
            top_bar = devices["src"].source_bar
            bottom_bar = devices["dump"].drain_bar
            canvas.shape("Metal2", strap_x - WIRE / 2, bottom_bar[0], strap_x + WIRE / 2, top_bar[1])
            bars = [top_bar] + [devices[name].source_bar for name in ("cas", "base", "dump")]
            bars += [devices[name].drain_bar for name in ("base", "dump")]
            for y0, y1 in bars:
                canvas.via("Via1", strap_x, (y0 + y1) / 2, "Metal1", "Metal2")
            continue

        # c jumper from the c bar down to the dump row's source bar
        jumper_x = x + 4.70
        upper = devices["base"].source_bar
        lower = devices["dump"].source_bar
        canvas.shape("Metal2", jumper_x - WIRE / 2, (lower[0] + lower[1]) / 2 - WIRE / 2,
                     jumper_x + WIRE / 2, (upper[0] + upper[1]) / 2 + WIRE / 2)
        canvas.via("Via1", jumper_x, (upper[0] + upper[1]) / 2, "Metal1", "Metal2")
        canvas.via("Via1", jumper_x, (lower[0] + lower[1]) / 2, "Metal1", "Metal2")

        # x and c bars to their bit's tracks
        for name, level in (("cas", 6 + bit), ("base", 1 + bit)):
            device = devices[name]
            sx, sy = x + STUB, sum(device.source_bar) / 2
            ty = device.strap[1] + BAR_SPACE + 0.07 + level * TRACK
            _, low, high = shared.get((name, bit), (ty, sx, sx))
            shared[name, bit] = (ty, min(low, sx), max(high, sx))
            canvas.via("Via1", sx, sy, "Metal1", "Metal2")
            low, high = sorted((sy, ty))
            canvas.shape("Metal2", sx - WIRE / 2, low - WIRE / 2, sx + WIRE / 2, max(high + WIRE / 2, low - WIRE / 2 + MIN_RUN))
            canvas.via("Via2", sx, ty, "Metal2", "Metal3")

        # gates to their tracks
        for name, _, _ in ROWS:
            device = devices[name]
            gx, gy = device.gate_point
            if name == "src":
                net, level = "vbp", 0
            elif name == "cas":
                net, level = f"vcg{bit}", bit
            elif name == "base":
                net, level = "steer_hb", 0
            else:
                net, level = "steer_h", 0
            ty = device.strap[1] + BAR_SPACE + 0.07 + level * TRACK
            tracks[net] = ty
            canvas.via("Via1", gx, gy, "Metal1", "Metal2")
            canvas.shape("Metal2", gx - WIRE / 2, gy - WIRE / 2, gx + WIRE / 2, ty + WIRE / 2)
            canvas.via("Via2", gx, ty, "Metal2", "Metal3")

    # shared bars: vdrive over all columns, base and vss over the units only
    left = -PAD_LEFT
    right = (len(columns) - 1) * PITCH + width
    unit_left = first_unit * PITCH
    unit_right = last_unit * PITCH + width
    src = units[0][2]["src"]
    canvas.shape("Metal1", left, src.source_bar[0], right, src.source_bar[1])
    base_top = units[0][2]["base"].drain_bar[1]
    vss_top = units[0][2]["dump"].drain_bar[1]
    base_bar = (base_top - LINE, base_top)
    vss_bar = (vss_top - LINE, vss_top)
    canvas.shape("Metal1", unit_left, base_bar[0], unit_right, base_bar[1])
    canvas.shape("Metal1", unit_left, vss_bar[0], unit_right, vss_bar[1])

    # gate tracks across the array
    for net, ty in tracks.items():
        canvas.shape("Metal3", left, ty - WIRE / 2, right, ty + WIRE / 2)

    # each bit's x and c tracks over its own units
    for ty, low, high in shared.values():
        canvas.shape("Metal3", low - WIRE / 2, ty - WIRE / 2, max(high + WIRE / 2, low - WIRE / 2 + MIN_RUN), ty + WIRE / 2)

    # well taps above the vdrive bar
    tap_y = src.source_bar[1] + 0.30
    for column in range(len(columns)):
        x = column * PITCH + 1.0
        canvas.pcell("ntap1", {"w": "3u", "l": "1u"}, x, tap_y)
    canvas.shape("Metal1", left, src.source_bar[0], right, src.source_bar[0] + PLATE)

    # well and thick oxide over the whole array
    bottom = vss_bar[0] - 0.62
    top = tap_y + 1.0 + 0.62
    canvas.shape("NWell", left - 0.62, bottom, right + 0.62, top)
    canvas.shape("ThickGateOx", left - 0.62, bottom, right + 0.62, top)

    return {"tracks": tracks, "left": left, "tap_plate": tap_y + 0.3, "right": right, "bottom": bottom, "top": top,
            "base_bar": base_bar, "vss_bar": vss_bar, "vdrive_bar": src.source_bar,
            "unit_left": unit_left, "unit_right": unit_right}


# ---------------------------------------------------------------------------
# Device rows with tracks: level shifters, cascode gate switches, pull-down
# ---------------------------------------------------------------------------

# Shared tracks run the whole row. Local tracks are ordered per block.
SHARED = ["vss", "vdd", "vdrive", "vbc", "en_h"]
LOCAL = ["in", "inb", "a", "b", "x", "out", "outb", "mid", "vcg", "base"]
DEVICE_GAP = 1.0
GROUP_GAP  = 3.0

# name, kind, w, l, ng, drain, gate, source, group
SHIFTER = [
    ("ip",  "pmos",   1.0,  0.13, 1, "inb",  "in",  "vdd",    "core_p"),
    ("in",  "nmos",   0.5,  0.13, 1, "inb",  "in",  "vss",    "core_n"),
    ("na",  "nmosHV", 3.0,  0.45, 2, "a",    "in",  "vss",    "hv_n"),
    ("nb",  "nmosHV", 3.0,  0.45, 2, "b",    "inb", "vss",    "hv_n"),
    ("on",  "nmosHV", 2.0,  0.45, 1, "out",  "a",   "vss",    "hv_n"),
    ("xn",  "nmosHV", 0.5,  0.45, 1, "x",    "a",   "vss",    "hv_n"),
    ("obn", "nmosHV", 2.0,  0.45, 1, "outb", "x",   "vss",    "hv_n"),
    ("def", "pmosHV", 0.3,  30.0, 1, "a",    "vss", "vdrive", "hv_p"),
    ("tap", "",       0,    0,    0, "",     "",    "",       "hv_p"),
    ("pa",  "pmosHV", 0.5,  1.0,  1, "a",    "b",   "vdrive", "hv_p"),
    ("pb",  "pmosHV", 0.5,  1.0,  1, "b",    "a",   "vdrive", "hv_p"),
    ("op",  "pmosHV", 4.0,  0.4,  2, "out",  "a",   "vdrive", "hv_p"),
    ("xp",  "pmosHV", 1.0,  0.4,  1, "x",    "a",   "vdrive", "hv_p"),
    ("obp", "pmosHV", 4.0,  0.4,  2, "outb", "x",   "vdrive", "hv_p"),
]

# the enable shifter drives en_h along the row and holds the pull-down
ENABLE = [device[:5] + tuple("en_h" if net == "out" else net for net in device[5:8]) + device[8:]
          for device in SHIFTER]
ENABLE_EXTRA = [
    ("pd",  "nmosHV", 10.0, 0.45, 4, "base", "outb", "vss",   "hv_n"),
]

# each code shifter holds its bit's cascode gate switch: vbc through two
# NMOS in series while en_h and sel are high, vdrive through either PMOS
SWITCH_NMOS = {5: (4.0, 2), 4: (2.0, 1), 3: (1.0, 1), 2: (0.5, 1), 1: (0.5, 1), 0: (0.5, 1)}
SWITCH_PMOS = {5: 1.0, 4: 0.5, 3: 0.3, 2: 0.3, 1: 0.3, 0: 0.3}


def switch(bit):
    w, ng = SWITCH_NMOS[bit]
    return [
        ("cgn", "nmosHV", w,                 0.45, ng, "mid", "en_h", "vbc",    "hv_n"),
        ("cgs", "nmosHV", w,                 0.45, ng, "vcg", "out",  "mid",    "hv_n"),
        ("cgu", "pmosHV", SWITCH_PMOS[bit],  0.4,  1,  "vcg", "en_h", "vdrive", "hv_p"),
        ("cgv", "pmosHV", SWITCH_PMOS[bit],  0.4,  1,  "vcg", "out",  "vdrive", "hv_p"),
    ]

TAPS = {"core_p": ("ntap1", "vdd"), "core_n": ("ptap1", "vss"), "hv_n": ("ptap1", "vss"), "hv_p": ("ntap1", "vdrive")}


def track_y(net, base):
    if net in SHARED:
        return base + SHARED.index(net) * TRACK
    return base + (len(SHARED) + LOCAL.index(net)) * TRACK


def draw_block(canvas, devices, names, x0, track_base):
    """One row of devices from x0 with Activ bottoms at y = 0, stubs up to
    the tracks. names maps the block's local nets to the cell's nets.
    Returns the right edge and each local track's x span."""
    x = x0
    groups = {}
    used = {}

    def stub(net, sx, sy):
        ty = track_y(net if net in SHARED else net, track_base)
        canvas.via("Via1", sx, sy, "Metal1", "Metal2")
        canvas.shape("Metal2", sx - WIRE / 2, sy - WIRE / 2, sx + WIRE / 2, ty + WIRE / 2)
        canvas.via("Via2", sx, ty, "Metal2", "Metal3")
        if net not in SHARED:
            low, high = used.get(net, (sx, sx))
            used[net] = (min(low, sx), max(high, sx))

    def tap(group):
        kind, net = TAPS[group]
        params = {"w": "1u", "l": "1u"} if kind == "ntap1" else {}
        canvas.pcell(kind, params, x, 0.0)
        centre = 0.5 if kind == "ntap1" else 0.39
        canvas.shape("Metal1", x + centre - 0.2, centre - 0.2, x + centre + 0.2, centre + 0.2)
        stub(net, x + centre, centre)
        groups.setdefault(group, []).append((x - 0.3, x + 1.3, 0.0, 1.0))

    order = ["core_p", "core_n", "hv_n", "hv_p"]
    devices = sorted(devices, key=lambda device: order.index(device[8]))
    previous = None
    for name, kind, w, l, ng, drain, gate, source, group in devices:
        if name == "tap":
            x += DEVICE_GAP
            tap(group)
            x += 1.0
            continue
        if previous is not None and group != previous:
            x += DEVICE_GAP
            tap(previous)
            x += 1.0 + GROUP_GAP
        elif previous is not None:
            x += DEVICE_GAP
        if group != previous:
            tap(group)
            x += 1.0 + DEVICE_GAP
        previous = group

        x += PAD_LEFT
        device = Device(canvas, kind, w, l, ng, x, 0.0)
        device.source_stripes()
        device.drain_stripes()
        right = device.right()
        canvas.shape("Metal1", x, device.source_bar[0], right, device.source_bar[1])
        canvas.shape("Metal1", x, device.drain_bar[0], right, device.drain_bar[1])
        gx, gy = device.gate_point
        stub(gate, gx, gy)
        source_x = device.sources[0][0] + 0.08
        stub(source, source_x + 0.07, (device.source_bar[0] + device.source_bar[1]) / 2)
        drain_x = device.drains[0][0] + 0.08
        drain_x = max(drain_x, source_x + 0.07 + WIRE + 0.25)
        stub(drain, drain_x, (device.drain_bar[0] + device.drain_bar[1]) / 2)
        groups.setdefault(group, []).append((x - PAD_LEFT, right, device.drain_bar[0], device.source_bar[1]))
        x = max(right, drain_x + WIRE / 2)
    x += DEVICE_GAP
    tap(previous)
    x += 1.0

    # wells, thick oxide
    for group, spans in groups.items():
        left = min(s[0] for s in spans)
        right = max(s[1] for s in spans)
        bottom = min(s[2] for s in spans)
        top = max(s[3] for s in spans)
        if group in ("core_p", "hv_p"):
            canvas.shape("NWell", left - 0.62, bottom - 0.62, right + 0.62, top + 0.62)
        if group in ("hv_p", "hv_n"):
            canvas.shape("ThickGateOx", left - 0.62, bottom - 0.62, right + 0.62, top + 0.62)

    # local tracks
    spans = {}
    for net, (low, high) in used.items():
        high = max(high, low + 0.5)
        ty = track_y(net, track_base)
        canvas.shape("Metal3", low - WIRE / 2, ty - WIRE / 2, high + WIRE / 2, ty + WIRE / 2)
        spans[names.get(net, net)] = (low, high, ty)
    return x, spans


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------

def column_slot(x, first_unit, safe=1.6):
    """An x at or right of x inside a unit column, clear of its stubs and
    jumper, where a via stack can land on the shared bars."""
    column = max(first_unit, int((x - safe) // PITCH) + 1)
    return column * PITCH + safe


def connect(canvas, x, y_from, y_to, bar=False):
    """Metal4 from a Metal3 track at y_from to a Metal3 track at y_to, or to
    a Metal1 bar there when bar is set."""
    canvas.via("Via3", x, y_from, "Metal3", "Metal4")
    low, high = sorted((y_from, y_to))
    canvas.shape("Metal4", x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
    if bar:
        canvas.stack(x, y_to, "Metal4")
    else:
        canvas.via("Via3", x, y_to, "Metal3", "Metal4")


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("base_dac")
    canvas = Canvas(layout, top)
    array = draw_array(canvas)
    tracks = array["tracks"]
    first_unit = DUMMY_LEFT

    # level shifter row under the array
    row_y = array["bottom"] - 16.0
    track_base = 4.10
    blocks = [("en", {"in": "en", "outb": "en_hb"}, ENABLE + ENABLE_EXTRA)]
    blocks += [(f"d{k}", {"in": f"d{k}", "out": f"sel{k}", "outb": f"sel{k}b", "vcg": f"vcg{k}", "mid": f"vcgm{k}"},
                SHIFTER + switch(k)) for k in range(6)]
    blocks += [("steer", {"in": "steer", "out": "steer_h", "outb": "steer_hb"}, SHIFTER)]
    x = 0.0
    links = []
    row_left = x
    for port, names, devices in blocks:
        shifted = OffsetCanvas(canvas, 0.0, row_y)
        left = x
        x, spans = draw_block(shifted, devices, names, x, track_base)
        spans = {net: (low, high, ty + row_y) for net, (low, high, ty) in spans.items()}
        links.append((port, left, x, spans))
        x += 4.0
    row_right = x

    # shared tracks of the row
    for net in SHARED:
        ty = track_y(net, track_base) + row_y
        canvas.shape("Metal3", row_left - 1.0, ty - WIRE / 2, row_right, ty + WIRE / 2)
    canvas.label("Metal3", "vdd", row_left, track_y("vdd", track_base) + row_y)
    canvas.label("Metal3", "vbc", row_left, track_y("vbc", track_base) + row_y)

    # each block's outputs up to the array, its input and bias ports labelled
    reach = {}

    def up(xm, net, ty):
        reach[net] = max(reach.get(net, xm), xm)
        connect(canvas, xm, ty, tracks[net])

    for port, left, right, spans in links:
        def extend(net, xm):
            low, high, ty = spans[net]
            canvas.shape("Metal3", min(low, xm) - WIRE / 2, ty - WIRE / 2, max(high, xm) + WIRE / 2, ty + WIRE / 2)
            return ty

        low, high, ty = spans[port]
        canvas.label("Metal3", port, low, ty)
        if port == "en":
            xm = column_slot(left + 3.0, first_unit)
            connect(canvas, xm, extend("base", xm), sum(array["base_bar"]) / 2, bar=True)
        elif port == "steer":
            up(left + 3.0, "steer_h", extend("steer_h", left + 3.0))
            up(left + 4.0, "steer_hb", extend("steer_hb", left + 4.0))
        else:
            up(left + 3.0, f"vcg{port[1]}", extend(f"vcg{port[1]}", left + 3.0))

    # array tracks on to the blocks right of the array
    for net, xm in reach.items():
        if xm > array["right"]:
            canvas.shape("Metal3", array["right"], tracks[net] - WIRE / 2, xm + WIRE / 2, tracks[net] + WIRE / 2)

    # supplies: four links each from the row's shared tracks to the array
    vdrive_y = array["tap_plate"]
    for k in range(4):
        xm = column_slot(array["unit_left"] + 20.0 + k * 100.0, first_unit)
        connect(canvas, xm, track_y("vdrive", track_base) + row_y, vdrive_y, bar=True)
        xm = column_slot(xm + 2.2, first_unit, safe=3.8)
        connect(canvas, xm, track_y("vss", track_base) + row_y, sum(array["vss_bar"]) / 2, bar=True)

    # array ports
    canvas.label("Metal1", "vdrive", array["left"] + 1.0, sum(array["vdrive_bar"]) / 2)
    canvas.label("Metal1", "base", array["unit_left"] + 1.0, sum(array["base_bar"]) / 2)
    canvas.label("Metal1", "vss", array["unit_left"] + 1.0, sum(array["vss_bar"]) / 2)
    canvas.label("Metal3", "vbp", array["left"], tracks["vbp"])

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
