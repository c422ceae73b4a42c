# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/babuwb_core.py -rd out=GDS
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
             "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42)}  # size, space, enclosure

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


def cuts(cut, x1, y1, x2, y2, inset_x=None, inset_y=None):
    """Fill a box with cuts of one kind, inset by the metal enclosure."""
    size, space, enclosure = CUT_RULES[cut]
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


def outline(kind, ws, ng):
    """The PCell's NWell margin, width, height, and the x range of its strips, from its origin."""
    edge = 0.0 if kind == "rfnmos" else 0.28
    return edge, ws + 2.28 + 2 * edge, 3.32 + 0.52 * (ng - 1) + 2 * edge, (1.19 + edge, 1.09 + edge + ws)


class Transistor:
    """An RF MOS PCell with gate ring and guard ring; strips run along x and alternate source and drain."""

    def __init__(self, kind, ws, ng, x, y):
        self.x, self.y, self.ws, self.ng = x, y, ws, ng
        pcell(kind, x, y, w=f"{ws * ng:g}u", ws=f"{ws:g}u", l="0.13u", ng=ng,
              cnt_rows=1, Met2Cont="Yes", gat_ring="Yes", guard_ring="Yes")
        self.edge, self.width, self.height, (left, right) = outline(kind, ws, ng)
        self.left, self.right = x + left, x + right

    def strip(self, index):
        bottom = self.y + 1.30 + self.edge + 0.52 * index
        return self.left, bottom, self.right, bottom + 0.2

    def strips(self, parity):
        return [self.strip(index) for index in range(self.ng + 1) if index % 2 == parity]

    def tap_strips(self, parity, x1, x2):
        """Via2 from the source (parity 0) or drain (1) strips to a Metal3 bar over x1..x2."""
        for _, bottom, _, top_edge in self.strips(parity):
            cuts("Via2", max(x1, self.left), bottom, min(x2, self.right), top_edge, inset_x=0.05, inset_y=0.005)

    def gate_side(self, side):
        """x range of the gate ring's left or right side, and the y range along it."""
        inner = 0.71 + self.edge
        x1 = self.x + inner if side == "left" else self.x + self.width - inner - 0.3
        return x1, x1 + 0.3, self.y + inner + 0.3, self.y + self.height - inner - 0.3

    def gate_tap(self, side, to_x, width=0.3):
        """Via1 on the gate ring and a Metal2 jog out to x, returning the jog's y range."""
        x1, x2, y1, y2 = self.gate_side(side)
        middle = (y1 + y2) / 2
        jog = (middle - width / 2, middle + width / 2)
        rect("Via1", x1 + 0.055, middle - 0.095, x2 - 0.055, middle + 0.095)
        if side == "left":
            rect("Metal2", to_x, jog[0], x2 - 0.05, jog[1])
        else:
            rect("Metal2", x1 + 0.05, jog[0], to_x, jog[1])
        return jog

    def short_all(self):
        """Metal1 across guard ring, gate ring and strips on the left: a dummy."""
        rect("Metal1", self.x + 0.03 + self.edge, self.strip(0)[1] - 0.04,
             self.left + 0.05, self.strip(self.ng)[3] + 0.04)

    def ring_rows(self):
        """y ranges of the bottom and top guard ring rows."""
        return [(self.y + 0.03 + self.edge, self.y + 0.35 + self.edge),
                (self.y + self.height - 0.35 - self.edge, self.y + self.height - 0.03 - self.edge)]


class Resistor:
    """An rppd PCell, straight; heads are Metal1 across the width below and above the body."""

    def __init__(self, w, l, x, y):
        self.w, self.l, self.x, self.y = w, l, x, y
        pcell("rppd", x, y, w=f"{w:g}u", l=f"{l:g}u", b=0)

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


def dummy_resistor(w, l, x, y):
    """An rppd with both heads shorted and tied to a substrate tap below it."""
    Resistor(w, l, x, y)
    pcell("ptap1", x + w / 2 - 0.5, y - 2.3, w="1u", l="1u")
    rect("Metal1", x + 0.02, y - 2.2, x + w - 0.02, y + l + 0.43)


def resistor_group(w, l, x, y, count, pitch):
    """count resistors at pitch with a dummy at each end."""
    dummy_resistor(w, l, x, y)
    dummy_resistor(w, l, x + (count + 1) * pitch, y)
    return [Resistor(w, l, x + (n + 1) * pitch, y) for n in range(count)]


