#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as linalg

# LAYERS AND RULES
# Layer numbers, derived layers and values follow the kit's KLayout DRC deck.
ACTIV, NSD_BLOCK, PSD, NWELL = (1, 0), (7, 21), (14, 0), (31, 0)
PWELL_BLOCK, DIGISUB, IND = (46, 21), (60, 0), (27, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal2": (134, 0)}

LU_B_UM = 20.0  # LU.b
# Wide-line rules as (width the line must exceed, run that must be exceeded, least space) in um.
M1_RULES = [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]    # M1.e, M1.f
MN_RULES = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]   # Mn.e, Mn.f (Metal2 to Metal5)
TM2_RULES = [(5.0, 50.0, 5.0)]                      # TM2.bR
WIDE_RULES = {"metal1": M1_RULES, "metal2": MN_RULES, "metal3": MN_RULES, "metal4": MN_RULES,
              "metal5": MN_RULES, "topmetal2": TM2_RULES}
WINDOW_UM = {"topmetal2": 20.0}  # the least space is searched this far, else 2 um
PREFIX = {0: "wide", 1: "wide10"}  # names of the figures of a layer's first and second rule


class CannotRun(Exception):
    pass


def load(path, top_name=None):
    if not Path(path).is_file():
        raise CannotRun(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CannotRun(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise CannotRun(f"{path} has {len(tops)} top cells ({names}): name one")
        top = tops[0]
    return layout, top


def flat(layout, top, layer):
    """All shapes of one layer under the top cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lu_b(layout, top, um):
    """Greatest distance from any point of N+ Activ in PWell to a pSD-PWell tie (LU.b)."""
    get = lambda layer: flat(layout, top, layer)
    activ = get(ACTIV)
    digisub = get(DIGISUB)
    # As the kit derives them: pwell is the layout's extent less PWell:block, NWell and the
    # 1 nm rim of DigiSub; N+ Activ is Activ not under pSD or nSD:block, a tie is Activ under pSD.
    pwell = (db.Region(top.bbox()) - get(PWELL_BLOCK) - get(NWELL)
             - (digisub - digisub.sized(-um(0.001))))
    nplus = (activ - (get(PSD) + get(NSD_BLOCK))) & pwell
    ties = (activ & get(PSD)) & pwell

    def beyond(r):
        """The part of N+ farther than r (dbu) from every tie. The disk is an inscribed 64-gon,
        so that a distance is overstated by at most 0.13 % (26 nm at 20 um), never understated."""
        disk = db.Polygon.ellipse(db.Box(-r, -r, r, r), 64)
        return nplus - ties.minkowski_sum(disk)

    # "Every part" of an N+ area must lie near a tie, so an area counts if any part is beyond.
    if nplus.is_empty():
        worst, violations = 0, 0
    elif ties.is_empty():
        worst, violations = math.inf, nplus.count()
    else:
        violations = nplus.overlapping(beyond(um(LU_B_UM))).count()
        lo, hi = 0, um(LU_B_UM)
        while not beyond(hi).is_empty():
            lo, hi = hi, 2 * hi
        while hi - lo > 2:  # to 2 nm
            mid = (lo + hi) // 2
            lo, hi = (mid, hi) if not beyond(mid).is_empty() else (lo, mid)
        worst = hi
    return {"lu_b_nplus_areas": nplus.count(), "lu_b_ties": ties.count(),
            "lu_b_max_um": worst * layout.dbu, "lu_b_violations": violations}


def wide_space(layout, top, name, um):
    """Spaces beside lines wider than w over a parallel run above `run` (M1.e/f, Mn.e/f, TM2.bR).

    As in the kit's decks, the wide part of a layer is what survives shrinking by w/2 and growing
    back, and the run is the projection of one facing edge onto the other. The separation check
    is unshielded: shielded, the edges of a wide line hide it behind its own wide part, and two
    wide lines side by side are never measured.
    """
    metal = flat(layout, top, METALS[name])
    figures = {f"{name}_shapes": metal.count()}
    markers = db.Region()
    window = um(WINDOW_UM.get(name, 2.0))
    # TM2.bR leaves inductors (IND) out of the wide lines, though not out of their neighbours.
    source = metal - flat(layout, top, IND) if name == "topmetal2" else metal
    for i, (width, run, space) in enumerate(WIDE_RULES[name]):
        half = um(width) // 2
        wide = source.sized(-half).sized(half)
        pairs = metal.separation_check(wide, window, False, db.Metrics.Euclidian, None,
                                       um(run) + 1, None, False)  # run above `run`, unshielded
        least = min((p.distance() for p in pairs), default=math.inf)
        markers += db.EdgePairs([p for p in pairs if p.distance() < um(space)]).polygons()
        figures[f"{name}_{PREFIX[i]}_parts"] = wide.count()
        figures[f"{name}_{PREFIX[i]}_space_min_um"] = least * layout.dbu
    figures[f"{name}_wide_space_violations"] = markers.merged().count()
    return figures


# CONNECTIVITY
GATPOLY, CONT, MIM, POLYRES = (5, 0), (6, 0), (36, 0), (128, 0)
TEXT = 25  # datatype of the port labels on each metal
CONDUCTORS = [("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)), ("Via2", (29, 0)),
              ("Metal3", (30, 0)), ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)),
              ("Metal5", (67, 0)), ("TopVia1", (125, 0)), ("TopMetal1", (126, 0))]
WIRES = [name for name, _ in CONDUCTORS[0::2]]
CUTS = [name for name, _ in CONDUCTORS[1::2]]
VSS, DRAIN, GATE, CASCODE_GATE = "vss", "d", "g", "vcas"

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
TYPICAL_ITF = KIT / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"

RING_GAP_UM = 10.0       # via stacks along the tie ring
DENSITY_MARGIN = 1.25    # on the tech LEF's DC current densities of wires and cuts
PATH_OHMS = 0.1          # M1's source path and M2's drain path, each cut counted at the ITF's RPV
IDEAL_CUT_OHMS = 1e-4    # a cut in the metal-alone solve, which is printed and not gated
GRID_UM = 0.1
CHORDS_REMEASURED = 20   # on each layer, axis and net


def texts(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Texts() if index is None else db.Texts(top.begin_shapes_rec(index))


def inside(polygon):
    """A point inside a polygon: the mean of the corners of its first trapezoid."""
    trapezoid = next(db.Region(polygon).decompose_trapezoids_to_region().each())
    points = list(trapezoid.each_point_hull())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def centre_um(box, dbu):
    return f"({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f})"


class Nets:
    """Nets of gate poly, source and drain Activ, Cont and the metal stack, named by the port labels.

    Substrate ties are no conductor here, so a tie joins nothing that its metal does not join.
    """

    def __init__(self, layout, top, without_metal1=None):
        get = lambda layer: flat(layout, top, layer)
        activ, gatpoly = get(ACTIV), get(GATPOLY)
        ties = (activ & get(PSD)) - get(NWELL)
        # Resistor bodies are GatPoly too: only poly that crosses Activ conducts, less PolyRes.
        self.poly = gatpoly.interacting(activ) - get(POLYRES)
        self.channels = ((activ & self.poly) - ties).merged()
        self.nwell = get(NWELL)
        self.diffusion = (activ - gatpoly - ties).merged()
        self.cont = get(CONT)
        self.layers = {name: get(layer) for name, layer in CONDUCTORS}
        if without_metal1 is not None:
            self.layers["Metal1"] -= without_metal1
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        for name, region in [("poly", self.poly), ("diffusion", self.diffusion), ("cont", self.cont),
                             *self.layers.items()]:
            self.l2n.register(region, name)
            self.l2n.connect(region)
        self.l2n.connect(self.poly, self.cont)
        self.l2n.connect(self.diffusion, self.cont)
        self.l2n.connect(self.cont, self.layers["Metal1"])
        stack = [self.layers[name] for name, _ in CONDUCTORS]
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        self.labels = []
        for name, (number, _) in CONDUCTORS[0::2]:
            found = texts(layout, top, (number, TEXT))
            self.l2n.register(found, f"{name}_text")
            self.l2n.connect(self.layers[name], found)
            self.labels += [(text.string, name, db.Point(text.x, text.y)) for text in found.each()]
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)

    def net(self, name):
        return self.circuit.net_by_name(name) if self.circuit else None

    def port(self, name):
        net = self.net(name)
        if net is None:
            raise CannotRun(f"no port label {name} on a metal (datatype {TEXT})")
        return net

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True)

    def probe(self, region, polygon):
        net = self.l2n.probe_net(region, inside(polygon))
        return net.cluster_id if net else None


# SUBSTRATE TIE RING

def side(box, outline):
    """The side of the outline nearest a shape's centre."""
    centre = box.center()
    near = {"bottom": centre.y - outline.bottom, "top": outline.top - centre.y,
            "left": centre.x - outline.left, "right": outline.right - centre.x}
    return min(near, key=near.get)


def loop_of(polygon):
    points = list(polygon.each_point_hull())
    return np.array([(p.x, p.y) for p in points + points[:1]], float)


def along(loop, points):
    """Distance of each point's nearest place on a closed loop, measured along the loop from its start."""
    start, end = loop[:-1], loop[1:]
    step = end - start
    length = np.hypot(step[:, 0], step[:, 1])
    offset = np.concatenate([[0.0], np.cumsum(length)[:-1]])
    places = []
    for point in points:
        t = np.clip(((point - start) * step).sum(1) / np.maximum(length ** 2, 1e-30), 0.0, 1.0)
        distance = np.hypot(*(start + t[:, None] * step - point).T)
        nearest = distance.argmin()
        places.append(offset[nearest] + t[nearest] * length[nearest])
    return np.array(places), length.sum()


def tie_ring(layout, top, nets):
    """The outermost substrate tie ring: closed around every device, tied to vss in metal, and strapped
    by via stacks no farther apart than RING_GAP_UM."""
    dbu = layout.dbu
    get = lambda layer: flat(layout, top, layer)
    activ = get(ACTIV)
    vss = nets.port(VSS)
    ties = ((activ & get(PSD)) - get(NWELL)).merged()
    notes = []
    if ties.is_empty():
        notes.append("no substrate tie (Activ under pSD outside NWell)")
        return {"ring_pieces": 0, "ring_closed": 0, "ring_tie_areas": 0, "ring_floating_ties": 0,
                "ring_joins": 0, "ring_stack_gap_max_um": math.inf,
                "ring_stack_gap_limit_um": RING_GAP_UM}, ["ring_closed"], notes
    outline = ties.bbox()
    ring = ties.interacting(db.Region(outline) - db.Region(outline.enlarged(-1, -1)))
    others = (activ - ring) + get(GATPOLY) + get(MIM)

    # Closed: one piece whose largest hole holds every other device
    pieces = list(ring.each())
    width = np.median([2.0 * p.area() / max(p.perimeter(), 1) for p in pieces])
    closed = 0
    if len(pieces) == 1 and pieces[0].holes():
        holes = [db.Polygon(list(pieces[0].each_point_hole(n))) for n in range(pieces[0].holes())]
        hole = max(holes, key=lambda polygon: polygon.area())
        outside = others - db.Region(hole)
        closed = int(outside.is_empty())
        if not closed:
            notes.append(f"{outside.count()} device shapes lie outside the tie ring, first at "
                         f"{centre_um(next(outside.each()).bbox(), dbu)} um")
    elif len(pieces) != 1:
        notes.append(f"the tie ring is {len(pieces)} pieces")
    else:
        notes.append("the tie ring is one piece but not closed")

    # Tie areas: Metal1 over the ring with Cont on the ring, and stretches of ring with neither.
    # Slivers narrower than half the ring's width, such as Metal1's enclosure, are not stretches.
    ring_metal1 = (nets.layers["Metal1"] & ring).merged()
    areas = ring_metal1.interacting(nets.cont & ring)
    quarter = max(int(width // 4), 1)
    bare = (ring - areas).sized(-quarter).sized(quarter) & ring
    floating = areas.not_interacting(nets.shapes(vss, "Metal1")) + bare
    for polygon in floating.each():
        box = polygon.bbox()
        notes.append(f"ring tie floats at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}; "
                     f"{box.right * dbu:.2f}, {box.top * dbu:.2f}) um, {side(box, outline)} side")

    # Joins to vss that do not pass through the ring's own Metal1
    upper = Nets(layout, top, without_metal1=ring_metal1)
    upper_vss = upper.net(VSS)
    joins = db.Region()
    if upper_vss is not None:
        joins += upper.layers["Via1"].interacting(ring_metal1).interacting(upper.shapes(upper_vss, "Metal2"))
        joins += upper.shapes(upper_vss, "Metal1").sized(1) & ring_metal1
    points = np.array([(box.center().x, box.center().y) for box in (p.bbox() for p in joins.each())], float)

    # Spacing along the ring's middle line
    hull = db.Polygon(list(pieces[0].each_point_hull())) if closed else db.Polygon(ring.bbox())
    middle = db.Region(hull).sized(-int(width // 2))
    loop = loop_of(next(middle.each()) if not middle.is_empty() else hull)
    if len(points) == 0:
        gap = math.inf
        notes.append("no via stack joins the ring's Metal1 to vss")
    else:
        places, perimeter = along(loop, points)
        order = np.argsort(places)
        spans = np.diff(np.concatenate([places[order], [places[order][0] + perimeter]]))
        worst = spans.argmax()
        gap = spans[worst] * dbu
        if gap > RING_GAP_UM:
            a, b = points[order[worst]] * dbu, points[order[(worst + 1) % len(order)]] * dbu
            notes.append(f"ring stacks {gap:.2f} um apart, from ({a[0]:.2f}, {a[1]:.2f}) "
                         f"to ({b[0]:.2f}, {b[1]:.2f}) um")

    figures = {"ring_pieces": len(pieces), "ring_closed": closed,
               "ring_tie_areas": areas.count() + bare.count(), "ring_floating_ties": floating.count(),
               "ring_joins": len(points), "ring_stack_gap_max_um": gap, "ring_stack_gap_limit_um": RING_GAP_UM}
    failed = [name for name, bad in (("ring_closed", not closed), ("ring_floating_ties", floating.count()),
                                     ("ring_stack_gap_max_um", gap > RING_GAP_UM)) if bad]
    return figures, failed, notes


# TECHNOLOGY

def technology(lef_path, itf_path):
    """Sheet resistance and DC current limit of each layer from the tech LEF, cut resistance from the ITF."""
    try:
        lef = re.sub(r"#.*", "", Path(lef_path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise CannotRun(f"cannot read the tech LEF {lef_path}: {error}")
    sheet, limit = {}, {}
    for name, body in re.findall(r"^\s*LAYER\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", lef, re.M | re.S):
        if found := re.search(r"RESISTANCE\s+RPERSQ\s+([-+.\deE]+)", body):
            sheet[name] = float(found.group(1))
        if found := re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([-+.\deE]+)", body):
            limit[name] = float(found.group(1))
    missing = [f"RPERSQ of {n}" for n in WIRES if n not in sheet] + \
              [f"DCCURRENTDENSITY of {n}" for n in WIRES + CUTS if n not in limit]
    if missing:
        raise CannotRun(f"{lef_path} gives no {', '.join(missing)}")
    try:
        itf = Path(itf_path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CannotRun(f"cannot read the ITF {itf_path}: {error}")
    cut_ohms = {}
    for name, body in re.findall(r"^\s*VIA\s+(\S+)\s*\{([^}]*)\}", itf, re.M):
        if found := re.search(r"\bRPV\s*=\s*([-+.\deE]+)", body):
            cut_ohms[name] = float(found.group(1))
    missing = [name for name in CUTS if name not in cut_ohms]
    if missing:
        raise CannotRun(f"{itf_path} gives no RPV of {', '.join(missing)}")
    return sheet, limit, cut_ohms


# CASCODE FINGERS

def cascode(nets, current):
    """The injections of the three nets of the 14 mA path, found from the gate and strip nets of each finger.

    M1's fingers have their gate on g and one side on vss; M2's have one side on d and their gate on
    vcas where it is labelled. M3 and M4 share the columns but match neither. Both are NMOS, so a
    finger in an NWell (a PMOS switch on d) is neither.
    """
    vss, drain, gate = (nets.port(name).cluster_id for name in (VSS, DRAIN, GATE))
    cascode_gate = nets.net(CASCODE_GATE)
    cascode_gate = cascode_gate.cluster_id if cascode_gate else None
    lower, upper = [], []
    for channel in (nets.channels - nets.nwell).each():
        strips = list(nets.diffusion.interacting(db.Region(channel)).each())
        if len(strips) != 2:
            continue
        strip_nets = [nets.probe(nets.diffusion, strip) for strip in strips]
        finger_gate = nets.probe(nets.poly, channel)
        if finger_gate == gate and strip_nets.count(vss) == 1:
            source = strip_nets.index(vss)
            lower.append((strips[source], strips[1 - source], strip_nets[1 - source]))
        elif strip_nets.count(drain) == 1 and finger_gate != gate and cascode_gate in (None, finger_gate):
            drain_side = strip_nets.index(drain)
            upper.append((strips[drain_side], strips[1 - drain_side], strip_nets[1 - drain_side]))
    if not lower:
        raise CannotRun(f"no finger has its gate on {GATE} and one side on {VSS}")
    if not upper:
        raise CannotRun(f"no finger has one side on {DRAIN} and its gate on "
                        f"{CASCODE_GATE if cascode_gate else 'a net other than ' + GATE}")
    middle = {net for _, _, net in lower}
    if len(middle) != 1 or middle != {net for _, _, net in upper} or None in middle:
        raise CannotRun("the drains of M1 and the sources of M2 are not one net")

    def add(injections, strip, amount):
        key = strip.to_s()
        injections[key] = (strip, injections.get(key, (strip, 0.0))[1] + amount)

    share_lower, share_upper = current / len(lower), current / len(upper)
    sources, middle_net, drains = {}, {}, {}
    for source, drain_strip, _ in lower:
        add(sources, source, share_lower)
        add(middle_net, drain_strip, share_lower)
    for drain_strip, source, _ in upper:
        add(drains, drain_strip, share_upper)
        add(middle_net, source, -share_upper)
    middle_id = middle.pop()
    x = next(net for net in nets.circuit.each_net() if net.cluster_id == middle_id)
    return len(lower), len(upper), [
        (VSS, nets.port(VSS), list(sources.values()), True),
        ("x", x, list(middle_net.values()), False),
        (DRAIN, nets.port(DRAIN), list(drains.values()), True)]


# CURRENT SOLVE

def span(low, high, pitch):
    """Grid cells whose centres lie in [low, high)."""
    return math.ceil(low / pitch - 0.5), math.ceil(high / pitch - 0.5)


def cells(box, pitch):
    """Cells whose centres lie in a box, else the one cell under its centre."""
    i = range(*span(box.left, box.right, pitch))
    j = range(*span(box.bottom, box.top, pitch))
    if not i or not j:
        return np.array([box.center().x // pitch]), np.array([box.center().y // pitch])
    i, j = np.meshgrid(i, j)
    return i.ravel(), j.ravel()


def lookup(grid, i0, j0, i, j):
    """Entries of a grid at cells (i, j), -1 outside it."""
    row, column = np.asarray(j) - j0, np.asarray(i) - i0
    ok = (row >= 0) & (row < grid.shape[0]) & (column >= 0) & (column < grid.shape[1])
    out = np.full(row.shape, -1, grid.dtype)
    out[ok] = grid[row[ok], column[ok]]
    return out


class Raster:
    """The pieces of one layer of a net on the grid, each cell holding its piece's index or -1."""

    def __init__(self, region, pitch):
        self.pieces = list(region.merged().each())
        box = region.bbox()
        self.i0, self.j0 = box.left // pitch - 1, box.bottom // pitch - 1
        self.ids = np.full((max(box.top // pitch + 2 - self.j0, 0), max(box.right // pitch + 2 - self.i0, 0)),
                           -1, np.int32)
        for index, piece in enumerate(self.pieces):
            for trapezoid in db.Region(piece).decompose_trapezoids_to_region().each():
                self.paint(trapezoid, index, pitch)

    def paint(self, trapezoid, index, pitch):
        box = trapezoid.bbox()
        if trapezoid.is_box():
            i1, i2 = span(box.left, box.right, pitch)
            j1, j2 = span(box.bottom, box.top, pitch)
            self.ids[j1 - self.j0:j2 - self.j0, i1 - self.i0:i2 - self.i0] = index
            return
        points = list(trapezoid.each_point_hull())
        edges = [(a, b) for a, b in zip(points, points[1:] + points[:1]) if a.y != b.y]
        for j in range(*span(box.bottom, box.top, pitch)):
            y = (j + 0.5) * pitch
            xs = [a.x + (y - a.y) * (b.x - a.x) / (b.y - a.y) for a, b in edges
                  if min(a.y, b.y) <= y <= max(a.y, b.y)]
            if xs:
                i1, i2 = span(min(xs), max(xs), pitch)
                self.ids[j - self.j0, i1 - self.i0:i2 - self.i0] = index

    def at(self, i, j):
        return lookup(self.ids, self.i0, self.j0, i, j)


def block_of_edge(adjacency, a, b):
    """Vertices of the biconnected block holding edge a-b, which are those on a simple path from a to b."""
    index, low, edges = {a: 0}, {a: 0}, []
    stack = [(a, None, iter(adjacency[a]))]
    while stack:
        vertex, parent, neighbours = stack[-1]
        for other in neighbours:
            if other == parent:
                continue
            if other not in index:
                index[other] = low[other] = len(index)
                edges.append((vertex, other))
                stack.append((other, vertex, iter(adjacency[other])))
                break
            if index[other] < index[vertex]:
                low[vertex] = min(low[vertex], index[other])
                edges.append((vertex, other))
        else:
            stack.pop()
            if not stack:
                break
            above = stack[-1][0]
            low[above] = min(low[above], low[vertex])
            if low[vertex] >= index[above]:
                block = []
                while True:
                    edge = edges.pop()
                    block.append(edge)
                    if edge == (above, vertex):
                        break
                if any({u, v} == {a, b} for u, v in block):
                    return {u for edge in block for u in edge}
    return {a, b}


class Network:
    """One net's metal on the grid: cells joined by the sheet resistance, layers by each cut.

    Pieces that lie on no path between the injections and the port carry no current and are left out.
    """

    def __init__(self, nets, net, name, injections, has_port, pitch, sheet, dbu):
        self.name, self.pitch, self.dbu = name, pitch, dbu
        self.rasters = [Raster(nets.shapes(net, layer), pitch) for layer in WIRES]
        source, sink = "source", "sink"
        adjacency = {source: {sink}, sink: {source}}
        link = lambda u, v: (adjacency.setdefault(u, set()).add(v), adjacency.setdefault(v, set()).add(u))

        # Cuts
        cuts = []
        for level, layer in enumerate(CUTS):
            lower, upper = self.rasters[level], self.rasters[level + 1]
            for polygon in nets.shapes(net, layer).merged().each():
                i, j = cells(polygon.bbox(), pitch)
                below, above = lower.at(i, j), upper.at(i, j)
                ok = (below >= 0) & (above >= 0)
                if ok.any():
                    cuts.append((level, polygon.bbox(), i[ok], j[ok]))
                    link((level, int(below[ok][0])), (level + 1, int(above[ok][0])))

        # Injections at the Cont of each strip, spread evenly over its cuts
        self.injected = []
        for strip, amount in injections:
            if amount == 0:
                continue
            contacts = list((nets.cont & db.Region(strip)).each())
            if not contacts:
                raise CannotRun(f"net {name}: strip at {centre_um(strip.bbox(), dbu)} um has no Cont")
            for contact in contacts:
                i, j = cells(contact.bbox(), pitch)
                pieces = self.rasters[0].at(i, j)
                if (pieces < 0).all():
                    raise CannotRun(f"net {name}: Cont at {centre_um(contact.bbox(), dbu)} um has no Metal1")
                i, j = i[pieces >= 0], j[pieces >= 0]
                self.injected.append((i, j, amount / len(contacts)))
                link(source if amount > 0 or has_port else sink, (0, int(pieces[pieces >= 0][0])))

        # Ports: the chord across the labelled wire through each label of the net
        self.ports = []
        if has_port:
            for text, layer, point in nets.labels:
                if text != name:
                    continue
                level = WIRES.index(layer)
                chord = self.chord(level, point)
                if chord is None:
                    raise CannotRun(f"port {name} at ({point.x * dbu:.2f}, {point.y * dbu:.2f}) um "
                                    f"is not on {layer}")
                self.ports.append((level, *chord))
                link(sink, (level, int(self.rasters[level].at(chord[0][:1], chord[1][:1])[0])))

        # Keep the pieces between injections and port
        kept = block_of_edge(adjacency, source, sink) - {source, sink}
        self.nodes, count = [], 0
        for level, raster in enumerate(self.rasters):
            keep = np.zeros(len(raster.pieces) + 1, bool)
            keep[[piece for lvl, piece in kept if lvl == level]] = True
            node = np.full(raster.ids.shape, -1, np.int64)
            mask = keep[raster.ids]  # -1 indexes the spare last entry, which stays False
            node[mask] = np.arange(count, count + mask.sum())
            count += int(mask.sum())
            self.nodes.append(node)
        self.count = count

        # Wires
        rows, columns, values = [], [], []
        self.lateral = []
        for level, (raster, node) in enumerate(zip(self.rasters, self.nodes)):
            conductance = 1.0 / sheet[WIRES[level]]
            for axis in (1, 0):
                a = node[:, :-1] if axis == 1 else node[:-1, :]
                b = node[:, 1:] if axis == 1 else node[1:, :]
                ids_a = raster.ids[:, :-1] if axis == 1 else raster.ids[:-1, :]
                ids_b = raster.ids[:, 1:] if axis == 1 else raster.ids[1:, :]
                valid = (a >= 0) & (b >= 0) & (ids_a == ids_b)
                self.lateral.append((level, axis, valid))
                rows.append(a[valid]), columns.append(b[valid]), values.append(np.full(valid.sum(), conductance))
        self.wires = (np.concatenate(rows), np.concatenate(columns), np.concatenate(values))

        # Cut links, each cut shared evenly by the cells under it
        self.cuts, rows, columns, share, owner = [], [], [], [], []
        for level, box, i, j in cuts:
            below = self.at(level, i, j)
            above = self.at(level + 1, i, j)
            ok = (below >= 0) & (above >= 0)
            if not ok.any():
                continue
            owner.append(np.full(ok.sum(), len(self.cuts)))
            self.cuts.append((level, box))
            rows.append(below[ok]), columns.append(above[ok]), share.append(np.full(ok.sum(), 1.0 / ok.sum()))
        self.cut_links = tuple(np.concatenate(v) if v else np.zeros(0, int)
                               for v in (rows, columns, share, owner))
        self.cut_level = np.array([level for level, _ in self.cuts], int)

        # Right-hand side and held nodes
        self.rhs = np.zeros(count)
        self.points = []
        for i, j, amount in self.injected:
            node = self.at(0, i, j)
            node = node[node >= 0]
            if not len(node):
                raise CannotRun(f"net {name}: an injection lies outside the kept metal")
            np.add.at(self.rhs, node, amount / len(node))
            self.points.append((node, amount / len(node)))
        self.held = np.zeros(count, bool)
        for level, i, j in self.ports:
            node = self.at(level, i, j)
            self.held[node[node >= 0]] = True

    def at(self, level, i, j):
        raster = self.rasters[level]
        return lookup(self.nodes[level], raster.i0, raster.j0, i, j)

    def chord(self, level, point):
        """Cells across the wire at a label, along x or y whichever is shorter."""
        raster = self.rasters[level]
        # A label on the edge of its wire can fall in the cell beside it.
        near = [(point.x // self.pitch + di, point.y // self.pitch + dj) for di, dj in
                ((0, 0), (-1, 0), (0, -1), (-1, -1), (1, 0), (0, 1), (1, 1), (-1, 1), (1, -1))]
        hits = [(i, j) for i, j in near if raster.at(np.array([i]), np.array([j]))[0] >= 0]
        if not hits:
            return None
        i, j = hits[0]
        piece = raster.at(np.array([i]), np.array([j]))[0]
        runs = []
        for di, dj in ((1, 0), (0, 1)):
            found = [(i, j)]
            for sign in (1, -1):
                step = 1
                while raster.at(np.array([i + sign * di * step]), np.array([j + sign * dj * step]))[0] == piece:
                    found.append((i + sign * di * step, j + sign * dj * step))
                    step += 1
            runs.append(found)
        shortest = min(runs, key=len)
        return np.array([c[0] for c in shortest]), np.array([c[1] for c in shortest])

    def solve(self, cut_ohms):
        """Potentials (mV) for injections in mA, ports at 0 V."""
        a, b, g = self.wires
        below, above, share, owner = self.cut_links
        g_cut = share / cut_ohms[self.cut_level[owner]] if len(owner) else np.zeros(0)
        rows = np.concatenate([a, b, below, above])
        columns = np.concatenate([b, a, above, below])
        values = -np.concatenate([g, g, g_cut, g_cut])
        n = self.count
        if n == 0:
            return np.zeros(0)
        adjacency = sparse.coo_matrix((np.ones(len(rows)), (rows, columns)), shape=(n, n)).tocsr()
        laplacian = sparse.coo_matrix((values, (rows, columns)), shape=(n, n)).tocsr()
        laplacian = laplacian - sparse.diags(np.asarray(laplacian.sum(axis=1)).ravel())

        # Hold one node of every part with no port; such a part must draw what it is fed.
        held = self.held.copy()
        parts, label = csgraph.connected_components(adjacency, directed=False)
        has_port = np.bincount(label[held], minlength=parts) > 0
        fed = np.bincount(label, self.rhs, minlength=parts)
        total = np.abs(self.rhs).sum()
        for part in np.flatnonzero(~has_port):
            members = np.flatnonzero(label == part)
            if abs(fed[part]) > 1e-9 * total:
                where = self.where(members[0])
                raise CannotRun(f"net {self.name}: {fed[part]:.3f} mA enters metal at {where} "
                                "with no path to the port")
            held[members[0]] = True

        free = np.flatnonzero(~held)
        potential = np.zeros(n)
        if len(free):
            try:
                factor = linalg.splu(laplacian[free][:, free].tocsc())
                potential[free] = factor.solve(self.rhs[free])
            except RuntimeError as error:
                raise CannotRun(f"net {self.name}: the solve failed ({error})")
        if not np.isfinite(potential).all():
            raise CannotRun(f"net {self.name}: the solve gave no finite potential")
        return potential

    def where(self, node):
        for level, (raster, nodes) in enumerate(zip(self.rasters, self.nodes)):
            hit = np.argwhere(nodes == node)
            if len(hit):
                j, i = hit[0]
                x, y = (i + raster.i0 + 0.5) * self.pitch * self.dbu, (j + raster.j0 + 0.5) * self.pitch * self.dbu
                return f"({x:.2f}, {y:.2f}) um on {WIRES[level]}"
        return "?"

    def resistance(self, potential, current):
        """Current-weighted mean potential of the injections over the current (ohm)."""
        return sum(amount * potential[node].sum() for node, amount in self.points) / current ** 2

    def densities(self, potential, sheet):
        """Worst mean density across the wire on each layer (mA/um): the net current through each chord of
        the grid's lines across a piece, over the chord's length. Runs stop where the piece changes."""
        worst = {}
        if self.count == 0:
            return worst
        pitch, half = self.pitch, self.pitch / 2
        for level, axis, valid in self.lateral:
            raster, node = self.rasters[level], self.nodes[level]
            volts = np.where(node >= 0, potential[np.maximum(node, 0)], np.nan)
            if axis == 1:
                flow = (volts[:, :-1] - volts[:, 1:]) / sheet[WIRES[level]]
                pieces = raster.ids[:, :-1]
                flow, valid, pieces = flow.T, valid.T, pieces.T  # one row per line x = const
            else:
                flow = (volts[:-1, :] - volts[1:, :]) / sheet[WIRES[level]]
                pieces = raster.ids[:-1, :]
            if not valid.any():
                continue
            start = valid.copy()
            start[:, 1:] &= ~(valid[:, :-1] & (pieces[:, :-1] == pieces[:, 1:]))
            run = np.cumsum(start.ravel()) - 1
            keep = valid.ravel()
            total = np.abs(np.bincount(run[keep], np.where(keep, flow.ravel(), 0.0)[keep]))
            length = np.bincount(run[keep])
            first = np.flatnonzero(start.ravel())

            # A wire is one or two cells narrower or wider on the grid than drawn, which is up to a third
            # of a 0.3 um strip: the strongest chords are measured again across the drawn piece.
            for best in np.argsort(total / length)[-CHORDS_REMEASURED:]:
                line, position = divmod(int(first[best]), start.shape[1])
                across = line + (raster.i0 if axis == 1 else raster.j0) + 1
                offset = raster.j0 if axis == 1 else raster.i0
                low, high = (position + offset) * pitch - half, (position + length[best] + offset) * pitch + half
                edge = (db.Edge(across * pitch, int(low), across * pitch, int(high)) if axis == 1
                        else db.Edge(int(low), across * pitch, int(high), across * pitch))
                piece = raster.pieces[pieces[line, position]]
                drawn = db.Edges([edge]).inside_part(db.Region(piece)).length()
                chord = (drawn if drawn > 0 else length[best] * pitch) * self.dbu
                density = float(total[best] / chord)
                middle = (low + high) / 2 * self.dbu
                x, y = (across * pitch * self.dbu, middle) if axis == 1 else (middle, across * pitch * self.dbu)
                name = WIRES[level]
                if density > worst.get(name, (0.0, ""))[0]:
                    worst[name] = (density, f"{self.name} ({x:.2f}, {y:.2f})")
        return worst

    def cut_currents(self, potential, cut_ohms):
        """Worst current of one cut on each level (mA)."""
        below, above, share, owner = self.cut_links
        worst = {}
        if not len(owner):
            return worst
        flow = share * (potential[below] - potential[above]) / cut_ohms[self.cut_level[owner]]
        per_cut = np.abs(np.bincount(owner, flow, minlength=len(self.cuts)))
        for level in np.unique(self.cut_level):
            members = np.flatnonzero(self.cut_level == level)
            best = members[per_cut[members].argmax()]
            box = self.cuts[best][1]
            worst[CUTS[level]] = (float(per_cut[best]), f"{self.name} {centre_um(box, self.dbu)}")
        return worst


def current_path(layout, top, nets, current, grid, tech):
    """DC density in each wire and cut of the 14 mA path, and the resistance of M1's source and M2's drain paths."""
    sheet, limit, kit_ohms = tech
    if not current > 0:
        raise CannotRun(f"the core current must be positive, not {current} mA")
    pitch = round(grid / layout.dbu)
    if pitch < 1:
        raise CannotRun(f"grid {grid} um is below the database unit")
    lower, upper, paths = cascode(nets, current)
    ideal = np.full(len(CUTS), IDEAL_CUT_OHMS)
    kit = np.array([kit_ohms[name] for name in CUTS])

    figures = {"core_current_ma": current, "grid_um": pitch * layout.dbu, "m1_fingers": lower, "m2_fingers": upper}
    density, per_cut, resistance = {}, {}, {}
    for name, net, injections, has_port in paths:
        network = Network(nets, net, name, injections, has_port, pitch, sheet, layout.dbu)
        figures[f"grid_cells_{name}"] = network.count
        if has_port and not network.ports:
            raise CannotRun(f"net {name} has no label on a metal")
        physical = network.solve(kit)
        for store, found in ((density, network.densities(physical, sheet)),
                             (per_cut, network.cut_currents(physical, kit))):
            for layer, (value, place) in found.items():
                if value > store.get(layer, (-1.0, ""))[0]:
                    store[layer] = (value, place)
        if has_port:
            resistance[name] = (network.resistance(network.solve(ideal), current),
                                network.resistance(physical, current))

    failed = []
    for layer in WIRES:
        value, place = density.get(layer, (0.0, "none"))
        key = f"density_{layer.lower()}"
        figures[f"{key}_ma_per_um"] = value
        figures[f"{key}_at"] = place
        figures[f"{key}_limit_ma_per_um"] = limit[layer] / DENSITY_MARGIN
        if value > limit[layer] / DENSITY_MARGIN:
            failed.append(f"{key}_ma_per_um")
    for layer in CUTS:
        value, place = per_cut.get(layer, (0.0, "none"))
        key = layer.lower()
        figures[f"{key}_ma_per_cut"] = value
        figures[f"{key}_at"] = place
        figures[f"{key}_limit_ma_per_cut"] = limit[layer] / DENSITY_MARGIN
        figures[f"{key}_cut_ohm"] = kit_ohms[layer]
        if value > limit[layer] / DENSITY_MARGIN:
            failed.append(f"{key}_ma_per_cut")
    for key, name in (("m1_source", VSS), ("m2_drain", DRAIN)):
        metal, with_cuts = resistance[name]
        figures[f"{key}_metal_ohm"] = metal
        figures[f"{key}_with_cuts_ohm"] = with_cuts
        if with_cuts > PATH_OHMS:
            failed.append(f"{key}_with_cuts_ohm")
    figures["path_limit_ohm"] = PATH_OHMS
    return figures, failed


def measure(path, top_name=None, ring=False, current=None, grid=GRID_UM, lef=TECH_LEF, itf=TYPICAL_ITF):
    layout, top = load(path, top_name)
    um = lambda value: round(value / layout.dbu)
    if flat(layout, top, ACTIV).is_empty():
        raise CannotRun(f"no Activ ({ACTIV[0]}/{ACTIV[1]}) under {top.name}")
    if all(flat(layout, top, layer).is_empty() for layer in METALS.values()):
        raise CannotRun(f"no Metal1 to Metal5 or TopMetal2 under {top.name}")
    # An unreadable LEF stops the run before any figure
    tech = technology(lef, itf) if current is not None else None
    figures = lu_b(layout, top, um)
    for name in METALS:
        figures.update(wide_space(layout, top, name, um))
    failed = [name for name, value in figures.items() if name.endswith("violations") and value]
    notes = []
    if ring or current is not None:
        nets = Nets(layout, top)
        if ring:
            found, bad, notes = tie_ring(layout, top, nets)
            figures.update(found)
            failed += bad
        if current is not None:
            found, bad = current_path(layout, top, nets, current, grid, tech)
            figures.update(found)
            failed += bad
    return figures, failed, notes


def main(argv):
    parser = argparse.ArgumentParser(prog="layout_rules.py")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    parser.add_argument("--ring", action="store_true", help="check the substrate tie ring and its straps to vss")
    parser.add_argument("--current", type=float, metavar="MA",
                        help="core current: check DC density and resistance of the path from d to vss")
    parser.add_argument("--grid", type=float, default=GRID_UM, metavar="UM", help="grid of the current solve")
    parser.add_argument("--lef", default=str(TECH_LEF), help="tech LEF with sheet resistances and current limits")
    parser.add_argument("--itf", default=str(TYPICAL_ITF), help="ITF with the resistance of each cut")
    parser.add_argument("--open", action="append", default=[], metavar="FIGURE",
                        help="a gated figure listed as not yet met: printed as open, not failed; "
                             "an open figure that passes fails the run")
    try:
        options = parser.parse_args(argv)
    except SystemExit as error:
        return 2 if error.code else 0
    try:
        figures, failed, notes = measure(options.gds, options.top, options.ring, options.current,
                                         options.grid, options.lef, options.itf)
    except CannotRun as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for note in notes:
        print(f"layout_rules: {note}", file=sys.stderr)
    listed = [name for name in failed if name in options.open]
    failed = [name for name in failed if name not in options.open]
    stale = [name for name in options.open if name not in listed]
    if listed:
        print(f"layout_rules: OPEN ({', '.join(listed)})", file=sys.stderr)
    if stale:
        print(f"layout_rules: listed open but not failed, so its row must go ({', '.join(stale)})",
              file=sys.stderr)
    if failed:
        print(f"layout_rules: FAIL ({', '.join(failed)})", file=sys.stderr)
    return 1 if failed or stale else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
