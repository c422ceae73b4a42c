# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/babuwb_core.py -rd out=GDS
import math

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1"}
CUT_RULES = {"Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
             "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42),
             "Cont": (0.16, 0.18, 0.07)}  # size, space, enclosure

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("babuwb_core")


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


placed = {}


def cut_at(cut, x, y, size, space):
    """One cut, left out where it would crowd a cut already placed by an overlapping array of the same net."""
    buckets = placed.setdefault(cut, {})
    key = (int(x // 1.0), int(y // 1.0))
    for i in (-1, 0, 1):
        for j in (-1, 0, 1):
            for other_x, other_y in buckets.get((key[0] + i, key[1] + j), []):
                if abs(other_x - x) < size + space - 1e-6 and abs(other_y - y) < size + space - 1e-6:
                    return
    buckets.setdefault(key, []).append((x, y))
    rect(cut, x, y, x + size, y + size)


def cuts(cut, x1, y1, x2, y2, inset_x=None, inset_y=None, space=None):
    """Fill a box with cuts of one kind, inset by the metal enclosure."""
    size, array_space, enclosure = CUT_RULES[cut]
    space = array_space if space is None else space
    inset_x = enclosure if inset_x is None else inset_x
    inset_y = enclosure if inset_y is None else inset_y
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * inset_x - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y2 - y1 - 2 * inset_y - size) / pitch + 1e-9) + 1)
    if x2 - x1 - 2 * inset_x < size - 1e-9 or y2 - y1 - 2 * inset_y < size - 1e-9:
        raise ValueError(f"{cut} does not fit in ({x1}, {y1}; {x2}, {y2})")
    left = (x1 + x2 - (nx - 1) * pitch - size) / 2
    bottom = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            cut_at(cut, left + i * pitch, bottom + j * pitch, size, space)


def stack(lower, upper, x1, y1, x2, y2):
    """Metal on every level from lower to upper over the box, with cuts between them."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in levels:
        rect(metal, x1, y1, x2, y2)
    for below, above in zip(levels, levels[1:]):
        cuts(CUTS[below, above], x1, y1, x2, y2)


def label(net, metal, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(pya.Text(net, pya.Trans(um(x), um(y))))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))
    return cell


STRIP_PITCH = {0.13: 0.52, 0.26: 0.64, 0.4: 0.78}  # strip pitch of the RF MOS PCells at each gate length


def outline(kind, ws, ng, l=0.13):
    """The PCell's NWell margin, width, height, and the x range of its strips, from its origin."""
    edge = 0.0 if kind == "rfnmos" else 0.28
    height = 2.80 + STRIP_PITCH[l] * ng + 2 * edge
    return edge, ws + 2.28 + 2 * edge, height, (1.19 + edge, 1.09 + edge + ws)


class Transistor:
    """An RF MOS PCell with gate ring and guard ring; strips run along x and alternate source and drain."""

    def __init__(self, kind, ws, ng, x, y, gaps=(), l=0.13, met2=True, narrow=False):
        self.x, self.y, self.ws, self.ng, self.pitch = x, y, ws, ng, STRIP_PITCH[l]
        self.met2 = met2  # strips doubled in Metal2 (tapped by Via2), else Metal1 alone (tapped by Via1)
        # Narrow: Metal1 strips cut to their contact row (0.16 um, 0.36 um apart in place of 0.28 and
        # 0.24), and widened again only under the taps' Via1. It cuts the coupling between source and
        # drain strips by about a third.
        self.narrow = narrow
        params = dict(w=f"{ws * ng:g}u", ws=f"{ws:g}u", l=f"{l:g}u", ng=ng,
                      cnt_rows=1, Met2Cont="Yes" if met2 else "No", gat_ring="Yes", guard_ring="Yes")
        self.edge, self.width, self.height, (left, right) = outline(kind, ws, ng, l)
        self.left, self.right = x + left, x + right
        cell = self.split(kind, params, gaps) if gaps or narrow else pcell(kind, x, y, **params)
        box = cell.dbbox()
        # A finger under 1 um draws its second strip and the ring 10 nm low, so the strips are read
        # from the PCell's strip metal and the height from its box.
        if abs(box.width() - self.width) > 1e-6 or abs(box.height() - self.height) > 0.011:
            raise ValueError(f"{kind} {ws}/{ng}/{l}: PCell is {box.width()} x {box.height()}, "
                             f"outline gives {self.width} x {self.height}")
        self.height = box.height()
        metal = cell.begin_shapes_rec(layout.layer(*LAYERS["Metal2" if met2 else "Metal1"]))
        boxes = [strip.bbox().to_dtype(layout.dbu) for strip in pya.Region(metal).each()]
        self.rows = sorted({(round(box.bottom, 3), round(box.top, 3)) for box in boxes
                            if abs(box.left - left) < 1e-6 and abs(box.right - right) < 1e-6})
        if len(self.rows) != ng + 1:
            raise ValueError(f"{kind} {ws}/{ng}/{l}: {len(self.rows)} strips, not {ng + 1}")
        if narrow:  # the strips as the PCell drew them, 0.28 um, where the taps widen them again
            self.rows = [(round((a + b) / 2 - 0.14, 3), round((a + b) / 2 + 0.14, 3)) for a, b in self.rows]

    def split(self, kind, params, gaps):
        """The PCell flattened into a cell of its own, with its gate ring cut above each finger in gaps."""
        device = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        cell = layout.create_cell(f"{kind}_split")
        cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        cell.flatten(True)
        # The PCell's pin and text shapes span the whole gate ring, so they go.
        for layer in ((8, 2), (63, 0)):
            cell.shapes(layout.layer(*layer)).clear()
        sides = [(0.70 + self.edge, 1.02 + self.edge),
                 (self.width - 1.02 - self.edge, self.width - 0.70 - self.edge)]
        poly, metal, contacts = pya.Region(), pya.Region(), pya.Region()
        for finger in gaps:
            middle = self.edge + 1.725 + 0.52 * (finger - 1) + 0.195
            for x1, x2 in sides:
                poly.insert(pya.Box(um(x1), um(middle - 0.105), um(x2), um(middle + 0.105)))
                metal.insert(pya.Box(um(x1), um(middle - 0.12), um(x2), um(middle + 0.12)))
                contacts.insert(pya.Box(um(x1), um(middle - 0.18), um(x2), um(middle + 0.18)))
        for layer, cut in (((5, 0), poly), ((8, 0), metal)):
            shapes = cell.shapes(layout.layer(*layer))
            kept = pya.Region(shapes) - cut
            shapes.clear()
            shapes.insert(kept)
        shapes = cell.shapes(layout.layer(6, 0))
        for shape in list(shapes.each()):
            if not contacts.interacting(pya.Region(shape.bbox())).is_empty():
                shapes.erase(shape)
        if self.narrow:
            left, right = self.left - self.x, self.right - self.x
            shapes = cell.shapes(layout.layer(*LAYERS["Metal1"]))
            for shape in list(shapes.each()):
                box = shape.dbbox()
                if (abs(box.left - left) < 1e-6 and abs(box.right - right) < 1e-6
                        and abs(box.height() - 0.28) < 1e-6):
                    middle = box.center().y
                    shapes.replace(shape, pya.DBox(box.left, middle - 0.08, box.right, middle + 0.08))
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(self.x), um(self.y))))
        return cell

    def strip(self, index):
        bottom, top_edge = self.rows[index]
        return self.left, self.y + bottom, self.right, self.y + top_edge

    def tap_strip(self, index, x1, x2, space=None):
        """Via2 from one strip to a Metal3 bar over x1..x2 (Via1 to a Metal2 bar on Metal1 strips)."""
        _, bottom, _, top_edge = self.strip(index)
        cut = "Via2" if self.met2 else "Via1"
        cuts(cut, max(x1, self.left), bottom, min(x2, self.right), top_edge, inset_x=0.05,
             inset_y=(top_edge - bottom - CUT_RULES[cut][0]) / 2, space=space)
        if self.narrow:
            rect("Metal1", max(x1, self.left), bottom, min(x2, self.right), top_edge)

    def tap_strips(self, parity, x1, x2, skip=(), space=None):
        """Via2 from the source (parity 0) or drain (1) strips to a Metal3 bar over x1..x2."""
        for index in range(parity, self.ng + 1, 2):
            if index not in skip:
                self.tap_strip(index, x1, x2, space)

    def gate_side(self, side):
        """x range of the gate ring's left or right side, and the y range along it."""
        inner = 0.71 + self.edge
        x1 = self.x + inner if side == "left" else self.x + self.width - inner - 0.3
        return x1, x1 + 0.3, self.y + inner + 0.3, self.y + self.height - inner - 0.3

    def gate_tap(self, side, to_x, span=None):
        """Via1 along the gate ring's side over span (from the device's origin, default the whole side)
        and a Metal2 plate from the side out to x, returning the plate's y range."""
        x1, x2, _, _ = self.gate_side(side)
        low, high = span or (1.34 + self.edge, self.height - 1.34 - self.edge)
        y1, y2 = self.y + low, self.y + high
        cuts("Via1", x1, y1, x2, y2, inset_x=0.055, inset_y=0.05)
        if side == "left":
            rect("Metal2", to_x, y1, x2 - 0.05, y2)
        else:
            rect("Metal2", x1 + 0.05, y1, to_x, y2)
        return y1, y2

    def short_all(self):
        """Metal1 across guard ring, gate ring and strips on the left: a dummy."""
        rect("Metal1", self.x + 0.03 + self.edge, self.strip(0)[1] - 0.04,
             self.left + 0.05, self.strip(self.ng)[3] + 0.04)

    def ring_rows(self):
        """y ranges of the bottom and top guard ring rows."""
        return [(self.y + 0.03 + self.edge, self.y + 0.35 + self.edge),
                (self.y + self.height - 0.35 - self.edge, self.y + self.height - 0.03 - self.edge)]


