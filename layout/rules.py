"""Two of the kit's layout rules, measured by the project on a drawn block (specification, "Netlists and
layout rules"), with KLayout's Python module:

  LU.b  every part of an N+ area outside a well lies within 20 um of a substrate tie. Printed as the
        largest distance from any point of N+ outside a well to the nearest tie, lu_b_worst_um.
  wide-line spacing: the space beside a wide line over a parallel run,
        Metal1      0.22 um beside lines wider than 0.3 um, run above 1 um
        Metal2..5   0.24 um beside lines wider than 0.39 um, run above 1 um
        Metal2..5   0.60 um where both width and run pass 10 um
        TopMetal2   5.0 um beside lines wider than 5 um, run above 50 um
        Printed as the least margin, spacing minus the rule's value, over every wide line and every
        neighbour within the rule's value plus WINDOW_UM: wide_space_margin_um (negative is a violation).

Layers (IHP SG13G2 GDS numbers): Activ 1/0, pSD 14/0, NWell 31/0, Metal1 8/0, Metal2 10/0, Metal3 30/0,
Metal4 50/0, Metal5 67/0, TopMetal2 134/0. N+ outside a well is Activ not under pSD and not in NWell (this
includes the channels, which lie in the N+ area's outline); a substrate tie is Activ under pSD outside
NWell.

Usage: python3 layout/rules.py [--check] [--no-nplus] GDS [[--no-nplus] GDS ...]; prints one block of
figures per file and, for several files, the worst of each. --no-nplus declares that the next file holds no
N+ outside a well (a block with no MOS, such as the decoupling block): its LU.b is printed as having nothing
to hold and left out of lu_b_worst_um (not printed when no file had any), and the file fails if it has N+
outside a well after all. With --check it also exits 3 when a figure misses its rule (LU.b above
20 um, a negative margin): `make rules` runs it so in CI. Exits non-zero on a missing or unreadable GDS, a file with no top cell, no N+
at all (then there is nothing that LU.b can hold, which the project's blocks never are), or N+ with no
substrate tie at all (LU.b fails everywhere).
"""

import math
import sys

import klayout.db as kdb

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
LU_B_UM = 20.0
# (name, layer, width above, run above, space) per rule
WIDE_RULES = [
    ("M1.e", (8, 0), 0.30, 1.0, 0.22),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.60),
    ("M3.f", (30, 0), 10.0, 10.0, 0.60),
    ("M4.f", (50, 0), 10.0, 10.0, 0.60),
    ("M5.f", (67, 0), 10.0, 10.0, 0.60),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]
# Neighbours are looked for up to the rule's space plus this much, so that a passing layout prints its
# real margin; with no neighbour in reach the margin printed is this window (and says so).
WINDOW_UM = 2.0
CIRCLE_SIDES = 256
LU_B_RESOLUTION_UM = 0.005


class RuleError(Exception):
    """A layout that can't be measured."""


def load(path):
    """Returns (layout, top cell). Fails on a missing, unreadable or empty file."""
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as exc:  # klayout raises RuntimeError with the reader's message
        raise RuleError(f"{path}: can't read the GDS: {exc}") from exc
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: needs exactly one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(layer[0], layer[1])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def circle(radius_dbu):
    """A polygon that the circle of this radius encloses (its vertices on the circle): a Minkowski sum
    with it never reaches further than the true distance, so a covered point is truly within reach."""
    pts = [kdb.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                     round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
           for k in range(CIRCLE_SIDES)]
    return kdb.Polygon(pts)


