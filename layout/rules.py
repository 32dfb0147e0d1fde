#!/usr/bin/env python3
"""LU.b and the wide-metal spacing rules of SG13G2, measured on one flattened GDS cell."""

import math
import os
import sys
from pathlib import Path

import klayout.db as db

# GDS layers, SG13G2 Layout Rules, section 2 Layer Table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
IND = (27, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0)}
TOPMETAL2 = (134, 0)

# SG13G2 Layout Rules, section 7.2.2 Additional Rules for Substrate and NWell Ties (LU.b)
LU_B_REACH = 20.0

# wider than, parallel run above, least space (um)
# SG13G2 Layout Rules, section 5.16 Metal1 (M1.e, M1.f) and section 5.17 Metal(n=2-5) (Mn.e, Mn.f)
METAL1_WIDE = (0.3, 1.0, 0.22)
METALN_WIDE = (0.39, 1.0, 0.24)
METAL_10UM = (10.0, 10.0, 0.6)
# SG13G2 Layout Rules, section 5.25 TopMetal2 (TM2.bR), which is not checked within IND
TOPMETAL2_WIDE = (5.0, 50.0, 5.0)

# The tie reach is drawn as a polygon of 1024 corners on the database grid. At a 25 um radius it
# departs from the true circle by about 1 nm, which is one database unit.
CIRCLE_CORNERS = 1024


class RuleError(Exception):
    pass


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()

    # The reader prints its warnings on standard output. They go to standard error instead, so that
    # standard output holds nothing but figures.
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    finally:
        os.dup2(saved, 1)
        os.close(saved)

    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path} has no cell {cell_name}")
    cell.flatten(True)
    return layout, cell


def drawn(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index)).merged()


def circle(radius):
    step = 2 * math.pi / CIRCLE_CORNERS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_CORNERS)])


def reach(ties, radius):
    """Every point within radius of a tie: the ties and a stadium around each of their edges."""
    disc = circle(radius)
    region = ties.dup()
    for edge in ties.edges().each():
        region.insert(disc.minkowski_sum(edge, False))
    return region


def farthest_from_ties(nplus, ties):
    """Largest distance (dbu) from any point of nplus to the nearest tie."""
    if ties.is_empty():
        return math.inf
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def least_wide_space(metal, rule, dbu, exclude=None):
    """Wide lines of metal, and the least space (dbu) beside one of them over a long enough run."""
    width, run, limit = (round(value / dbu) for value in rule)
    base = metal if exclude is None else metal - exclude
    wide = base.sized(-(width // 2)).sized(width // 2).merged()
    if wide.is_empty():
        return 0, None

    # The wide line's own edges face its neighbours. The search grows until something is found, so
    # the space is the true least one and not just the first below a fixed window.
    sides = wide.edges() & metal.edges()
    others = metal.edges()
    box = metal.bbox()
    extent = box.width() + box.height()
    distance = 2 * limit
    while True:
        pairs = sides.separation_check(others, distance, False, db.Metrics.Projection, None, run + 1, None)
        if not pairs.is_empty():
            return wide.count(), min(pair.distance() for pair in pairs.each())
        if distance > extent:
            return wide.count(), None
        distance *= 2


def um(value, dbu):
    return f"{value * dbu:.3f}"


def measure(layout, cell):
    dbu = layout.dbu
    lines = []
    margins = []

    # N+ active and substrate ties in PWell
    # SG13G2 Layout Rules: nSD is NOT(pSD OR nSD:block) in section 5.11 nSD:block, and PWell is
    # NOT(NWell OR PWell:block) in section 2 Layer Table.
    activ = drawn(layout, cell, ACTIV)
    psd = drawn(layout, cell, PSD)
    not_pwell = drawn(layout, cell, NWELL) + drawn(layout, cell, PWELL_BLOCK)
    nplus = activ - psd - drawn(layout, cell, NSD_BLOCK) - not_pwell
    ties = (activ & psd) - not_pwell
    if nplus.is_empty():
        raise RuleError("no N+ active outside NWell, so LU.b has nothing to judge")

    # LU.b
    distance = farthest_from_ties(nplus, ties)
    limit = round(LU_B_REACH / dbu)
    lines.append(("lu_b_nplus_areas", nplus.count()))
    lines.append(("lu_b_ties", ties.count()))
    if math.isinf(distance):
        lines += [("lu_b_max_distance_um", "inf"), ("lu_b_margin_um", "-inf")]
        margins.append(-math.inf)
    else:
        lines += [("lu_b_max_distance_um", um(distance, dbu)), ("lu_b_margin_um", um(limit - distance, dbu))]
        margins.append(limit - distance)

    # metal layers
    metals = {name: drawn(layout, cell, layer) for name, layer in METALS.items()}
    topmetal2 = drawn(layout, cell, TOPMETAL2)
    if all(region.is_empty() for region in metals.values()) and topmetal2.is_empty():
        raise RuleError("no metal on Metal1 to Metal5 or TopMetal2, so the spacing rules have nothing to judge")

    # wide-line spacing, per layer and worst of each group
    groups = [
        ("metal1_wide", "wide", [("metal1", metals["metal1"], None)], METAL1_WIDE),
        ("metal2_5_wide", "wide", [(name, metals[name], None) for name in ("metal2", "metal3", "metal4", "metal5")],
         METALN_WIDE),
        ("metal_10um", "10um", [(name, metals[name], None) for name in METALS], METAL_10UM),
        ("topmetal2_wide", "wide", [("topmetal2", topmetal2, drawn(layout, cell, IND))], TOPMETAL2_WIDE),
    ]
    for group, suffix, layers, rule in groups:
        limit = round(rule[2] / dbu)
        worst = None
        for name, region, exclude in layers:
            count, space = least_wide_space(region, rule, dbu, exclude)
            lines.append((f"{name}_{suffix}_lines", count))
            if count and space is None:
                lines.append((f"{name}_{suffix}_neighbours", 0))
            if space is not None:
                lines.append((f"{name}_{suffix}_space_um", um(space, dbu)))
                worst = space if worst is None else min(worst, space)
        if worst is not None:
            lines.append((f"{group}_space_margin_um", um(worst - limit, dbu)))
            margins.append(worst - limit)
    return lines, margins


def main(argv):
    if len(argv) != 3:
        print("usage: rules.py LAYOUT.gds TOP_CELL", file=sys.stderr)
        return 2
    try:
        lines, margins = measure(*load(argv[1], argv[2]))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for name, value in lines:
        print(f"{name} = {value}")
    return 1 if any(margin < 0 for margin in margins) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