class Resistor:
    """An rppd, rhigh or rsil PCell, straight; an rppd's or rhigh's heads are Metal1 across the width
    below and above the body."""

    def __init__(self, w, l, x, y, kind="rppd"):
        self.w, self.l, self.x, self.y = w, l, x, y
        pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", b=0)

    def head(self, end):
        bottom = self.y - 0.43 if end == "bottom" else self.y + self.l + 0.13
        return self.x + 0.02, bottom, self.x + self.w - 0.02, bottom + 0.3

    def pad(self, end, reach):
        """Metal1 from a head out to reach um beyond it, away from the body."""
        x1, y1, x2, y2 = self.head(end)
        if end == "bottom":
            rect("Metal1", x1, y1 - reach, x2, y2)
            return x1, y1 - reach, x2, y2 - 0.3
        rect("Metal1", x1, y1, x2, y2 + reach)
        return x1, y1 + 0.3, x2, y2 + reach

    def jog(self, end, to_x):
        """Via1 on a head and a Metal2 jog along it to x, returning the jog's y range."""
        x1, y1, x2, y2 = self.head(end)
        cuts("Via1", x1, y1, x2, y2, inset_x=0.05, inset_y=0.055)
        rect("Metal2", min(to_x, x1), y1, max(to_x, x2), y2)
        return y1, y2


def dummy_resistor(w, l, x, y, kind="rppd"):
    """A resistor with both heads shorted and tied to a substrate tap below it."""
    Resistor(w, l, x, y, kind)
    pcell("ptap1", x + w / 2 - 0.5, y - 2.3, w="1u", l="1u")
    rect("Metal1", x + 0.02, y - 2.2, x + w - 0.02, y + l + 0.43)


def resistor_group(w, l, x, y, count, pitch, kind="rppd"):
    """count resistors at pitch with a dummy at each end."""
    dummy_resistor(w, l, x, y, kind)
    dummy_resistor(w, l, x + (count + 1) * pitch, y, kind)
    return [Resistor(w, l, x + (n + 1) * pitch, y, kind) for n in range(count)]


class Mim:
    """A cmim PCell: bottom plate on Metal5, top plate on TopMetal1."""

    def __init__(self, side, x, y):
        self.x1, self.y1, self.x2, self.y2 = x, y, x + side, y + side
        pcell("cmim", x, y, w=f"{side:g}u", l=f"{side:g}u")


# SIZES
FINGER = 12.0      # M1, M2 finger width (um)
HALF = 14          # fingers on each side of the mirror devices
MIRROR = 2         # M3 fingers
MIRROR_CASCODE = 10.0  # M4 and Mt finger width (um)
CASCODE_FINGERS = 3    # M4's two and Mt
# The strips of the 14 mA path take their Via2 at V2.b's 0.22 um. A strip holds one row, and the
# 0.29 um of V2.b1 binds only arrays of more than three rows and three columns.
ROW_SPACE = 0.22
CIN = COUT = 57.7  # MIM sides (um)
CF = CBYP = 36.5
CDAMP = 5.8

# TRANSISTOR COLUMNS
# The input column holds a dummy, one run of M1's 14 fingers, M3's two and M1's other 14, and a dummy.
# The cascode column holds a dummy, M2's 28 fingers and a dummy, above M4. Neighbours share a guard
# ring row, but M4 has a ring of its own, since its narrower fingers put the ring's contacts elsewhere.
# M4's device holds Mt as its third finger, whose drain strip is bias.
column_gap = 2.22
# Metal3 bar slots across a device's strips. In the cascode column the x bars are narrower, to keep
# them 1 um from the d bars.
BARS = {"input": [(1.24, 4.04), (4.64, 6.44), (7.04, 10.84), (11.44, 13.04)],
        "cascode": [(1.24, 3.04), (3.64, 7.24), (7.84, 9.64), (10.24, 13.04)],
        "mirror": [(1.24, 3.34), (3.94, 6.04), (6.64, 8.74), (9.34, 11.04)]}
Y_STRIP = HALF + MIRROR // 2  # M3's drain strip in the input run


def column(x, y, parts):
    devices = []
    for ws, ng, gaps in parts:
        device = Transistor("rfnmos", ws, ng, x, y, gaps)
        devices.append(device)
        y += device.height - 0.38
    return devices


left_column = column(0.0, 0.0, [(FINGER, 1, ()), (FINGER, 2 * HALF + MIRROR, (HALF, HALF + MIRROR)),
                                 (FINGER, 1, ())])
mirror_right = Transistor("rfnmos", MIRROR_CASCODE, CASCODE_FINGERS, left_column[0].width + column_gap, 0.0)
right_column = column(mirror_right.x, mirror_right.height + 0.4,
                      [(FINGER, 1, ()), (FINGER, 2 * HALF, ()), (FINGER, 1, ())])
run, cascode = left_column[1], right_column[1]
run.bars, cascode.bars, mirror_right.bars = BARS["input"], BARS["cascode"], BARS["mirror"]
column_top = max(devices[-1].y + devices[-1].height for devices in (left_column, right_column))
right_edge = max(device.x + device.width for device in right_column + [mirror_right])


def slot(device, index):
    return device.x + device.bars[index][0], device.x + device.bars[index][1]


def local_span(device):
    return device.y + 0.95, device.y + device.height - 0.95