def lu_b_worst_um(layout, top, no_nplus=False):
    """Largest distance (um) from any point of N+ outside a well to the nearest substrate tie; None for a
    file declared to hold no N+ outside a well (no_nplus), which must hold none."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if no_nplus:
        if not nplus.is_empty():
            raise RuleError("declared with --no-nplus, but it has N+ outside a well: measure its LU.b")
        return None
    if nplus.is_empty():
        raise RuleError("no N+ outside a well: LU.b has nothing to hold (a block with no MOS is declared"
                        " with --no-nplus)")
    if ties.is_empty():
        raise RuleError("N+ outside a well and no substrate tie at all: LU.b fails everywhere")
    dbu = layout.dbu

    def covered(d_um):
        reach = ties.minkowski_sum(circle(d_um / dbu)) + ties if d_um > 0 else ties
        return (nplus - reach).is_empty()

    bbox = (nplus + ties).bbox()
    hi = math.hypot(bbox.width(), bbox.height()) * dbu + 1.0
    lo = 0.0
    if covered(lo):
        return 0.0
    while hi - lo > LU_B_RESOLUTION_UM:
        mid = 0.5 * (lo + hi)
        if covered(mid):
            hi = mid
        else:
            lo = mid
    return hi


def wide_margin(layout, top, rule):
    """Least (spacing - space) in um beside lines wider than `width` over a run above `run`, over pairs
    closer than space + WINDOW_UM; None where the layer has no such wide line."""
    name, layer, width, run, space = rule
    dbu = layout.dbu
    metal = region(layout, top, layer)
    if metal.is_empty():
        return None
    half = int(round(width / 2 / dbu)) + 1  # strictly wider than the rule's width
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    reach = int(round((space + WINDOW_UM) / dbu))
    min_run = int(round(run / dbu)) + 1  # strictly above the rule's run
    pairs = metal.space_check(reach, False, kdb.Metrics.Projection, None, min_run)
    touch = wide.sized(1)
    best = None
    for pair in pairs.each():
        on_wide = [kdb.Region(kdb.Box(e.p1, e.p2).enlarged(1, 1)).interacting(touch).count() > 0
                   for e in (pair.first, pair.second)]
        if not any(on_wide):
            continue
        margin = pair.distance() * dbu - space
        best = margin if best is None else min(best, margin)
    return WINDOW_UM if best is None else best


def measure(path, no_nplus=False):
    layout, top = load(path)
    out = {"lu_b_worst_um": lu_b_worst_um(layout, top, no_nplus)}
    margins = {}
    for rule in WIDE_RULES:
        margin = wide_margin(layout, top, rule)
        if margin is not None:
            margins[rule[0]] = margin
    out["wide_rules"] = margins
    out["wide_space_margin_um"] = min(margins.values()) if margins else WINDOW_UM
    return out


def main(argv):
    args = argv[1:]
    check = bool(args) and args[0] == "--check"
    if check:
        args = args[1:]
    files = []
    declared = False
    for arg in args:
        if arg == "--no-nplus":
            declared = True
            continue
        files.append((arg, declared))
        declared = False
    if not files or declared:
        print("usage: rules.py [--check] [--no-nplus] GDS [[--no-nplus] GDS ...]", file=sys.stderr)
        return 2
    worst_lu, worst_margin = None, None
    try:
        for path, no_nplus in files:
            res = measure(path, no_nplus)
            print(f"# {path}")
            if res["lu_b_worst_um"] is None:
                print("# LU.b: no N+ outside a well (declared --no-nplus): nothing for LU.b to hold")
            else:
                print(f"# LU.b: largest distance from N+ outside a well to a substrate tie {res['lu_b_worst_um']:.3f} um"
                      f" (rule: at most {LU_B_UM} um)")
            if not res["wide_rules"]:
                print(f"# wide-line spacing: no line wider than a rule's width on any layer; margin printed"
                      f" as the search window, {WINDOW_UM} um")
            for name, margin in res["wide_rules"].items():
                note = " (no neighbour within reach)" if margin == WINDOW_UM else ""
                print(f"# {name}: least margin {margin:.3f} um{note}")
            if res["lu_b_worst_um"] is not None:
                worst_lu = res["lu_b_worst_um"] if worst_lu is None else max(worst_lu, res["lu_b_worst_um"])
            m = res["wide_space_margin_um"]
            worst_margin = m if worst_margin is None else min(worst_margin, m)
    except RuleError as exc:
        print(f"rules.py: {exc}", file=sys.stderr)
        return 1
    if worst_lu is None:
        print("# no file had N+ outside a well: no lu_b_worst_um")
    else:
        print(f"lu_b_worst_um = {worst_lu:.4f}")
    print(f"wide_space_margin_um = {worst_margin:.4f}")
    lu_missed = worst_lu is not None and worst_lu > LU_B_UM
    if check and (lu_missed or worst_margin < 0):
        lu_text = "none to hold" if worst_lu is None else f"{worst_lu:.3f} um"
        print(f"rules.py: a rule is missed: LU.b {lu_text} (at most {LU_B_UM} um),"
              f" wide-line margin {worst_margin:.3f} um (at least 0)", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