class Mim:
    """A cmim PCell: bottom plate on Metal5, top plate on TopMetal1."""

    def __init__(self, side, x, y):
        self.x1, self.y1, self.x2, self.y2 = x, y, x + side, y + side
        pcell("cmim", x, y, w=f"{side:g}u", l=f"{side:g}u")


# SIZES
FINGER = 12.0      # M1, M2 finger width (um)
HALF = 14          # fingers on each side of the mirror devices
MIRROR = 2         # M3, M4 fingers
CIN = COUT = 57.7  # MIM sides (um)
CF = CBYP = 36.5

# TRANSISTOR COLUMNS
# Each column holds a dummy, half the main device, the mirror device, the other half and a dummy,
# stacked so that neighbours share a guard ring row.
column_gap = 2.22
bars = [(1.24, 3.84), (4.44, 7.04), (7.64, 10.24), (10.84, 13.04)]


def column(x):
    devices, y = [], 0.0
    for ng in (1, HALF, MIRROR, HALF, 1):
        device = Transistor("rfnmos", FINGER, ng, x, y)
        devices.append(device)
        y += device.height - 0.38
    return devices


left_column = column(0.0)
right_column = column(left_column[0].width + column_gap)
column_top = left_column[-1].y + left_column[-1].height
right_edge = right_column[0].x + right_column[0].width


def slot(device, index):
    return device.x + bars[index][0], device.x + bars[index][1]


def local_span(device):
    return device.y + 0.95, device.y + device.height - 0.95


def bar_cuts(cut, device, indices, y1, y2):
    for index in indices:
        x1, x2 = slot(device, index)
        cuts(cut, x1, y1, x2, y2)


for column_devices in (left_column, right_column):
    for dummy in (column_devices[0], column_devices[-1]):
        dummy.short_all()

# vss AND d BUSES
vss_bus = (-4.0, -1.5)
d_bus = (column_top + 1.0, column_top + 3.0)

# M1, M3: sources on full-height vss bars in slots 0 and 2, drains on local bars in slots 1 and 3
for index in (0, 2):
    x1, x2 = slot(left_column[0], index)
    rect("Metal3", x1, vss_bus[0], x2, column_top + 0.1)
    for device in left_column[1:4]:
        device.tap_strips(0, x1, x2)
    for device in left_column:
        for y1, y2 in device.ring_rows():
            cuts("Via1", x1, y1, x2, y2, inset_x=0.05, inset_y=0.01)
            rect("Metal2", x1, y1, x2, y2)
            cuts("Via2", x1, y1, x2, y2, inset_x=0.05, inset_y=0.005)
for device in left_column[1:4]:
    for index in (1, 3):
        x1, x2 = slot(device, index)
        rect("Metal3", x1, local_span(device)[0], x2, local_span(device)[1])
        device.tap_strips(1, x1, x2)

# M2, M4: drains on full-height d bars in slots 2 and 3, sources and M4's drain on local bars in 0 and 1.
# Keeping d to one side of the column keeps the x wiring from coupling to it.
for index in (2, 3):
    x1, x2 = slot(right_column[0], index)
    rect("Metal3", x1, right_column[1].y + 0.95, x2, d_bus[1])
    for device in (right_column[1], right_column[3]):
        device.tap_strips(1, x1, x2)
for device in right_column[1:4]:
    for index in (0, 1):
        x1, x2 = slot(device, index)
        rect("Metal3", x1, local_span(device)[0], x2, local_span(device)[1])
        parity = 1 if device is right_column[2] and index == 1 else 0
        device.tap_strips(parity, x1, x2)

rect("Metal4", right_column[0].x, d_bus[0], right_edge, d_bus[1])
bar_cuts("Via3", right_column[0], (2, 3), *d_bus)
bar_cuts("Via3", left_column[0], (0, 2), *vss_bus)

# CASCODE NODE x
# Metal4 over each half joins M1's drain bars to M2's source bars; a Metal3 link in the gap joins the halves.
link = (left_column[0].width + 0.5, right_column[0].x - 0.5)
for half in (1, 3):
    y1, y2 = local_span(left_column[half])
    rect("Metal4", slot(left_column[half], 1)[0], y1, slot(right_column[half], 1)[1], y2)
    bar_cuts("Via3", left_column[half], (1, 3), y1, y2)
    bar_cuts("Via3", right_column[half], (0, 1), y1, y2)
    cuts("Via3", link[0], y1, link[1], y2)
rect("Metal3", link[0], local_span(left_column[1])[0], link[1], local_span(left_column[3])[1])