def bar(x1, x2, levels):
    """Metal on each level over its own y spans, with cuts wherever neighbouring levels overlap."""
    names = list(levels)
    for metal in names:
        for y1, y2 in levels[metal]:
            rect(metal, x1, y1, x2, y2)
    for below, above in zip(names, names[1:]):
        cut = CUTS[below, above]
        size, _, enclosure = CUT_RULES[cut]
        for a1, a2 in levels[below]:
            for b1, b2 in levels[above]:
                if min(a2, b2) - max(a1, b1) >= size + 2 * enclosure:
                    cuts(cut, x1, max(a1, b1), x2, min(a2, b2))


for column_devices in (left_column, right_column):
    for dummy in (column_devices[0], column_devices[-1]):
        dummy.short_all()

# vss AND d BUSES
vss_bus = (-4.0, -1.5)
d_bus = (column_top + 1.0, column_top + 3.0)

# y ROW
# M3's drain strip is tapped by Metal3 islands in the x slots, joined on Metal4 and led into the gap,
# so the x bars of the input column lose Metal3 and Metal4 there and keep Metal5 and TopMetal1.
strip_y = run.strip(Y_STRIP)
island = (strip_y[1], strip_y[3])
y_row = (island[0] - 0.5, island[1] + 0.5)
y_clear = (y_row[0] - 0.25, y_row[1] + 0.25)
y_pad = (left_column[0].width + 0.2, left_column[0].width + 1.2)
x_span = local_span(run)

# INPUT COLUMN: vss in slots 0 and 2, x in slots 1 and 3
for index in (0, 2):
    x1, x2 = slot(run, index)
    full = [(vss_bus[0], column_top)]
    metal4 = [(vss_bus[0], y_clear[0]), (y_clear[1], column_top)] if index == 2 else full
    bar(x1, x2, {"Metal3": full, "Metal4": metal4, "Metal5": full})
    run.tap_strips(0, x1, x2, space=ROW_SPACE)
    for device in left_column:
        for y1, y2 in device.ring_rows():
            cuts("Via1", x1, y1, x2, y2, inset_x=0.05, inset_y=0.01)
            rect("Metal2", x1, y1, x2, y2)
            cuts("Via2", x1, y1, x2, y2, inset_x=0.05, inset_y=0.005)
vss_plate = (slot(run, 0)[0], vss_bus[0], slot(run, 2)[1], x_span[0] - 0.29)
stack("Metal3", "Metal5", *vss_plate)

for index in (1, 3):
    x1, x2 = slot(run, index)
    bar(x1, x2, {"Metal3": [(x_span[0], island[0] - 0.25), (island[1] + 0.25, x_span[1])],
                 "Metal4": [(x_span[0], y_clear[0]), (y_clear[1], x_span[1])],
                 "Metal5": [x_span], "TopMetal1": [x_span]})
    run.tap_strips(1, x1, x2, skip=(Y_STRIP,), space=ROW_SPACE)
    rect("Metal3", x1, island[0], x2, island[1])
    run.tap_strip(Y_STRIP, x1, x2)
    cuts("Via3", x1, island[0], x2, island[1], inset_y=0.005)
rect("Metal4", slot(run, 1)[0], y_row[0], y_pad[1], y_row[1])

# CASCODE COLUMN: x in slots 0 and 2, d in slots 1 and 3 over M2; y and bias in the same slots over M4
x_span_right = local_span(cascode)
for index in (0, 2):
    x1, x2 = slot(cascode, index)
    bar(x1, x2, {"Metal3": [x_span_right], "Metal4": [x_span_right], "Metal5": [x_span_right],
                 "TopMetal1": [x_span_right]})
    cascode.tap_strips(0, x1, x2, space=ROW_SPACE)
d_plate = (slot(cascode, 1)[0], x_span_right[1] + 1.0, slot(cascode, 3)[1], d_bus[1])
for index in (1, 3):
    x1, x2 = slot(cascode, index)
    bar(x1, x2, {"Metal3": [(x_span_right[0], d_bus[1])], "Metal4": [(x_span_right[0], d_bus[1])],
                 "Metal5": [(x_span_right[0], d_bus[1])]})
    cascode.tap_strips(1, x1, x2, space=ROW_SPACE)
stack("Metal3", "Metal5", *d_plate)

# CASCODE NODE x
# A stacked plate in the gap joins slot 3 of the input column to slot 0 of the cascode column. In each
# column a TopMetal1 plate the column's height joins the x bars across the vss or d bar between them.
# Two links left the far bar a few millivolts above the near one, and the strips between them
# carried the difference, which the narrow x bars can no longer take.
gap_span = (max(x_span[0], x_span_right[0]), min(x_span[1], x_span_right[1]))
gap = (slot(run, 3)[1], slot(cascode, 0)[0])
rect("TopMetal1", gap[0], gap_span[0], gap[1], gap_span[1])
rect("TopMetal1", slot(run, 1)[0], x_span[0], slot(run, 3)[1], x_span[1])
rect("TopMetal1", slot(cascode, 0)[0], x_span_right[0], slot(cascode, 2)[1], x_span_right[1])

# MIRROR NODES y, ref AND bias
# y drops from its Metal4 row to Metal2 in the gap and runs down to M4's source bars. M4's drain
# bar runs down on Metal3 to the ref track, and Mt's to the bias track.
y_line = (y_pad[0] + 0.1, y_pad[1] - 0.1)
mirror_span = local_span(mirror_right)
rect("Metal3", y_pad[0], y_row[0], y_pad[1], y_row[1])
cuts("Via3", y_pad[0], y_row[0], y_pad[1], y_row[1])
cuts("Via2", y_line[0], y_row[0], y_line[1], y_row[1])
rect("Metal2", y_line[0], mirror_span[0], y_line[1], y_row[1])
rect("Metal3", y_line[0], mirror_span[0], slot(mirror_right, 0)[1], mirror_span[1])
cuts("Via2", y_line[0], mirror_span[0], y_line[1], mirror_span[1])
for index in (0, 2):
    x1, x2 = slot(mirror_right, index)
    rect("Metal3", x1, mirror_span[0], x2, mirror_span[1])
    mirror_right.tap_strips(0, x1, x2)
    cuts("Via3", x1, mirror_span[0], x2, mirror_span[1])
rect("Metal4", slot(mirror_right, 0)[0], mirror_span[0], slot(mirror_right, 2)[1], mirror_span[1])
ref_stub, bias_stub = slot(mirror_right, 1), slot(mirror_right, 3)
mirror_right.tap_strip(1, *ref_stub)
mirror_right.tap_strip(3, *bias_stub)

# GATES
# Each gate ring side carries a column of Via1 under a Metal2 plate out to its bus. The input run's
# ring is cut into M1's lower part, M3 and M1's upper part.
bias_bus = (-3.4, -2.4)
g_bus = (-1.8, -0.8)
vcas_bus = (right_edge + 0.6, right_edge + 1.6)
gap_low = run.edge + 1.725 + 0.52 * (HALF - 1) + 0.195
gap_high = gap_low + 0.52 * MIRROR
spans = (((1.34, gap_low - 0.14), g_bus), ((gap_low + 0.12, gap_high - 0.12), bias_bus),
         ((gap_high + 0.14, run.height - 1.34), g_bus))
for span, bus in spans:
    jog = run.gate_tap("left", bus[0], span)
    cuts("Via2", bus[0], jog[0], bus[1], jog[1])
for device in (mirror_right, cascode):
    jog = device.gate_tap("right", vcas_bus[1])
    cuts("Via2", vcas_bus[0], jog[0], vcas_bus[1], jog[1])

