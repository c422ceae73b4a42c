"""scripts/layout_rules.py on small layouts with known answers, run as the Makefile runs it."""
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_rules.py"
ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)
POLY, CONT, VIA1 = (5, 0), (6, 0), (19, 0)
M1_SHEET = 0.135  # the tech LEF's RPERSQ of Metal1, which the script reads
# A lone substrate tie and a lone Metal1 square, far from the shapes under test, so that every
# layout has Activ and metal.
BASE = {ACTIV: [(-40, -40, -39, -39)], PSD: [(-40.2, -40.2, -38.8, -38.8)], M1: [(-40, -30, -39, -29)]}


def gds(tmp_path, shapes, base=True, name="t.gds", cells=("top",), labels=()):
    """Write boxes in um, {layer: [(left, bottom, right, top)]}, and labels, [(text, metal, x, y)], into
    every cell named."""
    layout = db.Layout()
    layout.dbu = 0.001
    merged = {layer: list(boxes) for layer, boxes in (BASE.items() if base else [])}
    for layer, boxes in shapes.items():
        merged.setdefault(layer, []).extend(boxes)
    for cell in cells:
        top = layout.create_cell(cell)
        for layer, boxes in merged.items():
            for box in boxes:
                top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for text, (number, _), x, y in labels:
            top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(x, y)))
    path = tmp_path / name
    layout.write(str(path))
    return path


def run(*args):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    return done.returncode, figures, done.stderr


