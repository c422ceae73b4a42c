#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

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


def measure(path, top_name=None):
    layout, top = load(path, top_name)
    um = lambda value: round(value / layout.dbu)
    if flat(layout, top, ACTIV).is_empty():
        raise CannotRun(f"no Activ ({ACTIV[0]}/{ACTIV[1]}) under {top.name}")
    if all(flat(layout, top, layer).is_empty() for layer in METALS.values()):
        raise CannotRun(f"no Metal1 to Metal5 or TopMetal2 under {top.name}")
    figures = lu_b(layout, top, um)
    for name in METALS:
        figures.update(wide_space(layout, top, name, um))
    return figures


def main(argv):
    if not 1 <= len(argv) <= 2:
        print("usage: layout_rules.py GDS [TOP]", file=sys.stderr)
        return 2
    try:
        figures = measure(*argv)
    except CannotRun as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    failed = [name for name, value in figures.items() if name.endswith("violations") and value]
    if failed:
        print(f"layout_rules: FAIL ({', '.join(failed)})", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