# BULK
# The right column's guard rings reach vss through Metal1 across the gap beside each dummy and M4.
for device in (mirror_right, right_column[0], right_column[-1]):
    rect("Metal1", left_column[0].width - 0.35, device.y + 0.5,
         device.x + 0.35, device.y + device.height - 0.5)

# SWITCH ROW AND CHANNEL
# Every net of the switches runs on its own Metal4 track; each terminal rises to it on Metal3.
TRACKS = ["g", "bias", "bias_mid", "vcas", "top", "iref", "ref", "ref_mid", "sleep", "sleep_n", "precharge", "precharge_n",
          "vdd"]
track = {net: (-4.6 - 1.4 * n - 0.8, -4.6 - 1.4 * n) for n, net in enumerate(TRACKS)}
track["vss"] = vss_bus
row_top = track[TRACKS[-1]][0] - 1.0

SWITCHES = [  # kind, finger width, fingers, gate length, source strips, drain strips, gate, bulk
    ("rfnmos", 2, 1, 0.13, "vss", "g", "sleep", "vss"),                  # Mcg, g clamp
    ("rfnmos", 5, 2, 0.13, "bias_mid", "bias", "precharge", "vss"),      # Mbn, Rbias1 short
    ("rfpmos", 5, 4, 0.13, "bias_mid", "bias", "precharge_n", "vdd"),    # Mbp
    ("rfnmos", 5, 12, 0.13, "ref_mid", "iref", "sleep_n", "vss"),        # Mrn1, reference switch
    ("rfnmos", 5, 12, 0.13, "ref", "ref_mid", "sleep_n", "vss"),         # Mrn2
    ("rfpmos", 8, 25, 0.26, "ref", "iref", "sleep", "vdd"),              # Mrp
    ("rfnmos", 1, 1, 0.13, "vss", "sleep", "sleep_n", "vss"),            # Msn, sleep inverter
    ("rfpmos", 2, 1, 0.13, "vdd", "sleep", "sleep_n", "vdd"),            # Msp
    ("rfnmos", 1, 1, 0.13, "vss", "precharge_n", "precharge", "vss"),    # Mpn, precharge inverter
    ("rfpmos", 2, 1, 0.13, "vdd", "precharge_n", "precharge", "vdd"),    # Mpp
    ("rfnmos", 2, 1, 0.13, "vss", "vcas", "sleep", "vss"),               # Mcv, vcas clamp
    ("rfpmos", 5, 8, 0.13, "vdd", "top", "sleep", "vdd"),                # Mdp, replica supply switch
]
stubs = []


def track_stub(tracks, found, net, x1, y1, x2):
    """A Metal3 stub from y1 to the net's track, with Via3 there."""
    low, high = tracks[net]
    rect("Metal3", x1, min(y1, low), x2, max(y1, high))
    cuts("Via3", x1, low, x2, high)
    found.append((net, x1, x2))


def rise(net, x1, y1, x2):
    track_stub(track, stubs, net, x1, y1, x2)


replica_x = vcas_bus[1] + 3.3
replica_bias = (replica_x - 2.9, replica_x - 1.9)
replica_top = (replica_x - 1.5, replica_x - 0.5)
REPLICA_ROW = [(3.0, 2), (FINGER, 2), (1.05, 1), (10.0, 2)]  # Mr, Mrc, Mc, Me
row_end = replica_x + sum(outline("rfnmos", ws, ng)[1] + 0.5 for ws, ng in REPLICA_ROW) - 0.5
me_gate = (row_end + 0.3, row_end + 0.8)
mrc_x = replica_x + outline("rfnmos", *REPLICA_ROW[0])[1] + 0.5
mrc_gate = (mrc_x + 9.0, mrc_x + 9.5)
RS_X = -10.0  # Rs, left of the Rbias group
rs_stub = (RS_X + 0.02, RS_X + 0.48)
RBIAS_X = -6.0
mid_stub = (RBIAS_X + 0.02, RBIAS_X + 0.48)
reserved = [bias_bus, g_bus, vcas_bus, replica_bias, replica_top, ref_stub, bias_stub, rs_stub, mid_stub,
            me_gate, mrc_gate]


def clear(ranges):
    return all(b + 0.7 <= r[0] or a >= r[1] + 0.7 for a, b in ranges for r in reserved)


x = -12.0
for kind, ws, ng, length, source, drain, gate, bulk in SWITCHES:
    _, _, height, (left, right) = outline(kind, ws, ng, length)
    reach = min(2.0, (ws - 0.1 - 0.3) / 2)
    while not clear([(x + a, x + b) for a, b in ((-0.9, -0.4), (left, left + reach),
                                                  (right - reach, right + 0.75))]):
        x += 0.5
    device = Transistor(kind, ws, ng, x, row_top - height, l=length)
    for parity, net, (x1, x2) in ((0, source, (device.left, device.left + reach)),
                                  (1, drain, (device.right - reach, device.right))):
        device.tap_strips(parity, x1, x2)
        rise(net, x1, device.strip(0)[1] - 0.05, x2)
    jog = device.gate_tap("left", x - 0.9)
    cuts("Via2", x - 0.9, jog[0], x - 0.4, jog[1], inset_x=0.15, inset_y=0.005)
    rise(gate, x - 0.9, jog[0], x - 0.4)
    ring = device.ring_rows()[1]
    tap = (device.right + 0.25, device.right + 0.75)
    cuts("Via1", tap[0], ring[0], tap[1], ring[1], inset_x=0.155, inset_y=0.065)
    rect("Metal2", tap[0], ring[0], tap[1], ring[1])
    cuts("Via2", tap[0], ring[0], tap[1], ring[1], inset_x=0.155, inset_y=0.065)
    rise(bulk, tap[0], ring[0], tap[1])
    x += device.width + 2.0
rise("ref", ref_stub[0], mirror_span[1], ref_stub[1])
rise("bias", bias_stub[0], mirror_span[1], bias_stub[1])

# BIAS RESISTOR
# Rbias1 and Rbias2 stand end to end left of the buses, between dummies their joint length. Rbias1's
# lower head jogs on Metal2 to the bias bus and Rbias2's upper head to the g bus. The heads between
# them are joined on Metal1 and drop to the bias_mid track on Metal3.
RBIAS_Y = 16.0
RBIAS1, RBIAS2 = 2.8, 0.6  # lengths (um)
rbias2_y = RBIAS_Y + RBIAS1 + 1.2
dummy_resistor(0.5, rbias2_y + RBIAS2 - RBIAS_Y, RBIAS_X - 1.5, RBIAS_Y)
dummy_resistor(0.5, rbias2_y + RBIAS2 - RBIAS_Y, RBIAS_X + 1.5, RBIAS_Y)
rbias1 = Resistor(0.5, RBIAS1, RBIAS_X, RBIAS_Y)
rbias2 = Resistor(0.5, RBIAS2, RBIAS_X, rbias2_y)
jog = rbias1.jog("bottom", bias_bus[1])
cuts("Via2", bias_bus[0], jog[0], bias_bus[1], jog[1], inset_y=0.055)
jog = rbias2.jog("top", g_bus[1])
cuts("Via2", g_bus[0], jog[0], g_bus[1], jog[1], inset_y=0.055)
mid = (rbias1.head("top")[1], rbias2.head("bottom")[3])
stack("Metal1", "Metal3", mid_stub[0], mid[0], mid_stub[1], mid[1])
rise("bias_mid", mid_stub[0], mid[1], mid_stub[1])

