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
# A lone substrate tie and a lone Metal1 square, far from the shapes under test, so that every
# layout has Activ and metal.
BASE = {ACTIV: [(-40, -40, -39, -39)], PSD: [(-40.2, -40.2, -38.8, -38.8)], M1: [(-40, -30, -39, -29)]}


def gds(tmp_path, shapes, base=True, name="t.gds", cells=("top",)):
    """Write boxes in um, {layer: [(left, bottom, right, top)]}, into every cell named."""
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
    path = tmp_path / name
    layout.write(str(path))
    return path


def run(*args):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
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
