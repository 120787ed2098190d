#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# WIDE-LINE SPACING
# (least space, line wider than, parallel run longer than), in um
LOWER_METAL = [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]
WIDE_RULES = {
    "metal1": [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)],
    "metal2": LOWER_METAL,
    "metal3": LOWER_METAL,
    "metal4": LOWER_METAL,
    "metal5": LOWER_METAL,
    "topmetal2": [(5.0, 5.0, 50.0)],
}

CIRCLE_POINTS = 720  # halo error under 1 nm at 100 um


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: name the top cell, the file has these top cells: {names}")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# LU.B
def n_plus_and_ties(layout, cell):
    """N+ Activ and substrate ties, both in PWell, as the kit's DRC deck derives them.

    N+ is Activ under neither pSD nor nSD:block, whether or not nSD is drawn, and PWell is
    all that is outside NWell and PWell:block. A tie is P+ Activ (Activ under pSD) in PWell. We also require a tie to hold a
    Cont, because P+ Activ without a contact ties nothing to vss.
    """
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    wells = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)

    n_plus = activ - psd - shapes(layout, cell, NSD_BLOCK) - wells
    ties = ((activ & psd) - wells).interacting(shapes(layout, cell, CONT))
    return n_plus.merged(), ties.merged()


def circle(radius):
    """Polygon inscribed in a circle, so that the halo errs toward a longer distance."""
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([
        db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
        for k in range(CIRCLE_POINTS)
    ])


def lub_worst_um(n_plus, ties, dbu):
    """Largest distance from any point of N+ to the nearest tie.

    The kit's deck passes an N+ area when any part of it reaches a tie's halo, so the halo is
    grown here until it covers every point, to one database unit.
    """
    edges = list(ties.edges().each())

    # Every edge is swept by the circle on its own, which runs a hundred times faster than
    # the Minkowski sum of whole polygons with a fine circle.
    def covered(radius):
        disk = circle(radius)
        halo = ties + db.Region([disk.minkowski_sum(edge, False) for edge in edges])
        return (n_plus - halo).is_empty()

    extent = (n_plus + ties).bbox()
    near, far = 0, math.ceil(math.hypot(extent.width(), extent.height())) + 1
    while far - near > 1:
        middle = (near + far) // 2
        if covered(middle):
            far = middle
        else:
            near = middle
    return far * dbu


# WIDE-LINE SPACING
def wide_space_violations(metal, rules, dbu):
    """Places where a line beside a wide line is closer than the rule over a long parallel run."""
    markers = db.Region()
    for space, width, run in rules:
        half_width = round(width / 2 / dbu)
        wide = metal.sized(-half_width).sized(half_width)

        # Shielding is off because the wide part lies on its own line's edges, which would
        # hide every pair. The run must exceed its limit, hence one database unit more.
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Region.Projection, None,
            round(run / dbu) + 1, None, False,
        )
        markers += pairs.polygons()
    return markers.merged().count()


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu

    n_plus, ties = n_plus_and_ties(layout, cell)
    if n_plus.is_empty():
        raise RuleError(f"{path}: no N+ Activ outside NWell in {cell.name}")
    if ties.is_empty():
        raise RuleError(f"{path}: N+ Activ but no contacted substrate tie in {cell.name}")

    metals = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
    if all(metal.is_empty() for metal in metals.values()):
        raise RuleError(f"{path}: no shapes on Metal1 to TopMetal2 in {cell.name}")

    figures = {"lub_worst_um": round(lub_worst_um(n_plus, ties, dbu), 3)}
    per_layer = {
        f"wide_space_{name}": wide_space_violations(metal, WIDE_RULES[name], dbu)
        for name, metal in metals.items()
    }
    figures["wide_space_violations"] = sum(per_layer.values())
    figures.update(per_layer)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing of a GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?", help="top cell (default: the single top cell)")
    arguments = parser.parse_args()

    try:
        figures = measure(arguments.gds, arguments.cell)
    except RuleError as error:
        sys.exit(f"rules: {error}")

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