# DRAIN SHIFT RESISTOR
# Rs stands left of Rbias. Its lower head drops to the ref track on Metal3, and its upper head
# jogs on Metal2 to the bias bus. An rsil head is too short for Via1, so each head gets a pad.
RS_LENGTH = 26.0
RS_Y = 0.0
rs = Resistor(0.5, RS_LENGTH, RS_X, RS_Y, kind="rsil")
low_pad = (RS_X + 0.02, RS_Y - 1.33, RS_X + 0.48, RS_Y - 0.07)
rect("Metal1", *low_pad)
for cut, metal in (("Via1", "Metal2"), ("Via2", None)):
    cuts(cut, low_pad[0], low_pad[1], low_pad[2], low_pad[1] + 0.8)
    if metal:
        rect(metal, low_pad[0], low_pad[1], low_pad[2], low_pad[1] + 0.8)
rise("ref", rs_stub[0], low_pad[1] + 0.8, rs_stub[1])
high = RS_Y + RS_LENGTH
rect("Metal1", RS_X + 0.02, high + 0.07, RS_X + 0.48, high + 1.33)
cuts("Via1", RS_X + 0.02, high + 0.53, RS_X + 0.48, high + 1.33)
rect("Metal2", RS_X + 0.02, high + 0.53, bias_bus[1], high + 1.33)
cuts("Via2", bias_bus[0], high + 0.53, bias_bus[1], high + 1.33)

# CASCODE BIAS
# The replica's NMOS stand in a row (Mr, the Mrc pair, Mc, Me) under the PMOS pair Mpd and Mpo. bias
# and top come down on stubs left of the row, Mrc's drain bar rises into the pg plate between the
# PMOS, and Mpo's drain bar comes down onto Mc's drain. Rc stands right of Me.
row = []
for ws, ng in REPLICA_ROW:
    row.append(Transistor("rfnmos", ws, ng, row[-1].x + row[-1].width + 0.5 if row else replica_x, 0.0))
mr, mrc, mc, me = row
mpd = Transistor("rfpmos", 10.0, 32, replica_x, mrc.height + 0.66, l=0.4)
mpo = Transistor("rfpmos", 10.0, 32, mpd.x + mpd.width, mpd.y, l=0.4)
rc = Resistor(5.0, 0.5, me_gate[1] + 1.2, 2.0, kind="rhigh")
rect("Metal1", mr.x + 0.03, mr.ring_rows()[0][0], me.x + me.width - 0.03, mr.ring_rows()[0][1])

# vss and r1
vss_tap = (mr.x + 1.24, mr.x + 2.44)
r1_taps = [(mr.x + 2.89, mr.x + 4.04), (mrc.x + 1.24, mrc.x + 3.84)]
mr.tap_strips(0, *vss_tap)
for y1, y2 in mr.ring_rows():
    cuts("Via1", vss_tap[0], y1, vss_tap[1], y2, inset_x=0.05, inset_y=0.01)
    rect("Metal2", vss_tap[0], y1, vss_tap[1], y2)
    cuts("Via2", vss_tap[0], y1, vss_tap[1], y2, inset_x=0.05, inset_y=0.005)
rise("vss", vss_tap[0], mr.ring_rows()[1][1] + 0.05, vss_tap[1])
r1_row = (1.0, 2.3)
for device, (x1, x2) in zip((mr, mrc), r1_taps):
    rect("Metal3", x1, local_span(device)[0], x2, local_span(device)[1])
    device.tap_strips(1 if device is mr else 0, x1, x2)
    cuts("Via3", x1, r1_row[0], x2, r1_row[1])
rect("Metal4", r1_taps[0][0], r1_row[0], r1_taps[1][1], r1_row[1])

# bias and ref
# Mr's gate is bias, from the stub left of the row. The Mrc pair's is ref, from a stub under it.
gate_row = (0.71, 0.96)
rect("Metal2", replica_bias[0], gate_row[0], mr.x + mr.width - 1.01, gate_row[1])
rect("Metal2", mrc.x + 1.01, gate_row[0], mrc.x + mrc.width - 1.01, gate_row[1])
for device in (mr, mrc):
    cuts("Via1", device.x + 1.01, gate_row[0], device.x + device.width - 1.01, gate_row[1] + 0.05,
         inset_y=0.055)
rect("Metal2", replica_bias[0], -0.5, replica_bias[1], gate_row[1])
cuts("Via2", replica_bias[0], -0.5, replica_bias[1], gate_row[1])
rise("bias", replica_bias[0], gate_row[1], replica_bias[1])
cuts("Via2", mrc_gate[0], gate_row[0], mrc_gate[1], gate_row[1], inset_y=0.005)
rise("ref", mrc_gate[0], gate_row[1], mrc_gate[1])

# pg
pg_plate = (mpd.x + 8.6, mpo.gate_side("left")[1])
pmos_span = local_span(mpd)
rect("Metal3", pg_plate[0], pmos_span[0], pg_plate[1], pmos_span[1])
mpd.tap_strips(1, *pg_plate)
pg_bar = (mrc.x + 4.44, mrc.x + 7.04)
rect("Metal3", pg_bar[0], local_span(mrc)[0], pg_bar[1], pmos_span[0] + 0.5)
mrc.tap_strips(1, *pg_bar)
for device, side in ((mpd, "right"), (mpo, "left")):
    x1, x2, _, _ = device.gate_side(side)
    x1, x2 = (x1 + 0.05, x2) if side == "right" else (x1, x2 - 0.05)
    jog = device.gate_tap(side, x2 if side == "right" else x1)
    cuts("Via2", x1, jog[0], x2, jog[1], inset_x=0.03)

# top
top_row = (pmos_span[0], pmos_span[0] + 1.5)
top_taps = [(mpd.x + 1.5, mpd.x + 4.0), (mpo.x + 3.0, mpo.x + 5.5)]
for device, (x1, x2) in zip((mpd, mpo), top_taps):
    rect("Metal3", x1, device.y + 0.3, x2, device.y + device.height - 0.3)
    device.tap_strips(0, x1, x2)
    for y1, y2 in device.ring_rows():
        cuts("Via1", x1, y1, x2, y2, inset_x=0.05, inset_y=0.01)
        rect("Metal2", x1, y1, x2, y2)
        cuts("Via2", x1, y1, x2, y2, inset_x=0.05, inset_y=0.005)
    cuts("Via3", x1, top_row[0], x2, top_row[1])
rect("Metal4", replica_top[0], top_row[0], top_taps[1][1], top_row[1])
cuts("Via3", replica_top[0], top_row[0], replica_top[1], top_row[1])
rise("top", replica_top[0], top_row[1], replica_top[1])

# vcas
# Mc's strips are under a micron long, so its drain and source bars share them side by side, each
# under 0.39 um wide to keep the narrow-line space.
vcas_tap = (mc.left - 0.08, mc.left + 0.3)
vcas_row = (pmos_span[1] - 1.5, pmos_span[1])
rect("Metal3", vcas_tap[0], gate_row[0] - 0.05, vcas_tap[1], pmos_span[1])
mpo.tap_strips(1, *vcas_tap)
mc.tap_strips(1, *vcas_tap)
rect("Metal2", mc.x + 1.01, gate_row[0], mc.x + mc.width - 1.01, gate_row[1])
cuts("Via1", mc.x + 1.01, gate_row[0], mc.x + mc.width - 1.01, gate_row[1] + 0.05, inset_y=0.055)
cuts("Via2", max(vcas_tap[0], mc.x + 1.01), gate_row[0], vcas_tap[1], gate_row[1], inset_y=0.005)
rect("Metal4", vcas_bus[0], vcas_row[0], vcas_tap[1], vcas_row[1])
cuts("Via3", vcas_bus[0], vcas_row[0], vcas_bus[1], vcas_row[1])
cuts("Via3", vcas_tap[0], vcas_row[0], vcas_tap[1], vcas_row[1])
vcas_top = vcas_row[1]

