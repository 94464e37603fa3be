# ---------------------------------------------------------------------------
# layout/replica.py   forced and twin replicas, their DACs and front end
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
    "Activ":   (1, 0),  "GatPoly": (5, 0),  "Cont":   (6, 0),
    "Metal1":  (8, 0),  "Via1":    (19, 0), "Metal2": (10, 0),
    "Via2":    (29, 0), "Metal3":  (30, 0), "Via3":   (49, 0),
    "Metal4":  (50, 0), "NWell":   (31, 0), "ThickGateOx": (44, 0),
    "pSD":     (14, 0),
}
LABEL_PURPOSE = 25

with open(os.path.join(KLAYOUT_PYTHON, "sg13g2_pycell_lib/sg13g2_tech.json")) as stream:
    RULES = json.load(stream)["techParams"]
VIA_SIZE  = RULES["V1_a"]                  # Via1 to Via3 alike
VIA_SPACE = RULES["V1_b"]
CUT_SIZE  = RULES["Cnt_a"]

VIA_ARRAY_SPACE = RULES["V1_b1"]         # more than three cuts both ways
VIA_ARRAY_COUNT = RULES["V1_b1_nr"]
VIA_MARGIN      = RULES["V1_c1"]         # endcap enclosure, taken on every side

WIRE         = 0.21     # M2 riser, Via1 and Via2 inside it
TRACK        = 0.30     # M3 track
TRACK_GAP    = 0.30
WELL_GAP     = 1.80     # NWell to NWell of other nets, NW.b1
WELL_EDGE    = 0.62     # NWell and ThickGateOx around thick-oxide Activ
COLUMN_WIRE  = 0.60     # M4 columns that join the bands
COLUMN_SPACE = 0.40
BAND_GAP     = 3.00

# Layout names of two parts of the schematic's nets. The forced emitters are
# sensed on lines of their own (sense_forced), apart from the force path
# (emit_forced), and the divider's low end returns on its own line
# (vss_return) to the vss pin. Both join their net only at the devices and at
# the pin, so LVS sees one net each.
SENSE  = "sense_forced"
RETURN = "vss_return"

# M3 tracks of the current-carrying nets (um); 2 mA/um of Metal3
WIDE = {"emit_forced": 4.0, "vdd": 4.0, "vss": 4.0, "vdrive": 1.0,
        "base_forced": 0.6, "base_twin": 0.6, "emit_twin": 0.6, SENSE: 1.0}

# M2 risers of the wide devices (um)
RISER = {"emit_forced": 2.0, "vdd": 2.0, "vss": 2.0, "vdrive": 1.0}