def tie(x, y, size=1.0):
    """Activ with pSD over it at (x, y): a substrate tie outside NWell."""
    return {ACTIV: [(x, y, x + size, y + size)], PSD: [(x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]}


def join(*parts):
    out = {}
    for part in parts:
        for layer, boxes in part.items():
            out.setdefault(layer, []).extend(boxes)
    return out


# LU.b

@pytest.mark.parametrize("gap, fails", [(25.0, True), (15.0, False)])
def test_lu_b_distance_to_the_only_tie(tmp_path, gap, fails):
    # N+ Activ 1 um square whose far side is `gap` from the tie's near side.
    layout = join(tie(0, 0), {ACTIV: [(gap, 0, gap + 1, 1)]})
    rc, figures, _ = run(gds(tmp_path, layout))
    assert figures["lu_b_nplus_areas"] == 1
    assert figures["lu_b_max_um"] == pytest.approx(gap, abs=0.1)
    assert figures["lu_b_violations"] == (1 if fails else 0)
    assert rc == (1 if fails else 0)


def test_lu_b_distance_is_euclidean(tmp_path):
    # Farthest corner of the N+ square (14, 14) lies 13 um by 13 um from the tie's corner (1, 1).
    layout = join(tie(0, 0), {ACTIV: [(13, 13, 14, 14)], M1: [(0, 5, 1, 6)]})
    rc, figures, _ = run(gds(tmp_path, layout, base=False))
    assert figures["lu_b_max_um"] == pytest.approx(13 * math.sqrt(2), abs=0.1)
    assert rc == 0


def test_lu_b_every_part_of_a_long_area_counts(tmp_path):
    # A strip from 5 to 30 um away: its near end is close to the tie, its far end is not.
    layout = join(tie(0, 0), {ACTIV: [(6, 0, 31, 0.5)], M1: [(0, 5, 1, 6)]})
    rc, figures, _ = run(gds(tmp_path, layout, base=False))
    assert figures["lu_b_max_um"] == pytest.approx(30, abs=0.1)
    assert figures["lu_b_violations"] == 1 and rc == 1


def test_lu_b_tie_ring_around_a_far_centre(tmp_path):
    # A ring tie 100 um across and 2 um wide, pSD over the ring only; the centre of the N+ square
    # inside it lies 48 um from the ring.
    ring = {ACTIV: [(-50, -50, 50, -48), (-50, 48, 50, 50), (-50, -48, -48, 48), (48, -48, 50, 48)],
            PSD: [(-51, -51, 51, -47), (-51, 47, 51, 51), (-51, -47, -47, 47), (47, -47, 51, 47)]}
    layout = join(ring, {ACTIV: [(-1, -1, 1, 1)], M1: [(-10, -10, -9, -9)]})
    rc, figures, _ = run(gds(tmp_path, layout, base=False))
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_max_um"] == pytest.approx(48, abs=0.1)
    assert rc == 1


def test_lu_b_ignores_nplus_in_nwell_and_needs_a_tie(tmp_path):
    far_in_nwell = {ACTIV: [(60, 0, 61, 1)], NWELL: [(59, -1, 62, 2)]}
    rc, figures, _ = run(gds(tmp_path, far_in_nwell))
    assert figures["lu_b_nplus_areas"] == 0 and rc == 0
    no_tie = {ACTIV: [(0, 0, 1, 1)], M1: [(0, 5, 1, 6)]}
    rc, figures, _ = run(gds(tmp_path, no_tie, base=False, name="no_tie.gds"))
    assert figures["lu_b_max_um"] == math.inf and figures["lu_b_violations"] == 1 and rc == 1


# WIDE-LINE SPACE

def pair(layer, width, space, run, length=None):
    """A line `width` wide and `length` long beside a neighbour `space` away over `run`: on
    TopMetal2 as wide as the line, else 0.3 um wide and so not a wide line itself."""
    length = length or max(run + 2, 3)
    neighbour = width if layer == TM2 else 0.3
    return {layer: [(0, 0, length, width), (0, width + space, run, width + space + neighbour)]}


INF = math.inf


# `least` is the least space reported beside a wide line (inf: none with a long enough run).
@pytest.mark.parametrize("layer, name, width, space, runlen, fails, least", [
    (M1, "metal1", 0.5, 0.20, 2.0, True, 0.20),
    (M1, "metal1", 0.5, 0.23, 2.0, False, 0.23),
    (M1, "metal1", 0.5, 0.22, 2.0, False, 0.22),
    (M1, "metal1", 0.5, 0.20, 0.8, False, INF),
    (M1, "metal1", 0.3, 0.20, 2.0, False, INF),      # 0.3 um is not wider than 0.3 um
    (M2, "metal2", 0.5, 0.23, 2.0, True, 0.23),
    (M2, "metal2", 0.5, 0.25, 2.0, False, 0.25),
    (M2, "metal2", 0.5, 0.23, 0.8, False, INF),
    (M3, "metal3", 12.0, 0.5, 12.0, True, 0.5),      # Mn.f: 0.6 um beside a 10 um line, 10 um run
    (M3, "metal3", 12.0, 0.5, 9.0, False, 0.5),
    (M3, "metal3", 12.0, 0.61, 12.0, False, 0.61),
    (TM2, "topmetal2", 6.0, 4.0, 60.0, True, 4.0),
    (TM2, "topmetal2", 6.0, 5.5, 60.0, False, 5.5),
    (TM2, "topmetal2", 6.0, 4.0, 40.0, False, INF),
])
def test_wide_line_space(tmp_path, layer, name, width, space, runlen, fails, least):
    rc, figures, _ = run(gds(tmp_path, pair(layer, width, space, runlen)))
    assert figures[f"{name}_wide_space_violations"] == (1 if fails else 0)
    assert figures[f"{name}_wide_space_min_um"] == pytest.approx(least, abs=1e-3)
    assert rc == (1 if fails else 0)


def test_two_wide_lines_side_by_side_fail(tmp_path):
    # The kit's M1.e, a shielded separation check, lets this pair pass; the rule does not.
    layout = {M1: [(0, 0, 3, 0.5), (0, 0.7, 3, 1.2)]}
    rc, figures, _ = run(gds(tmp_path, layout))
    assert figures["metal1_wide_space_violations"] == 1 and rc == 1


def test_inductor_topmetal2_is_not_a_wide_line(tmp_path):
    layout = join(pair(TM2, 6.0, 4.0, 60.0), {IND: [(-1, -1, 70, 17)]})
    rc, figures, _ = run(gds(tmp_path, layout))
    assert figures["topmetal2_wide_parts"] == 0 and rc == 0


def test_lone_shapes_and_partial_runs_pass(tmp_path):
    layout = {M1: [(0, 0, 3, 0.5), (1, 0.5, 1.2, 0.6),           # a wide line with a short stub
                   (0, 5, 3, 5.5), (0, 5.5, 0.2, 8), (0.4, 5.5, 0.6, 8),  # a U with a 0.2 notch
                   (10, 0, 13, 0.5), (12.5, 0.7, 15, 0.9)],      # neighbours overlapping 0.5 um
              M2: [(0, 0, 3, 3), (0, 3, 0.2, 6)]}                # an L: wide corner, narrow arm
    rc, figures, _ = run(gds(tmp_path, layout))
    assert figures["metal1_wide_space_violations"] == 0
    assert figures["metal2_wide_space_violations"] == 0
    assert rc == 0


# CANNOT RUN

def test_missing_unreadable_and_empty_layouts_fail(tmp_path):
    assert run(tmp_path / "none.gds")[0] == 2
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a layout")
    assert run(garbage)[0] == 2
    assert run(gds(tmp_path, {}, base=False, name="empty.gds"))[0] == 2
    assert run(gds(tmp_path, {M1: [(0, 0, 1, 1)]}, base=False, name="no_activ.gds"))[0] == 2
    assert run(gds(tmp_path, tie(0, 0), base=False, name="no_metal.gds"))[0] == 2


def test_top_cell_is_named_or_single(tmp_path):
    path = gds(tmp_path, {}, cells=("one", "two"))
    rc, _, err = run(path)
    assert rc == 2 and "2 top cells" in err
    assert run(path, "three")[0] == 2
    rc, figures, _ = run(path, "two")
    assert rc == 0 and figures["metal1_shapes"] == 1


# CURRENT PATH
# One Activ holds M1 (gate g) and M2 (gate vcas) side by side, each one finger `width` wide along y:
# the vss strip, g, the shared x strip, vcas, the d strip. Each strip has one Cont across the finger.
# M1's source returns on a Metal1 bar of `squares` squares to the vss label; the bar runs on past the
# label by its own width, so that the port's chord is the one across the bar.

def cascode(width=1.0, squares=1.0, vss_on=M1, g_cont=True, labels=("vss", "g", "vcas", "d"), extra=None):
    feed = 0.25                                  # centre of the vss strip's Cont column
    port = feed - squares * width
    shapes = join(tie(-3, -3), {
        ACTIV: [(0, 0, 2.26, width)],
        POLY: [(0.6, -0.5, 0.73, width + 0.8), (0.5, width + 0.3, 0.83, width + 0.8),    # g
               (1.53, -0.8, 1.66, width + 0.5), (1.43, -0.8, 1.76, -0.3)],              # vcas
        CONT: [(0.25, 0, 0.35, width), (1.1, 0, 1.2, width), (1.95, 0, 2.05, width),
               (1.51, -0.63, 1.67, -0.47)] + ([(0.58, width + 0.47, 0.74, width + 0.63)] if g_cont else []),
        M1: [(port - width, 0, 0.5, width) if vss_on == M1 else (-0.6, 0, 0.5, width),
             (1.0, 0, 1.3, width), (1.8, 0, 2.3 + width, width),
             (0.5, width + 0.3, 0.83, width + 0.8), (1.43, -0.8, 1.76, -0.3)],
    }, extra or {})
    where = {"vss": (vss_on, port, width / 2), "g": (M1, 0.66, width + 0.55),
             "vcas": (M1, 1.6, -0.55), "d": (M1, 2.15, width / 2)}
    return shapes, [(name, *where[name]) for name in labels]


def run_current(tmp_path, shapes, labels, current, *options):
    return run(gds(tmp_path, shapes, labels=labels), "--current", current, *options)


@pytest.mark.parametrize("squares", [5.0, 10.0])
def test_source_path_resistance_of_a_bar(tmp_path, squares):
    rc, figures, err = run_current(tmp_path, *cascode(width=1.0, squares=squares), 1.0)
    assert figures["m1_fingers"] == 1 and figures["m2_fingers"] == 1
    assert figures["m1_source_metal_ohm"] == pytest.approx(squares * M1_SHEET, rel=0.01)
    assert figures["m1_source_with_cuts_ohm"] == pytest.approx(squares * M1_SHEET, rel=0.01)
    assert figures["m2_drain_metal_ohm"] < 0.05
    assert rc == 1 and "m1_source_with_cuts_ohm" in err


@pytest.mark.parametrize("squares, fails", [(0.7, False), (1.4, True)])
def test_source_path_resistance_gate(tmp_path, squares, fails):
    # 0.7 squares of Metal1 read 0.095 ohm; twice as many read twice that and fail.
    rc, figures, _ = run_current(tmp_path, *cascode(width=4.0, squares=squares), 1.0)
    assert figures["m1_source_metal_ohm"] == pytest.approx(squares * M1_SHEET, rel=0.01)
    assert figures["path_limit_ohm"] == 0.1
    assert rc == (1 if fails else 0)


def itf_with(tmp_path, ohms):
    """An ITF whose Via1 to TopVia1 each read `ohms` a cut."""
    path = tmp_path / "cuts.itf"
    path.write_text("".join(f"VIA {name} {{ FROM=A TO=B AREA=0.0361 RPV={ohms} }}\n"
                            for name in ("TopVia1", "Via4", "Via3", "Via2", "Via1")))
    return path


@pytest.mark.parametrize("count, pitch, fails", [(4, 0.48, True), (16, 0.24, False)])
def test_source_path_gate_counts_the_cuts(tmp_path, count, pitch, fails):
    # The vss bar rises through a column of Via1 cuts of 0.4 ohm each to a wide Metal2 bar with the
    # label. Metal alone passes either way (about 0.06 ohm with four cuts, which crowd the current, and
    # 0.035 with sixteen); four cuts add 0.1 ohm and fail, sixteen add 0.025 ohm and pass.
    first = 2.0 - (count - 1) * pitch / 2 - 0.095
    cuts = [(-0.5, first + n * pitch, -0.31, first + n * pitch + 0.19) for n in range(count)]
    extra = {VIA1: cuts, M2: [(-6.0, 0, -0.2, 4.0)]}
    shapes, labels = cascode(width=4.0, vss_on=M2, extra=extra)
    labels[0] = ("vss", M2, -1.0, 2.0)
    rc, figures, err = run_current(tmp_path, shapes, labels, 1.0, "--itf", itf_with(tmp_path, 0.4))
    assert figures["m1_source_metal_ohm"] < 0.08
    assert figures["m1_source_with_cuts_ohm"] == pytest.approx(figures["m1_source_metal_ohm"] + 0.4 / count,
                                                               abs=0.01)
    assert rc == (1 if fails else 0)
    assert ("m1_source_with_cuts_ohm" in err) == fails


def test_open_figure_is_printed_and_a_stale_one_fails(tmp_path):
    shapes, labels = cascode(width=4.0, squares=1.4)
    rc, _, err = run_current(tmp_path, shapes, labels, 1.0, "--open", "m1_source_with_cuts_ohm")
    assert rc == 0 and "OPEN (m1_source_with_cuts_ohm)" in err and "FAIL" not in err
    # Open for a figure that passes: the row must go, so the run fails.
    rc, _, err = run_current(tmp_path, shapes, labels, 1.0, "--open", "m1_source_with_cuts_ohm",
                             "--open", "m2_drain_with_cuts_ohm")
    assert rc == 1 and "m2_drain_with_cuts_ohm" in err.split("must go")[1]
    # A failing figure not listed still fails.
    shapes, labels = cascode(width=4.0, squares=1.4)
    rc, _, err = run_current(tmp_path, shapes, labels, 1.0, "--open", "density_metal1_ma_per_um")
    assert rc == 1 and "FAIL (m1_source_with_cuts_ohm)" in err


def test_density_of_a_bar_is_current_over_width(tmp_path):
    rc, figures, _ = run_current(tmp_path, *cascode(width=4.0, squares=0.5), 3.0)
    assert figures["density_metal1_ma_per_um"] == pytest.approx(3.0 / 4.0, rel=0.01)
    assert figures["density_metal1_limit_ma_per_um"] == pytest.approx(0.8)
    assert figures["density_metal1_at"].split()[0] in ("vss", "d")  # both bars carry 3 mA over 4 um
    assert rc == 0


def test_density_in_a_neck_fails(tmp_path):
    # A 1 um bar with a 0.3 um neck: 0.5 mA reads 0.5 mA/um in the bar and 1.67 mA/um in the neck.
    shapes, labels = cascode(width=1.0, squares=0.6)
    shapes[M1][0] = (-3.0, 0, -1.5, 1.0)
    shapes[M1] += [(-1.5, 0.35, -1.0, 0.65), (-1.0, 0, 0.5, 1.0)]
    labels[0] = ("vss", M1, -2.0, 0.5)
    rc, figures, err = run_current(tmp_path, shapes, labels, 0.5)
    assert figures["density_metal1_ma_per_um"] == pytest.approx(0.5 / 0.3, rel=0.02)
    assert rc == 1 and "density_metal1_ma_per_um" in err


@pytest.mark.parametrize("count, fails", [(4, False), (2, True)])
def test_cuts_share_the_current(tmp_path, count, fails):
    # The vss bar rises through one column of Via1 across its 2 um width to a Metal2 bar with the label.
    pitch = 0.48
    first = 1.0 - (count - 1) * pitch / 2 - 0.095
    cuts = [(-0.5, first + n * pitch, -0.31, first + n * pitch + 0.19) for n in range(count)]
    extra = {VIA1: cuts, M2: [(-3.0, 0, -0.2, 2.0)]}
    shapes, labels = cascode(width=2.0, vss_on=M2, extra=extra)
    labels[0] = ("vss", M2, -0.9, 1.0)
    # Two or four cuts at the kit's 9 ohm fail the path resistance, which is listed open here.
    rc, figures, err = run_current(tmp_path, shapes, labels, 1.0, "--open", "m1_source_with_cuts_ohm")
    assert figures["via1_ma_per_cut"] == pytest.approx(1.0 / count, rel=0.03)
    assert figures["via1_limit_ma_per_cut"] == pytest.approx(0.32)
    assert rc == (1 if fails else 0)
    assert ("via1_ma_per_cut" in err) == fails


def test_pmos_finger_on_d_is_not_m2(tmp_path):
    # A PMOS finger in an NWell beside M2, one side on d's Metal1 and the other and its gate on nets
    # of their own, as the high-band feedback switch stands on d: it is not one of M2's fingers. As in
    # the core, vcas has no label, so any gate but g would do for M2.
    extra = {ACTIV: [(7.0, 0, 8.26, 4.0)], NWELL: [(6.5, -1.0, 9.0, 5.0)], POLY: [(7.6, -0.5, 7.73, 4.5)],
             CONT: [(7.25, 0, 7.35, 4.0), (7.95, 0, 8.05, 4.0)], M1: [(6.2, 0, 7.4, 4.0), (7.85, 0, 8.2, 4.0)]}
    shapes, labels = cascode(width=4.0, squares=0.5, labels=("vss", "g", "d"), extra=extra)
    rc, figures, err = run_current(tmp_path, shapes, labels, 1.0)
    assert figures["m1_fingers"] == 1 and figures["m2_fingers"] == 1
    assert rc == 0, err


def test_current_path_cannot_run(tmp_path):
    shapes, labels = cascode(width=4.0, squares=0.5)
    rc, _, err = run_current(tmp_path, shapes, [label for label in labels if label[0] != "vss"], 1.0)
    assert rc == 2 and "no port label vss" in err
    rc, _, err = run(gds(tmp_path, cascode(width=4.0, squares=0.5, g_cont=False)[0], labels=labels, name="floating_gate.gds"),
                     "--current", 1.0)
    assert rc == 2 and "no finger has its gate on g" in err
    path = gds(tmp_path, shapes, labels=labels, name="good.gds")
    rc, _, err = run(path, "--current", 1.0, "--lef", tmp_path / "none.lef")
    assert rc == 2 and "cannot read the tech LEF" in err
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    assert run(path, "--current", 1.0, "--lef", empty)[0] == 2
    assert run(path, "--current", 1.0)[0] == 0


# SUBSTRATE TIE RING
# A tie ring 40 um across and 1 um wide around an N+ square, Metal1 over it with Cont, and a Metal2 ring
# over that with the vss label. Via1 joins them at `spacing` along the ring's middle line.

def ring_layout(spacing=6.0, corner_gap=False, via=True):
    bottom_left = -18.0 if corner_gap else -20.0
    sides = [(bottom_left, -20, 20, -19), (-20, 19, 20, 20), (-20, -19, -19, 19), (19, -19, 20, 19)]
    grow = lambda box, by: (box[0] - by, box[1] - by, box[2] + by, box[3] + by)
    shapes = {ACTIV: sides + [(-1, -1, 1, 1)], PSD: [grow(box, 0.2) for box in sides],
              CONT: [grow(box, -0.3) for box in sides], M1: list(sides), M2: list(sides)}
    if via:
        cuts = []
        for step in range(int(156 / spacing)):
            s = step * spacing  # along the 39 um square through the ring's middle, from (-19.5, -19.5)
            side, t = divmod(s, 39.0)
            x, y = [(-19.5 + t, -19.5), (19.5, -19.5 + t), (19.5 - t, 19.5), (-19.5, 19.5 - t)][int(side)]
            if corner_gap and x < -17.5 and y < -18.5:
                continue
            cuts.append((x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        shapes[VIA1] = cuts
    return shapes, [("vss", M2, 0.0, -19.5)]


def run_ring(tmp_path, shapes, labels):
    return run(gds(tmp_path, shapes, base=False, labels=labels), "--ring")


def test_closed_tied_ring_passes(tmp_path):
    rc, figures, _ = run_ring(tmp_path, *ring_layout(spacing=6.0))
    assert figures["ring_pieces"] == 1 and figures["ring_closed"] == 1
    assert figures["ring_floating_ties"] == 0 and figures["ring_joins"] == 26
    assert figures["ring_stack_gap_max_um"] == pytest.approx(6.0, abs=0.05)
    assert rc == 0


def test_ring_with_a_gap_at_a_corner_fails(tmp_path):
    rc, figures, err = run_ring(tmp_path, *ring_layout(corner_gap=True))
    assert figures["ring_closed"] == 0 and figures["ring_pieces"] == 1
    assert rc == 1 and "ring_closed" in err


def test_ring_without_metal_to_vss_fails(tmp_path):
    rc, figures, err = run_ring(tmp_path, *ring_layout(via=False))
    assert figures["ring_closed"] == 1
    assert figures["ring_floating_ties"] == 1 and figures["ring_joins"] == 0
    assert figures["ring_stack_gap_max_um"] == math.inf
    assert rc == 1 and "bottom side" in err


def test_ring_side_without_metal1_floats(tmp_path):
    shapes, labels = ring_layout()
    shapes[M1].remove((19, -19, 20, 19))
    rc, figures, err = run_ring(tmp_path, shapes, labels)
    assert figures["ring_closed"] == 1 and figures["ring_floating_ties"] == 1
    assert rc == 1 and "right side" in err


def test_ring_stacks_too_far_apart_fail(tmp_path):
    rc, figures, err = run_ring(tmp_path, *ring_layout(spacing=12.0))
    assert figures["ring_floating_ties"] == 0
    assert figures["ring_stack_gap_max_um"] == pytest.approx(12.0, abs=0.05)
    assert rc == 1 and "ring_stack_gap_max_um" in err


def test_ring_device_outside_fails(tmp_path):
    shapes, labels = ring_layout()
    shapes[ACTIV].append((5, -25, 6, -24))  # N+ below the ring, within LU.b's reach
    shapes[PSD].append((-20.2, -26, -19, -23))
    shapes[ACTIV].append((-20, -25.5, -19.5, -25))
    rc, figures, _ = run_ring(tmp_path, shapes, labels)
    assert figures["ring_closed"] == 0 and rc == 1


def test_ring_needs_the_vss_label(tmp_path):
    shapes, _ = ring_layout()
    rc, _, err = run_ring(tmp_path, shapes, [])
    assert rc == 2 and "no port label vss" in err


def test_metal_the_grid_cannot_join_fails(tmp_path):
    # A 0.04 um neck joins the bar in the layout but not on the 0.1 um grid, so the solve cannot run.
    shapes, labels = cascode(width=1.0, squares=0.6)
    shapes[M1][0] = (-3.0, 0, -1.5, 1.0)
    shapes[M1] += [(-1.5, 0.48, -1.0, 0.52), (-1.0, 0, 0.5, 1.0)]
    labels[0] = ("vss", M1, -2.0, 0.5)
    rc, _, err = run_current(tmp_path, shapes, labels, 0.5)
    assert rc == 2 and "no path to the port" in err