# rep and Rc
rep_tap = (mc.left + 0.52, mc.left + 0.9)
x1, y1, x2, y2 = rc.pad("top", 0.8)
rep_row = (y1 - 0.3, y2)
rect("Metal3", rep_tap[0], local_span(mc)[0], rep_tap[1], rep_row[1])
mc.tap_strips(0, *rep_tap)
cuts("Via3", rep_tap[0], rep_row[0], rep_tap[1], rep_row[1])
stack("Metal1", "Metal4", x1, rep_row[0], x2, rep_row[1])
rect("Metal4", rep_tap[0], rep_row[0], x2, rep_row[1])

# edge, Me and its gate
# Me's drain bar meets Rc's lower head on a Metal4 row under the rep row. Its source bars drop to
# the vss bus, and its gate rises from the right side of its ring to the bias track.
x1, y1, x2, y2 = rc.pad("bottom", 1.0)
edge_row = (y1, y1 + 0.8)
stack("Metal1", "Metal4", x1, edge_row[0], x2, edge_row[1])
edge_tap = (me.x + 4.9, me.x + 7.1)
rect("Metal3", edge_tap[0], edge_row[0], edge_tap[1], local_span(me)[1])
me.tap_strips(1, *edge_tap)
cuts("Via3", edge_tap[0], edge_row[0], edge_tap[1], edge_row[1])
rect("Metal4", edge_tap[0], edge_row[0], x2, edge_row[1])
for x1, x2 in ((me.x + 1.3, me.x + 3.9), (me.x + 8.1, me.x + 10.7)):
    me.tap_strips(0, x1, x2)
    rise("vss", x1, local_span(me)[1], x2)
jog = me.gate_tap("right", me_gate[1])
cuts("Via2", me_gate[0], jog[0], me_gate[1], jog[1], inset_x=0.15, inset_y=0.005)
rise("bias", me_gate[0], jog[1], me_gate[1])

cbyp = Mim(CBYP, rc.x + rc.w + 1.7, 0.0)
rect("Metal5", cbyp.x1 - 0.6, vss_bus[0], cbyp.x1 + 4.0, cbyp.y1)
cuts("Via4", cbyp.x1 - 0.6, vss_bus[0], cbyp.x1 + 4.0, vss_bus[1])
stack("Metal3", "TopMetal1", vcas_bus[0], 18.0, vcas_bus[0] + 1.72, 20.0)
rect("TopMetal1", vcas_bus[0], 18.0, cbyp.x1 + 0.5, 20.0)

# INPUT CAPACITOR
# Cin's lower plate is g and reaches the g bus on Metal5 below the Rbias group.
cin = Mim(CIN, -14.3 - CIN, -30.0)
rect("Metal5", cin.x2, 8.0, g_bus[1], 10.5)
stack("Metal3", "Metal5", g_bus[0], 8.0, g_bus[1], 10.5)

# FEEDBACK
# Rf rises from the d bus; its upper head meets Cf's upper plate on TopMetal1. Rp joins Cf's
# lower plate (fb) to the g bus.
rf, = resistor_group(4.0, 5.5, -5.2, 34.0, 1, 5.2)
x1, y1 = rf.pad("bottom", 3.07)[:2]
stack("Metal1", "Metal4", x1, d_bus[0], rf.head("bottom")[2], y1)
rect("Metal4", rf.x, d_bus[0], d_plate[0], d_bus[1])
cf = Mim(CF, -6.0 - CF, 36.0)
x1, y1, x2, y2 = rf.pad("top", 1.8)
stack("Metal1", "TopMetal1", x1, y1, x2, y2)
rect("TopMetal1", cf.x2 - 0.5, y1, x2, y2)

rp, = resistor_group(4.0, 0.5, -20.4, 31.0, 1, 5.2)
x1, y1, x2, y2 = rp.pad("top", 2.2)
stack("Metal1", "Metal5", x1, y1, x2, y2)
rect("Metal5", x1, y2, x2, cf.y1)
jog = rp.jog("bottom", g_bus[1])
cuts("Via2", g_bus[0], jog[0], g_bus[1], jog[1], inset_y=0.055)
g_top = jog[1] + 0.1

# OUTPUT CAPACITOR
# Cout's upper plate is d, reached from the d bus by a stack under its lower edge.
cout = Mim(COUT, 8.0, 40.0)
rect("Metal4", 18.0, d_bus[0], 28.0, 36.0)
stack("Metal4", "TopMetal1", 18.0, 33.0, 28.0, 36.0)
rect("TopMetal1", 18.0, 33.0, 28.0, cout.y1 + 0.5)

# OUTPUT SHUNT
# Rsh stands right of Cout; its lower head reaches Cbyp's lower plate (vss), its upper head Cout's (out).
rsh, = resistor_group(0.5, 3.6, max(cout.x2 + 3.3, cbyp.x1 + 0.6), cout.y1 + 0.5, 1, 1.5)
x1, y1, x2, y2 = rsh.pad("bottom", 2.07)
stack("Metal1", "Metal5", x1, y1, x2, y1 + 1.0)
rect("Metal5", x1, cbyp.y2 + 0.3, x2, y1 + 1.0)
x1, y1, x2, y2 = rsh.pad("top", 2.0)
stack("Metal1", "Metal5", x1, y1 + 0.5, x2, y2)
rect("Metal5", cout.x2, y1 + 0.5, x2, y2)

# OUTPUT DAMPER
# Rdamp and Cdamp stand right of Cout at its top, Cdamp above Rdamp, which leaves the room above Cbyp
# to the band switches. Rdamp's lower head reaches Cout's lower plate (out) on Metal5, its upper head
# Cdamp's top plate on TopMetal1. Cdamp's lower plate meets the tie ring above it.
rdamp, = resistor_group(4.0, 0.5, cout.x2 + 1.2, cout.y2 - 9.7, 1, 5.2)
cdamp = Mim(CDAMP, rdamp.x + rdamp.w / 2 - CDAMP / 2, cout.y2 - CDAMP)
x1, y1, x2, y2 = rdamp.pad("bottom", 2.0)
stack("Metal1", "Metal5", x1, y1, x2, y1 + 1.0)
rect("Metal5", cout.x2, y1, x2, y1 + 1.0)
x1, y1, x2, y2 = rdamp.pad("top", 2.0)
stack("Metal1", "TopMetal1", x1, y2 - 2.0, x2, y2)
rect("TopMetal1", x1, y2 - 2.0, x2, cdamp.y1 + 1.0)