# M4 columns (um): 5.88 mA of force current, 7 mA of collector current, and
# up to 1 mA of DAC current on vdrive and 0.5 mA on each base
COLUMN_WIDTH = {"emit_forced": 4.0, "vss": 4.0, "vdrive": 1.0, "base_forced": 1.0, "base_twin": 1.0}


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / 0.005) * 0.005


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.cells = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(pya.Box(um(x0), um(y0), um(x1), um(y1)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(LAYERS[layer][0], LABEL_PURPOSE)
        self.top.shapes(index).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    def pcell(self, name, x, y, rotation=0, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.cells[key]
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, um(x), um(y))))
        return cell

    def cut(self, via, x, y):
        """One Via1, Via2 or Via3 centred at (x, y)."""
        h = VIA_SIZE / 2
        self.box(via, x - h, y - h, x + h, y + h)

    def array(self, via, x0, y0, x1, y1):
        """As many cuts as fit inside the box with endcap enclosure on every side; the count."""
        def fit(span, pitch, margin):
            return int((span - 2 * margin - VIA_SIZE) / pitch + 1e-6) + 1 if span >= 2 * margin + VIA_SIZE - 1e-6 else 0

        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        tight = VIA_SIZE + VIA_SPACE
        loose = VIA_SIZE + VIA_ARRAY_SPACE
        side = RULES["V1_c"]
        choices = []
        # endcap enclosure on two opposite sides at least
        for margin_x, margin_y in ((VIA_MARGIN, VIA_MARGIN), (side, VIA_MARGIN), (VIA_MARGIN, side)):
            nx_loose, ny_loose = fit(x1 - x0, loose, margin_x), fit(y1 - y0, loose, margin_y)
            nx, ny = fit(x1 - x0, tight, margin_x), fit(y1 - y0, tight, margin_y)
            choices += [(nx_loose, ny_loose, loose),
                        (min(nx, VIA_ARRAY_COUNT), ny, tight), (nx, min(ny, VIA_ARRAY_COUNT), tight)]
        count_x, count_y, pitch = max(choices, key=lambda c: c[0] * c[1])
        pitch_x = pitch_y = pitch
        if count_x * count_y == 0:
            raise ValueError(f"no {via} fits in {x0:.3f},{y0:.3f} .. {x1:.3f},{y1:.3f}")
        for i in range(count_x):
            for j in range(count_y):
                self.cut(via, snap((x0 + x1) / 2 + (i - (count_x - 1) / 2) * pitch_x),
                         snap((y0 + y1) / 2 + (j - (count_y - 1) / 2) * pitch_y))
        return count_x * count_y

    def via1(self, x, y, width=WIRE):
        """Via1 with M1 and M2 pads, 0.05 enclosure along y."""
        self.cut("Via1", x, y)
        for metal in ("Metal1", "Metal2"):
            self.box(metal, x - width / 2, y - 0.145, x + width / 2, y + 0.145)

    def contact_gate(self, x, y):
        """Cont on poly at (x, y), its M1 pad and a Via1 above."""
        h = CUT_SIZE / 2
        self.box("Cont", x - h, y - h, x + h, y + h)
        self.box("Metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
        self.via1(x, y)


def features(cell):
    """Metal1 strips and poly fingers of a MOS PCell, sorted in x (um)."""
    layout = cell.layout()

    def boxes(layer):
        found = {}
        for polygon in pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).each():
            b = polygon.bbox()
            found[b.left] = (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
        return [found[key] for key in sorted(found)]
    return boxes((8, 0)), boxes((5, 0))


# ---------------------------------------------------------------------------
# Band of MOS devices under a channel of M3 tracks
# ---------------------------------------------------------------------------
# Every device has its sources combed to an M1 rail below, its drains to one
# above and its gates joined by a poly bar with a contact at the left. Each
# terminal rises on M2 to its net's track.

class Band:
    def __init__(self, canvas, y):
        self.canvas = canvas
        self.y = y
        self.x = 0.0
        self.risers = []          # (net, x, y_from, width)
        self.top_y = y

    def riser(self, net, x, y, width=None):
        self.risers.append((net, snap(x), y, width or WIRE))

    def mos(self, model, w, l, ng, s, d, g, wide=False, tie=None):
        c = self.canvas
        pcell = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos",
                 "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
        x0 = self.x + 0.75
        y0 = self.y
        cell = c.pcell(pcell, x0, y0, w=f"{w}u", l=f"{l}u", ng=str(ng))
        strips, gates = features(cell)
        finger = w / ng
        right = x0 + strips[-1][2] + 0.07
        top = y0 + finger

        # sources down, drains up; rails of the current-carrying devices are
        # 1.2 um tall for their milliamperes
        height = 1.2 if wide else 0.4
        rail_low = (y0 - 0.35 - height, y0 - 0.35)
        rail_high = (top + 0.85, top + 0.85 + height)
        for k, (sx0, _, sx1, _) in enumerate(strips):
            if k % 2 == 0:
                c.box("Metal1", x0 + sx0, rail_low[0], x0 + sx1, y0 + 0.05)
            else:
                c.box("Metal1", x0 + sx0, top - 0.05, x0 + sx1, rail_high[1])
        c.box("Metal1", x0 - 0.05, rail_low[0], right + 0.05, rail_low[1])
        c.box("Metal1", x0 - 0.05, rail_high[0], right + 0.05, rail_high[1])

        # gate bar and contact
        bar = (top + 0.10, top + 0.40)
        c.box("GatPoly", x0 - 0.62, bar[0], x0 + gates[-1][2], bar[1])
        for gx0, _, gx1, _ in gates:
            c.box("GatPoly", x0 + gx0, top, x0 + gx1, bar[1])
        c.contact_gate(x0 - 0.45, (bar[0] + bar[1]) / 2)
        c.box("GatPoly", x0 - 0.62, bar[0] - 0.05, x0 - 0.28, bar[1] + 0.05)

        # risers
        width_s = RISER.get(s, WIRE) if wide else WIRE
        width_d = RISER.get(d, WIRE) if wide else WIRE
        self.riser(g, x0 - 0.45, (bar[0] + bar[1]) / 2)
        xs = x0 + strips[0][0] + 0.08 + max(0, width_s / 2 - 0.105)
        xd = right - 0.15 - max(0, width_d / 2 - 0.105)
        if len(strips) > 2 and wide:
            xs, xd = x0 + (right - x0) * 0.3, x0 + (right - x0) * 0.7
        xs, xd = snap(xs), snap(xd)
        for net, x, y, width in ((s, xs, sum(rail_low) / 2, width_s), (d, xd, sum(rail_high) / 2, width_d)):
            pitch = VIA_SIZE + VIA_SPACE
            count_x = max(1, int((width - 0.02 + VIA_SPACE) / pitch))
            count_y = max(1, int((height - 0.1 + VIA_SPACE) / pitch))
            for i in range(count_x):
                for j in range(count_y):
                    c.cut("Via1", snap(x + (i - (count_x - 1) / 2) * pitch), snap(y + (j - (count_y - 1) / 2) * pitch))
            c.box("Metal2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
            self.riser(net, x, y - height / 2 + 0.15 if height > 0.4 else y, width)

        # well tie along a long device, above its drain rail
        if tie:
            length = snap(right - x0 - 1.0)
            tie_y = rail_high[1] + 0.35
            c.pcell("ntap1", x0 + 0.5, tie_y, w=f"{length}u", l="0.8u")
            middle = snap(x0 + 0.5 + length / 2)
            c.via1(middle, tie_y + 0.4)
            self.riser(tie, middle, tie_y + 0.4)
            rail_high = (rail_high[0], tie_y + 0.8)

        self.top_y = max(self.top_y, rail_high[1])
        self.x = right + 0.6
        return x0 - 0.75, right

    def tap(self, kind, net):
        """ntap1 or ptap1 of 1 x 1 um, riser to its net."""
        x0 = self.x + 0.7
        self.canvas.pcell(kind, x0, self.y, w="1u", l="1u")
        self.canvas.via1(x0 + 0.5, self.y + 0.5)
        self.riser(net, x0 + 0.5, self.y + 0.5)
        self.x = x0 + 1.7
        return x0 - 0.7, x0 + 1.7

    def gap(self, width):
        self.x += width


# ---------------------------------------------------------------------------
# Tracks and columns
# ---------------------------------------------------------------------------

class Channel:
    """M3 tracks above a band; each net gets a level, local nets share."""

    def __init__(self, canvas, y, columns):
        self.canvas = canvas
        self.y = y
        self.columns = columns
        self.levels = []

    def route(self, risers, shared, feeds=None):
        """feeds: nets whose column reaches their track on an M4 strap, joined at this x."""
        feeds = feeds or {}
        c = self.canvas
        spans = {}
        for net, x, _, width in risers:
            lo, hi, _ = spans.get(net, (x, x, 0))
            spans[net] = (min(lo, x), max(hi, x), max(width, spans.get(net, (0, 0, 0))[2]))
        for net in spans:
            if net in shared and net not in feeds:
                lo, hi, width = spans[net]
                centre, column = self.columns[net]
                spans[net] = (centre - column / 2, hi, width)

        # left-edge packing; shared nets run to the column area
        order = sorted(spans, key=lambda net: spans[net][0])
        placed = {}
        ends = []
        y = self.y
        for net in order:
            lo, hi, _ = spans[net]
            width = WIDE.get(net, TRACK)
            for k, (end, level_y, level_w) in enumerate(ends):
                if end + 3.0 < lo and level_w >= width:
                    ends[k] = (hi, level_y, level_w)
                    placed[net] = level_y
                    break
            else:
                level_y = y + width / 2
                ends.append((hi, level_y, width))
                placed[net] = level_y
                y += width + TRACK_GAP
        for net, (lo, hi, _) in spans.items():
            width = WIDE.get(net, TRACK)
            level_y = placed[net]
            c.box("Metal3", lo - (0.1 if net in shared and net not in feeds else 1.3), level_y - width / 2, hi + 1.3, level_y + width / 2)
            if net in feeds:
                centre, column = self.columns[net]
                c.box("Metal4", centre - column / 2, level_y - width / 2, feeds[net] + column / 2, level_y + width / 2)
                c.array("Via3", feeds[net] - column / 2, level_y - width / 2, feeds[net] + column / 2, level_y + width / 2)
            elif net in shared:
                centre, column = self.columns[net]
                c.array("Via3", centre - column / 2, level_y - width / 2, centre + column / 2, level_y + width / 2)
        for net, x, y0, width in risers:
            level_y = placed[net]
            track = WIDE.get(net, TRACK)
            top = level_y + max(0.15, track / 2)
            c.box("Metal2", x - width / 2, y0, x + width / 2, top)
            c.array("Via2", x - width / 2, level_y - track / 2, x + width / 2, top)
        self.placed = {net: (spans[net][0] + (0.0 if net in shared and net not in feeds else -0.3), placed[net]) for net in spans}
        return y


# ---------------------------------------------------------------------------
# Replica HBTs
# ---------------------------------------------------------------------------
# Six Nx 1 a side in one row, F T T F F T T F F T T F, so both sides share the
# centroid. Every device is turned by 180 degrees so that its base rail faces
# the channel, and its collectors drop to a ground rail under the row.
#
# Each forced emitter takes its force current on a wide riser into the PCell's
# Metal2 bar, and is sensed on its Metal1, under the PCell's own Via1, by a
# stub to a riser of its own. The six sense risers meet on one track, which
# carries no force current, so the comparator reads the emitters' mean.

HBT_ORDER  = "FTTFFTTFFTTF"
HBT_PITCH  = 6.70
HBT_CENTRE = 4.0 + 5.5 * HBT_PITCH     # force current enters the emitter track here, so both halves match
RAIL      = (-9.0, -4.8)     # collector rail below each device's centre, M1 to M3 (um)


def draw_hbts(canvas, band):
    y = band.y + 5.1
    rail = (y + RAIL[0], y + RAIL[1])
    xs = []
    for k, side in enumerate(HBT_ORDER):
        x = 4.0 + k * HBT_PITCH
        canvas.pcell("npn13G2", x, y, rotation=2, Nx=1)
        name = "forced" if side == "F" else "twin"

        # collector drop over the whole width of the PCell's collector rail
        canvas.box("Metal1", x - 0.925, rail[1] - 0.2, x + 0.925, y - 1.02)
        canvas.box("Metal2", x - 0.80, y - 0.77, x - 0.10, y + 0.785)
        band.riser(f"emit_{name}", x - 0.45, y, 0.7)          # 1 mA, 2 mA/um of M2
        if side == "F":
            canvas.box("Metal1", x + 0.30, y - 0.15, x + 1.60, y + 0.15)
            canvas.box("Metal1", x + 1.30, y - 0.40, x + 1.60, y + 0.40)
            canvas.box("Metal2", x + 1.345, y - 0.35, x + 1.555, y + 0.35)
            for dy in (-0.205, 0.205):
                canvas.cut("Via1", x + 1.45, y + dy)
            band.riser(SENSE, x + 1.45, y - 0.35, WIRE)
        canvas.via1(x + 0.5, y + 1.14)
        band.riser(f"base_{name}", x + 0.5, y + 1.14)
        xs.append(x)

    # rail of M1, M2 and M3 for 7 mA, with a substrate tie under each device
    left, right = xs[0] - 3.35, xs[-1] + 3.35
    for metal in ("Metal1", "Metal2", "Metal3"):
        canvas.box(metal, left, rail[0], right, rail[1])
    for x in xs:
        canvas.pcell("ptap1", x - 2.0, rail[1] - 0.45, w="4u", l="0.3u")
    canvas.array("Via1", left, rail[0], right, rail[1] - 0.6)
    canvas.array("Via2", left, rail[0], right, rail[1])
    band.top_y = y + 3.8
    band.x = xs[-1] + 4.0
    return rail, left


def draw_star(canvas, rail, left, columns):
    """The rail's M3 runs on to the vss column and the divider's return; the vss pin sits at the return."""
    edge = min(centre - width / 2 for net, (centre, width) in columns.items() if net in ("vss", RETURN))
    canvas.box("Metal3", edge - 0.1, rail[0], left, rail[1])
    for net in ("vss", RETURN):
        centre, width = columns[net]
        canvas.array("Via3", centre - width / 2, rail[0], centre + width / 2, rail[1])
    return columns[RETURN][0], sum(rail) / 2


# ---------------------------------------------------------------------------
# Comparator input dividers
# ---------------------------------------------------------------------------

# XRp1, XRp2, XRm1, XRm2 and XRtw, heads by their layout names
RESISTORS = [("vref", "cmp_p"), ("cmp_p", "emit_twin"), (SENSE, "cmp_m"),
             ("cmp_m", RETURN), ("emit_twin", "vss")]


def draw_resistors(canvas, band):
    length = 190.0
    for k, (left, right) in enumerate(RESISTORS):
        x = 3.0 + k * 1.2 + length
        y = band.y + k * 2.0
        canvas.pcell("rppd", x, y, rotation=1, w="0.5u", l=f"{length}u", b=0)
        # heads, after R90: (x + 0.13 .. x + 0.43) and (x - length - 0.43 .. - 0.13)
        for net, hx in ((right, x + 0.28), (left, x - length - 0.28)):
            canvas.via1(hx, y + 0.25)
            band.riser(net, hx, y + 0.25)
    band.top_y = band.y + len(RESISTORS) * 2.0
    band.x = 3.0 + len(RESISTORS) * 1.2 + length + 3.0
    ties = band.x
    for k in range(2):
        canvas.pcell("ptap1", ties + k * 3.0, band.y, w="1u", l="1u")
        canvas.via1(ties + k * 3.0 + 0.5, band.y + 0.5)
        band.riser("vss", ties + k * 3.0 + 0.5, band.y + 0.5)
    band.x = ties + 6.0


# ---------------------------------------------------------------------------
# Replica DACs
# ---------------------------------------------------------------------------
# One column a unit: source and cascode on one diffusion, the steering pair
# on another above it, all four in the vdrive well with a tie in every
# column. Each DAC's bit k sits where the unit number has 5 - k trailing
# zeros, so every bit is spread over the row about its centre, and a forced
# and a twin unit of the same bit share each slot, in an order that turns at
# each use of the bit. Two dummy columns close each end.
#
# The units of a bit share their source node (x) and cascode node (c), so
# that the extraction's fingers of a bit merge into one device each. Every
# such net has an M3 track in a field under the row, reached by an M2 riser
# from each of its units.

COLUMN      = 4.90
ROW_B       = 5.70
DUMMIES     = 2
FIELD_PITCH = TRACK + TRACK_GAP     # bit tracks under the row


def unit_order():
    units = []
    seen = [0] * 6
    for position in range(63):
        count = position + 1
        bit = 5 - ((count & -count).bit_length() - 1)
        pair = [("forced", bit), ("twin", bit)]
        units += pair if seen[bit] % 2 == 0 else pair[::-1]
        seen[bit] += 1
    return units


def bit_tracks():
    """Track order of the field, bottom first: (side, bit, node) for every bit of more than one unit."""
    return [(side, bit, node) for node in ("c", "x") for bit in range(1, 6) for side in ("forced", "twin")]


def draw_dac(canvas, band):
    tracks = bit_tracks()
    field = {key: band.y + 0.3 + k * FIELD_PITCH + TRACK / 2 for k, key in enumerate(tracks)}
    y = band.y + 0.3 + len(tracks) * FIELD_PITCH + 1.0 + 0.75
    columns = [None] * DUMMIES + unit_order() + [None] * DUMMIES
    left = band.x + 2.5
    drops = {key: [] for key in tracks}
    for k, unit in enumerate(columns):
        x = left + k * COLUMN
        canvas.pcell("pmosHV", x, y, w="0.8u", l="0.62u", ng=1)
        canvas.pcell("pmosHV", x + 1.00, y, w="0.8u", l="0.4u", ng=1)

        # source strip and the column's well tie to the vdrive rail
        canvas.box("Metal1", x + 0.07, y - 0.75, x + 0.23, y + 0.05)
        canvas.pcell("ntap1", x + 3.3, y, w="1u", l="0.8u")
        canvas.box("Metal1", x + 3.38, y - 0.75, x + 4.22, y + 0.4)
        if unit is None:
            # dummy: every terminal on vdrive
            canvas.box("Metal1", x + 1.07, y - 0.75, x + 1.23, y + 0.05)
            canvas.box("Metal1", x + 1.85, y - 0.75, x + 2.01, y + 0.05)
            for gx0, gx1 in ((0.34, 0.96), (1.34, 1.74)):
                canvas.box("GatPoly", x + gx0, y - 0.75, x + gx1, y)
                canvas.box("Cont", x + (gx0 + gx1) / 2 - 0.08, y - 0.63, x + (gx0 + gx1) / 2 + 0.08, y - 0.47)
            continue
        side, bit = unit

        # Gates of source (vbp) and cascode (vcg) above row A. The vcg contact
        # sits 0.02 um left of its gate's centre, to keep M2 space to the
        # base pad of row B.
        for gx0, gx1, contact, net in ((0.34, 0.96, 0.65, "vbp"), (1.34, 1.74, 1.52, "vcg")):
            canvas.box("GatPoly", x + gx0, y + 0.8, x + gx1, y + 1.40)
            canvas.contact_gate(x + contact, y + 1.21)
            band.riser(net, x + contact, y + 1.21)

        # c node: cascode drain up to the steering diffusion
        pad_y = y + ROW_B - 1.35
        canvas.box("Metal1", x + 1.85, y + 0.51, x + 2.94, y + 0.80)
        canvas.cut("Via1", x + 2.83, y + 0.655)
        canvas.box("Metal2", x + 2.725, y + 0.51, x + 2.935, pad_y + 0.145)
        canvas.cut("Via1", x + 2.83, pad_y)
        canvas.box("Metal1", x + 2.725, pad_y - 0.145, x + 2.935, pad_y + 0.145)

        # x and c drop to their bit's tracks
        if bit > 0:
            canvas.via1(x + 1.15, y + 0.40)
            drops[(side, bit, "x")].append(snap(x + 1.15))
            drops[(side, bit, "c")].append(snap(x + 2.83))
            canvas.box("Metal2", x + 1.045, field[(side, bit, "x")] - 0.15, x + 1.255, y + 0.40)
            canvas.box("Metal2", x + 2.725, field[(side, bit, "c")] - 0.15, x + 2.935, y + 0.51)

        # steering pair, base side left, dump side right
        yb = y + ROW_B
        canvas.pcell("pmosHV", x + 1.90, yb, w="0.8u", l="0.4u", ng=1)
        canvas.pcell("pmosHV", x + 2.68, yb, w="0.8u", l="0.4u", ng=1)
        canvas.box("Metal1", x + 2.75, pad_y, x + 2.91, yb + 0.05)
        for gx0, gx1, net in ((2.24, 2.64, f"sel{bit}b"), (3.02, 3.42, f"sel{bit}")):
            canvas.box("GatPoly", x + gx0, yb + 0.8, x + gx1, yb + 1.40)
            canvas.contact_gate(x + (gx0 + gx1) / 2, yb + 1.21)
            band.riser(net, x + (gx0 + gx1) / 2, yb + 1.21)
        canvas.box("Metal1", x + 1.945, yb + 0.51, x + 2.155, yb + 0.80)
        canvas.cut("Via1", x + 2.05, yb + 0.655)
        canvas.box("Metal2", x + 1.845, yb + 0.51, x + 2.155, yb + 0.80)
        band.riser(f"base_{side}", x + 1.95, yb + 0.51)
        canvas.box("Metal1", x + 3.505, yb + 0.51, x + 3.715, yb + 0.80)
        canvas.cut("Via1", x + 3.61, yb + 0.655)
        canvas.box("Metal2", x + 3.505, yb + 0.51, x + 3.815, yb + 0.80)
        band.riser("vss", x + 3.71, yb + 0.51)

    # bit tracks
    for key, xs in drops.items():
        level = field[key]
        canvas.box("Metal3", min(xs) - 0.3, level - TRACK / 2, max(xs) + 0.3, level + TRACK / 2)
        for x in xs:
            canvas.cut("Via2", x, level)

    right = left + len(columns) * COLUMN
    rail = (y - 1.55, y - 0.35)                # 0.5 mA from each end, 1 mA/um of M1
    canvas.box("Metal1", left - 1.8, rail[0], right + 3.0, rail[1])

    # vdrive well of all four devices, with its ties at both ends, where the
    # supply comes in
    canvas.box("NWell", left - 2.6, y - WELL_EDGE, right + 3.8, y + ROW_B + 0.8 + WELL_EDGE)
    for tie in (left - 1.9, right + 2.0):
        canvas.pcell("ntap1", tie, y, w="1u", l="0.8u")
        canvas.box("Metal1", tie + 0.08, rail[0], tie + 0.92, y + 0.3)
        canvas.array("Via1", tie + 0.10, rail[0], tie + 0.92, y + 0.3)
        canvas.box("Metal2", tie, rail[0], tie + 1.0, y + 0.3)
        band.riser("vdrive", tie + 0.5, rail[0], 1.0)
    canvas.box("ThickGateOx", left - 2.9, y - 1.0, right + 4.1, y + ROW_B + 0.8 + 1.0)
    band.top_y = y + ROW_B + 1.6
    band.x = right + 4.0


# ---------------------------------------------------------------------------
# Front end devices
# ---------------------------------------------------------------------------

FORCE_CHUNKS = 6      # 1770 um of mirror output as six devices of 59 fingers
CLAMP_CHUNKS = 4      # 240 um of clamp as four devices of 24 fingers, 1.5 mA each at a low code


def draw_front_end(canvas, band):
    y = band.y

    # core PMOS in one vdd well: mirror diode, output and its disable switch
    well_left = band.x
    band.tap("ntap1", "vdd")
    band.mos("sg13_lv_pmos", 2, 0.13, 1, "vdd", "isink_rep", "rep_en")
    band.mos("sg13_lv_pmos", 15, 1, 3, "vdd", "isink_rep", "isink_rep")
    for _ in range(FORCE_CHUNKS):
        band.mos("sg13_lv_pmos", 295, 1, 59, "vdd", "emit_forced", "isink_rep", wide=True, tie="vdd")
    canvas.box("NWell", well_left, y - 0.9, band.x, y + 5.0 + 3.6)
    band.gap(2.0)

    # clamp and its substrate tie
    band.tap("ptap1", "vss")
    for k in range(CLAMP_CHUNKS):
        band.mos("sg13_lv_nmos", 60, 0.13, 24, "vss", "emit_forced", "emit_forced", wide=True)
        if k == CLAMP_CHUNKS // 2 - 1:
            band.tap("ptap1", "vss")
    band.tap("ptap1", "vss")
    band.gap(2.0)

    # thick-oxide switches: cascode gates and base pull-downs
    oxide_left = band.x
    band.tap("ptap1", "vss")
    band.mos("sg13_hv_nmos", 2, 0.45, 1, "vbc", "vcg", "enable")
    band.mos("sg13_hv_nmos", 2, 0.45, 1, "vss", "base_forced", "enable_b")
    band.mos("sg13_hv_nmos", 2, 0.45, 1, "vss", "base_twin", "enable_b")
    band.gap(1.2)
    well_left = band.x
    band.mos("sg13_hv_pmos", 1, 0.4, 1, "vdrive", "vcg", "enable")
    band.tap("ntap1", "vdrive")
    canvas.box("NWell", well_left, y - 1.0, band.x, y + 1.0 + 1.4)
    canvas.box("ThickGateOx", oxide_left, y - 1.0, band.x + 0.5, y + 2.0 + 1.4)
    band.x += 1.0


# ---------------------------------------------------------------------------
# Level shifters, one group each for rep_en and d0 to d5
# ---------------------------------------------------------------------------

def draw_shifters(canvas, band):
    y = band.y
    shifters = [("rep_en", "enable", "enable_b")] + [(f"d{k}", f"sel{k}", f"sel{k}b") for k in range(6)]
    for k, (net_in, out, outb) in enumerate(shifters):
        inb, a, b, x = (f"ls{k}_{name}" for name in ("inb", "a", "b", "x"))

        # core input inverter
        well_left = band.x
        band.tap("ntap1", "vdd")
        band.mos("sg13_lv_pmos", 1, 0.13, 1, "vdd", inb, net_in)
        canvas.box("NWell", well_left, y - 0.9, band.x, y + 1.0 + 1.5)
        band.gap(WELL_GAP)
        band.mos("sg13_lv_nmos", 0.5, 0.13, 1, "vss", inb, net_in)
        band.tap("ptap1", "vss")
        band.gap(1.5)

        # thick-oxide latch and drivers
        oxide_left = band.x
        band.mos("sg13_hv_nmos", 3, 0.45, 2, "vss", a, net_in)
        band.mos("sg13_hv_nmos", 3, 0.45, 2, "vss", b, inb)
        band.mos("sg13_hv_nmos", 2, 0.45, 1, "vss", out, a)
        band.mos("sg13_hv_nmos", 0.5, 0.45, 1, "vss", x, a)
        band.mos("sg13_hv_nmos", 2, 0.45, 1, "vss", outb, x)
        band.gap(1.2)
        well_left = band.x
        band.mos("sg13_hv_pmos", 0.5, 1, 1, "vdrive", a, b)
        band.mos("sg13_hv_pmos", 0.5, 1, 1, "vdrive", b, a)
        band.mos("sg13_hv_pmos", 0.3, 30, 1, "vdrive", a, "vss", tie="vdrive")
        band.mos("sg13_hv_pmos", 4, 0.4, 2, "vdrive", out, a)
        band.mos("sg13_hv_pmos", 1, 0.4, 1, "vdrive", x, a)
        band.mos("sg13_hv_pmos", 4, 0.4, 2, "vdrive", outb, x)
        band.tap("ntap1", "vdrive")
        canvas.box("NWell", well_left, y - 1.0, band.x, y + 2.0 + 1.4)
        canvas.box("ThickGateOx", oxide_left, y - 1.1, band.x + 0.5, y + 3.0 + 1.4)
        band.gap(WELL_GAP + 0.5)


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------

PORTS = ["d0", "d1", "d2", "d3", "d4", "d5", "rep_en", "vbp", "vbc", "isink_rep", "vref",
         "cmp_p", "cmp_m", "vdd", "vdrive", "vss"]


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("replica")
    canvas = Canvas(layout, top)

    # nets that more than one band uses run on M4 columns at the left
    # the force column comes first, so that its strap over the row crosses no column
    shared = ["emit_forced", "vss", RETURN, "vdd", "vdrive", SENSE, "emit_twin", "base_forced", "base_twin",
              "vcg", "enable", "enable_b", "rep_en", "vbp", "isink_rep"] + \
             [f"sel{k}{suffix}" for k in range(6) for suffix in ("", "b")]
    columns = {}
    edge = -1.7
    for net in shared:
        width = COLUMN_WIDTH.get(net, COLUMN_WIRE)
        columns[net] = (snap(edge - width / 2), width)
        edge -= width + COLUMN_SPACE

    # bands from the bottom, each under its own channel
    drawers = [draw_hbts, draw_resistors, draw_front_end, draw_dac, draw_shifters]
    y = 0.0
    tracks = {}
    for drawer in drawers:
        band = Band(canvas, y)
        drawn = drawer(canvas, band)
        if drawer is draw_hbts:
            star = draw_star(canvas, *drawn, columns)
        channel = Channel(canvas, band.top_y + 1.2, columns)
        present = {net for net, *_ in band.risers}
        y_end = channel.route(band.risers, [net for net in shared if net in present],
                              {"emit_forced": HBT_CENTRE} if drawer is draw_hbts else None)
        for net, place in channel.placed.items():
            tracks.setdefault(net, place)
        y = y_end + BAND_GAP + 6.0

    # M4 columns over the whole height
    for net, (x, width) in columns.items():
        canvas.box("Metal4", x - width / 2, -6.0, x + width / 2, y)

    # ports on their M3 tracks; vss where the divider's return meets the rail
    tracks["vss"] = star
    for net in PORTS:
        x, level = tracks[net]
        canvas.label("Metal3", net, x + (0.0 if net == "vss" else 0.3), level)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: replica.py OUT.gds")
    main(sys.argv[1])