# MIRROR NODES y AND bias
mirror_left, mirror_right = left_column[2], right_column[2]
y1, y2 = local_span(mirror_left)
y_line = (y1, y1 + 0.6)
bias_line = (y2 - 0.6, y2)
bias_bus = (-3.4, -2.4)
g_bus = (-1.8, -0.8)
vcas_bus = (right_edge + 0.6, right_edge + 1.6)
rect("Metal4", slot(mirror_left, 1)[0], y_line[0], slot(mirror_right, 0)[1], y_line[1])
bar_cuts("Via3", mirror_left, (1, 3), *y_line)
bar_cuts("Via3", mirror_right, (0,), *y_line)
rect("Metal4", bias_bus[0], bias_line[0], slot(mirror_right, 1)[1], bias_line[1])
cuts("Via3", bias_bus[0], bias_line[0], bias_bus[1], bias_line[1])
bar_cuts("Via3", mirror_right, (1,), *bias_line)

# GATES
# M1 and M3 are tapped on the left onto the g and bias buses, M2 and M4 on the right onto vcas.
for device, bus in ((left_column[1], g_bus), (left_column[2], bias_bus), (left_column[3], g_bus)):
    jog = device.gate_tap("left", bus[0])
    cuts("Via2", bus[0], jog[0], bus[1], jog[1], inset_y=0.005)
for device in right_column[1:4]:
    jog = device.gate_tap("right", vcas_bus[1])
    cuts("Via2", vcas_bus[0], jog[0], vcas_bus[1], jog[1], inset_y=0.005)

# BULK
# The right column's guard rings reach vss through Metal1 across the gap beside each dummy.
for dummy in (right_column[0], right_column[-1]):
    rect("Metal1", left_column[0].width - 0.35, dummy.y + 0.5, dummy.x + 0.35, dummy.y + dummy.height - 0.5)

# SWITCH ROW AND CHANNEL
# Every net of the switches runs on its own Metal4 track; each terminal rises to it on Metal3.
TRACKS = ["g", "bias", "vcas", "top", "iref", "sleep", "sleep_n", "precharge", "precharge_n", "vdd"]
track = {net: (-4.6 - 1.4 * n - 0.8, -4.6 - 1.4 * n) for n, net in enumerate(TRACKS)}
track["vss"] = vss_bus
row_top = track[TRACKS[-1]][0] - 1.0

SWITCHES = [  # kind, finger width, fingers, source strips, drain strips, gate, bulk
    ("rfnmos", 2, 1, "vss", "g", "sleep", "vss"),                  # Mcg, g clamp
    ("rfnmos", 5, 2, "g", "bias", "precharge", "vss"),             # Mbn, Rbias short
    ("rfpmos", 5, 4, "g", "bias", "precharge_n", "vdd"),           # Mbp
    ("rfnmos", 5, 8, "bias", "iref", "sleep_n", "vss"),            # Mrn, reference switch
    ("rfpmos", 5, 16, "bias", "iref", "sleep", "vdd"),             # Mrp
    ("rfnmos", 1, 1, "vss", "sleep", "sleep_n", "vss"),            # Msn, sleep inverter
    ("rfpmos", 2, 1, "vdd", "sleep", "sleep_n", "vdd"),            # Msp
    ("rfnmos", 1, 1, "vss", "precharge_n", "precharge", "vss"),    # Mpn, precharge inverter
    ("rfpmos", 2, 1, "vdd", "precharge_n", "precharge", "vdd"),    # Mpp
    ("rfnmos", 2, 1, "vss", "vcas", "sleep", "vss"),               # Mcv, vcas clamp
    ("rfpmos", 5, 4, "vdd", "top", "sleep", "vdd"),                # Mdp, divider switch
]
stubs = []


def rise(net, x1, y1, x2):
    """A Metal3 stub from y1 to the net's track, with Via3 there."""
    low, high = track[net]
    rect("Metal3", x1, min(y1, low), x2, max(y1, high))
    cuts("Via3", x1, low, x2, high)
    stubs.append((net, x1, x2))


divider_x = vcas_bus[1] + 1.0
reserved = [bias_bus, g_bus, vcas_bus, (divider_x + 2.0, divider_x + 3.0)]


def clear(ranges):
    return all(b + 0.7 <= r[0] or a >= r[1] + 0.7 for a, b in ranges for r in reserved)