# BAND SWITCHES
# Csd stands right of the damper with its top edge at Cout's, and its top plate (d_hi) reaches the
# core's right edge on TopMetal1. Msd stands between Cbyp and Csd: its source bars fall on Metal5
# onto Cbyp's lower plate (vss) and its drain bar rises onto Csd's lower plate (sw), so that sw has
# no wire of its own and the RF path from d_hi to vss is a few um long.
# The wiring on sw detunes the low setting (design notes, "Msd's strips on sw"), so Msd's strips
# are Metal1 alone and narrowed, tapped by Via1 under bars of Metal2 to Metal5 over 0.8 um at each
# bar's middle. Rhold stands in the strip right of Cbyp, between Csd's lower plate and the ring.
CSD = 44.7
MSD_FINGERS = 20
MSD_BARS = {"vss": [(1.24, 3.64), (8.64, 11.04)], "sw": [(5.34, 6.94)]}
csd = Mim(CSD, rdamp.x + rdamp.w + 6.2, cout.y2 - CSD)
msd = [Transistor("rfnmos", 10.0, MSD_FINGERS, rsh.x + 2.85, cbyp.y2 + 1.3, met2=False, narrow=True)]
for half in msd:
    full = (half.y + 0.03, half.y + half.height - 0.03)
    for a, b in MSD_BARS["vss"]:
        x1, x2 = half.x + a, half.x + b
        bar(x1, x2, {"Metal2": [full], "Metal3": [full], "Metal4": [full], "Metal5": [(cbyp.y2, full[1])]})
        half.tap_strips(0, (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4)
        for y1, y2 in half.ring_rows():
            cuts("Via1", x1, y1, x2, y2, inset_x=0.05, inset_y=0.01)
    for a, b in MSD_BARS["sw"]:
        x1, x2 = half.x + a, half.x + b
        low, high = local_span(half)
        bar(x1, x2, {"Metal2": [(low, high)], "Metal3": [(low, high)], "Metal4": [(low, high)],
                     "Metal5": [(low, csd.y1)]})
        half.tap_strips(1, (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4)
# band_on reaches the gate ring from the left
band_on_riser = (msd[0].x - 0.4, msd[0].x - 0.1)
msd_gate = msd[0].gate_tap("left", band_on_riser[0])

rhold = Resistor(0.5, 19.4, csd.x2 - 2.0, csd.y1 - 21.4)
dummy_resistor(0.5, 19.4, rhold.x - 1.5, rhold.y)
dummy_resistor(0.5, 19.4, rhold.x + 1.5, rhold.y)
x1, y1, x2, y2 = rhold.pad("top", 1.5)
stack("Metal1", "Metal5", x1, y1, x2, y2)

# SECOND FEEDBACK LEG AND DRIVERS
# Rf2 stands on Rf's upper pad in the gap between Cf and Cout, with its lower head's pad on Rf's
# (rf_mid), and Mfb above it. Mfb's outer strips (rf2) take a bar down to Rf2's upper head, and its
# middle strip (d) a bar stacked to TopMetal1 that reaches Cout's upper plate. The two inverters stand
# above Mfb in two rows with Metal4 tracks between them, as in the switch row: the first row's
# sources rise and the second's fall to the vss and vdd tracks between the rows. band comes in at the
# top edge, band_n falls to Mfb's gate, and vdd and band_on run down the gap's right side and along
# Cout's foot, to vdd's riser from its track beside Cbyp and to Msd's gate.
RF2_LENGTH = 9.45
rf2, = resistor_group(1.0, RF2_LENGTH, rf.x - 2.5, rf.y + rf.l + 5.0, 1, 2.0)
rf_pad_top = rf.head("top")[3] + 1.8
rf2.pad("bottom", rf2.head("bottom")[1] - rf_pad_top + 0.2)
mfb = Transistor("rfpmos", 5.0, 2, rf2.x - 2.0, rf2.y + RF2_LENGTH + 2.0, met2=False, narrow=True)
rf2_bar = (mfb.x + 1.52, mfb.x + 3.12)
d_bar = (mfb.x + 4.77, mfb.x + 6.32)
mfb_span = local_span(mfb)
x1, y1, x2, y2 = rf2.head("top")
rf2.jog("top", x2)
rect("Metal2", rf2_bar[0], y1, rf2_bar[1], mfb_span[1])
mfb.tap_strips(0, sum(rf2_bar) / 2 - 0.4, sum(rf2_bar) / 2 + 0.4)
rect("Metal2", d_bar[0], mfb_span[0], d_bar[1], mfb_span[1])
mfb.tap_strips(1, sum(d_bar) / 2 - 0.4, sum(d_bar) / 2 + 0.4)
d_stack = (d_bar[0] - 0.07, mfb.y + 1.3, d_bar[1] + 0.08, mfb.y + 3.1)
stack("Metal2", "TopMetal1", *d_stack)
rect("TopMetal1", d_stack[0], d_stack[1], cout.x1 + 1.0, d_stack[3])

# Local tracks of the drivers, bottom to top, and the risers at the gap's sides
y0 = mfb.y + mfb.height + 1.8
gap_track = {"band": (y0, y0 + 0.8), "band_n_low": (y0 + 1.4, y0 + 2.2),
             "vss": (y0 + 8.1, y0 + 8.9), "vdd": (y0 + 9.5, y0 + 10.3),
             "band_n_high": (y0 + 16.2, y0 + 17.0), "band_on": (y0 + 17.6, y0 + 18.4)}
gap_stubs = []


def gap_rise(name, x1, y, x2):
    track_stub(gap_track, gap_stubs, name, x1, y, x2)


DRIVER_X = mfb.x - 0.1
for row, y in enumerate((y0 + 3.2, y0 + 11.3)):
    mp = Transistor("rfpmos", 1.0, 1, DRIVER_X + 2.78 + 1.2, y)
    mn = Transistor("rfnmos", 0.5, 1, DRIVER_X, y + 0.28)
    # Row 0: band to band_n, drains on strip 0 down, sources on strip 1 up, bulk on the upper ring row.
    # Row 1: band_n to band_on, sources on strip 0 down, drains on strip 1 up, bulk on the lower ring row.
    source, drain = (1, 0) if row == 0 else (0, 1)
    output, gate_net = ("band_n_low", "band") if row == 0 else ("band_on", "band_n_high")
    for device, supply, (a, b) in ((mn, "vss", (0.0, 0.4)), (mp, "vdd", (0.2, 0.7))):
        x1, x2 = device.left + a, device.left + b
        for index, name in ((source, supply), (drain, output)):
            device.tap_strip(index, x1, x2)
            _, s1, _, s2 = device.strip(index)
            gap_rise(name, x1, s2 if index == 0 else s1, x2)  # strip 0 leaves downward, strip 1 upward
            if device is mn:  # the 0.5 um strips fall short of M2.d's area, so they run on over the free side
                rect("Metal2", device.x + 0.5, s1, device.right, s2)
        ring_y = device.ring_rows()[1 if row == 0 else 0]
        cuts("Via1", x1, ring_y[0], x2, ring_y[1], inset_x=0.05, inset_y=0.01)
        rect("Metal2", x1 - 0.1, ring_y[0], x2 + 0.1, ring_y[1])
        cuts("Via2", x1, ring_y[0], x2, ring_y[1], inset_x=0.05, inset_y=0.005)
    plate = mn.gate_tap("right", mp.gate_side("left")[1] - 0.05)
    mp.gate_tap("left", mn.gate_side("right")[0] + 0.05)
    gx = (mn.x + mn.width + 0.25, mp.x - 0.25)
    cuts("Via2", gx[0], plate[0], gx[1], plate[1], inset_x=0.1)
    gap_rise(gate_net, gx[0], plate[1] if row == 0 else plate[0], gx[1])

# Risers: vss up to the ring (finished beside it), band up to its pin, band_n down to Mfb's gate,
# band_on and vdd down to Cout's foot.
gap_vss = (DRIVER_X - 2.7, DRIVER_X - 2.3)
gap_band = (DRIVER_X - 1.9, DRIVER_X - 1.5)
gap_band_n = (DRIVER_X - 1.1, DRIVER_X - 0.7)
gap_band_on = (mfb.x + 8.2, mfb.x + 8.6)
gap_vdd = (mfb.x + 9.1, mfb.x + 9.5)
foot_vdd = (cbyp.y2 - 0.9, cbyp.y2 - 0.5)            # vdd along Cout's foot, Metal3
foot_band_on = (cbyp.y2 - 0.1, cbyp.y2 + 0.2)         # band_on along Cout's foot, Metal2
gap_rise("vss", gap_vss[0], cout.y2, gap_vss[1])
band_pin = (gap_band[0] - 0.1, cout.y2 - 2.7, gap_band[0] + 1.6, cout.y2 - 1.0)
gap_rise("band", gap_band[0], band_pin[1] + 0.5, gap_band[1])
stack("Metal3", "TopMetal1", *band_pin)
jog = mfb.gate_tap("left", gap_band_n[0])
cuts("Via2", gap_band_n[0], jog[0], gap_band_n[1], jog[1], inset_y=0.005)
gap_rise("band_n_low", gap_band_n[0], jog[0], gap_band_n[1])
gap_rise("band_n_high", gap_band_n[0], jog[0], gap_band_n[1])
gap_rise("band_on", gap_band_on[0], foot_band_on[0], gap_band_on[1])
gap_rise("vdd", gap_vdd[0], foot_vdd[0], gap_vdd[1])
for name in gap_track:
    x1 = min(a for net, a, _ in gap_stubs if net == name)
    x2 = max(b for net, _, b in gap_stubs if net == name)
    rect("Metal4", x1, gap_track[name][0], x2, gap_track[name][1])
# Mfb's well to vdd from its upper ring row
ring_y = mfb.ring_rows()[1]
x1 = mfb.x + mfb.width - 1.3
cuts("Via1", x1, ring_y[0], x1 + 0.8, ring_y[1], inset_x=0.05, inset_y=0.065)
rect("Metal2", x1, ring_y[0], gap_vdd[1], ring_y[1])
cuts("Via2", gap_vdd[0], ring_y[0], gap_vdd[1], ring_y[1], inset_x=0.05, inset_y=0.065)
# Along Cout's foot: vdd on Metal3 to its riser beside Cbyp, band_on on Metal2 to Msd's gate
vdd_riser = (rdamp.x + rdamp.w + 3.7, rdamp.x + rdamp.w + 4.1)
rect("Metal3", gap_vdd[0], foot_vdd[0], vdd_riser[1], foot_vdd[1])
rise("vdd", vdd_riser[0], foot_vdd[1], vdd_riser[1])
cuts("Via2", gap_band_on[0], foot_band_on[0], gap_band_on[1], foot_band_on[1], inset_x=0.1, inset_y=0.05)
rect("Metal2", gap_band_on[0], foot_band_on[0], band_on_riser[1], foot_band_on[1])
rect("Metal2", band_on_riser[0], foot_band_on[0], band_on_riser[1], msd_gate[0] + 0.5)

# BUSES AND TRACKS
for net, bus, upper in (("g", g_bus, g_top), ("bias", bias_bus, column_top - 0.5), ("vcas", vcas_bus, vcas_top)):
    rect("Metal3", bus[0], track[net][0], bus[1], upper)
    cuts("Via3", bus[0], track[net][0], bus[1], track[net][1])
    stubs.append((net, *bus))
stubs.append(("vss", bias_bus[0], cbyp.x1 + 4.0))
for net in track:
    x1 = min(a for name, a, _ in stubs if name == net)
    x2 = max(b for name, _, b in stubs if name == net)
    rect("Metal4", x1, track[net][0], x2, track[net][1])

# SUBSTRATE TIE RING
# One closed ring of taps under Metal1 to Metal5, with a via stack at least every RING_PITCH. The vss
# bus reaches its right side on Metal4 and the vss plate its bottom side on Metal5.
RING_PITCH = 8.0
box = top.dbbox()
outer = pya.DBox(box.left - 3.0, box.bottom - 3.0, box.right + 3.0, box.top + 3.0)


def ring(layer, grow):
    shape = (pya.Region(outer.enlarged(grow, grow).to_itype(layout.dbu))
             - pya.Region(outer.enlarged(-1.0 - grow, -1.0 - grow).to_itype(layout.dbu)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)


ring("Activ", 0.0)
ring("pSD", 0.03)
for metal in METALS[:5]:
    ring(metal, 0.0)
sides = [(outer.left, outer.bottom, outer.right, outer.bottom + 1.0),
         (outer.left, outer.top - 1.0, outer.right, outer.top),
         (outer.left, outer.bottom + 1.25, outer.left + 1.0, outer.top - 1.25),
         (outer.right - 1.0, outer.bottom + 1.25, outer.right, outer.top - 1.25)]
for side in sides:
    cuts("Cont", *side)
for x1, y1, x2, y2 in sides[:2] + [(outer.left, outer.bottom, outer.left + 1.0, outer.top),
                                   (outer.right - 1.0, outer.bottom, outer.right, outer.top)]:
    along = max(x2 - x1, y2 - y1) - 1.5
    count = int(math.ceil(along / RING_PITCH)) + 1
    for n in range(count):
        step = round(along * n / (count - 1), 1)
        if x2 - x1 > y2 - y1:
            block = (x1 + step, y1, x1 + step + 1.5, y2)
        else:
            block = (x1, y1 + step, x2, y1 + step + 1.5)
        for below, above in zip(METALS[:4], METALS[1:5]):
            cuts(CUTS[below, above], *block)
rect("Metal4", cbyp.x1 + 4.0, vss_bus[0], outer.right - 0.5, vss_bus[1])
rect("Metal5", cdamp.x1 + 1.0, cdamp.y2, cdamp.x2 - 1.0, outer.top - 0.5)
# Msd's return: Cbyp's lower plate meets the right side on Metal5 under Rhold, whose lower head
# meets it on Metal1. The drivers' vss riser meets the top side.
rect("Metal5", cbyp.x2, cbyp.y1 + 0.5, outer.right - 0.5, rhold.y - 3.5)
rect("Metal1", rhold.x + 0.02, rhold.y - 0.43, outer.right - 0.5, rhold.y - 0.13)
rect("Metal3", gap_vss[0], cout.y2, gap_vss[1], outer.top - 0.5)
middle = (vss_plate[0] + vss_plate[2]) / 2
rect("Metal5", middle - 1.5, outer.bottom + 0.5, middle + 1.5, vss_plate[1] + 0.5)

# PORTS
label("in", "TopMetal1", cin.x1 + 1.0, cin.y1 + 1.0)
label("g", "Metal3", sum(g_bus) / 2, 1.0)
label("d", "Metal5", (d_plate[0] + d_plate[2]) / 2, (d_plate[1] + d_plate[3]) / 2)
label("vss", "Metal5", (vss_plate[0] + vss_plate[2]) / 2, (vss_plate[1] + vss_plate[3]) / 2)
label("fb", "Metal5", cf.x1 + 1.0, cf.y2)
label("out", "Metal5", cout.x1 + 1.0, cout.y2 + 0.3)
# d_hi and band cross the ring on TopMetal1 to the core's edge: d_hi from Csd's top plate on the
# right side, band from its stack in the gap between Cf and Cout on the top side.
d_hi_pin = (csd.x2 - 1.0, (csd.y1 + csd.y2) / 2 - 2.5, outer.right, (csd.y1 + csd.y2) / 2 + 2.5)
rect("TopMetal1", *d_hi_pin)
label("d_hi", "TopMetal1", outer.right - 0.5, (d_hi_pin[1] + d_hi_pin[3]) / 2)
rect("TopMetal1", band_pin[0], band_pin[1], band_pin[2], outer.top)
label("band", "TopMetal1", (band_pin[0] + band_pin[2]) / 2, outer.top - 0.5)
for net in ("vdd", "iref", "sleep_n", "precharge"):
    x1 = min(a for name, a, _ in stubs if name == net)
    label(net, "Metal4", x1 + 0.2, sum(track[net]) / 2)

layout.write(out)