x = -12.0
for kind, ws, ng, source, drain, gate, bulk in SWITCHES:
    _, _, height, (left, right) = outline(kind, ws, ng)
    bar = min(2.0, (ws - 0.1 - 0.3) / 2)
    while not clear([(x + a, x + b) for a, b in ((-0.9, -0.4), (left, left + bar), (right - bar, right + 0.75))]):
        x += 0.5
    device = Transistor(kind, ws, ng, x, row_top - height)
    for parity, net, (x1, x2) in ((0, source, (device.left, device.left + bar)),
                                  (1, drain, (device.right - bar, device.right))):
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

# BIAS RESISTOR
# Rbias sits left of the buses, jogging on Metal2 to each.
rbias, = resistor_group(0.5, 3.6, -7.5, 16.0, 1, 1.5)
jog = rbias.jog("bottom", bias_bus[1])
cuts("Via2", bias_bus[0], jog[0], bias_bus[1], jog[1], inset_y=0.055)
jog = rbias.jog("top", g_bus[1])
cuts("Via2", g_bus[0], jog[0], g_bus[1], jog[1], inset_y=0.055)

# CASCODE DIVIDER AND BYPASS
# Rtop's lower head goes down to the top track and Rbot's to the vss bus; both upper heads jog onto vcas.
x = divider_x
dummy_resistor(1.0, 6.7, x, 0.0)
rtop = Resistor(1.0, 6.7, x + 2.0, 0.0)
rbot = Resistor(1.0, 39.4, x + 4.0, 0.0)
dummy_resistor(1.0, 39.4, x + 6.0, 0.0)
x1, _, x2, y2 = rtop.head("bottom")
cuts("Via1", x1, y2 - 0.3, x2, y2, inset_x=0.05, inset_y=0.055)
rect("Metal2", x1, y2 - 0.3, x2, y2)
cuts("Via2", x1, y2 - 0.3, x2, y2, inset_x=0.05, inset_y=0.055)
rise("top", x1, y2, x2)
stack("Metal1", "Metal4", *rbot.pad("bottom", 3.6)[:1], vss_bus[0], rbot.pad("bottom", 3.6)[2], vss_bus[1])
for resistor in (rtop, rbot):
    jog = resistor.jog("top", vcas_bus[0])
    cuts("Via2", vcas_bus[0], jog[0], vcas_bus[1], jog[1], inset_y=0.055)
vcas_top = rbot.head("top")[3] + 0.1

cbyp = Mim(CBYP, x + 8.6, 0.0)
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
stack("Metal1", "Metal4", *rf.pad("bottom", 3.07)[:2], rf.head("bottom")[2], d_bus[1])
rect("Metal4", rf.x, d_bus[0], right_column[0].x, d_bus[1])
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
rsh, = resistor_group(0.5, 3.6, cout.x2 + 3.3, cout.y1 + 0.5, 1, 1.5)
x1, y1, x2, y2 = rsh.pad("bottom", 2.07)
stack("Metal1", "Metal5", x1, y1, x2, y1 + 1.0)
rect("Metal5", x1, cbyp.y2 + 0.3, x2, y1 + 1.0)
x1, y1, x2, y2 = rsh.pad("top", 2.0)
stack("Metal1", "Metal5", x1, y1 + 0.5, x2, y2)
rect("Metal5", cout.x2, y1 + 0.5, x2, y2)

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
box = top.dbbox()
for x1, y1, x2, y2 in ((box.left - 3.0, box.bottom - 3.0, box.right + 3.0, box.bottom - 2.0),
                       (box.left - 3.0, box.top + 2.0, box.right + 3.0, box.top + 3.0),
                       (box.left - 3.0, box.bottom - 1.4, box.left - 2.0, box.top + 1.4),
                       (box.right + 2.0, box.bottom - 1.4, box.right + 3.0, box.top + 1.4)):
    pcell("ptap1", x1, y1, w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")

# PORTS
label("in", "TopMetal1", cin.x1 + 1.0, cin.y1 + 1.0)
label("g", "Metal3", sum(g_bus) / 2, 1.0)
label("d", "Metal4", right_column[0].x + 7.0, sum(d_bus) / 2)
label("fb", "Metal5", cf.x1 + 1.0, cf.y2)
label("out", "Metal5", cout.x1 + 1.0, cout.y2 + 0.3)
for net in ("vdd", "vss", "iref", "sleep_n", "precharge"):
    x1 = min(a for name, a, _ in stubs if name == net)
    label(net, "Metal4", x1 + 0.2, sum(track[net]) / 2)

layout.write(out)
