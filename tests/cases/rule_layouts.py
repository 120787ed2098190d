#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Sketch:
    """One top cell, drawn in um."""

    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        for layer in (ACTIV, PSD, METAL1):
            self.box(layer, left, bottom, right, top)
        x, y = (left + right) / 2, (bottom + top) / 2
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def n_plus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def lines(self, layer, width, space, run, x=0.0):
        """Two lines of the same width side by side, overlapping over the given run."""
        self.box(layer, x, 0, x + width, run + 5)
        self.box(layer, x + width + space, 5, x + 2 * width + space, run + 10)

    def reference(self):
        """A tie and an N+ area 8 um from it, away from the metal under test."""
        self.tie(-100, 0, -98, 10)
        self.n_plus(-97, 0, -90, 10)

    def write(self, folder, name):
        self.layout.write(str(Path(folder) / f"{name}.gds"))


def lub_layouts(folder):
    # far edges 19 and 21 um from the tie
    for far in (19, 21):
        sketch = Sketch()
        sketch.tie(0, -10, 2, 40)
        sketch.n_plus(far - 8, 0, far + 2, 30)
        sketch.write(folder, f"lub_{far}")

    # a near area first, then a far one, and the other way round
    sketch = Sketch()
    sketch.tie(0, -10, 2, 40)
    sketch.n_plus(-5, 0, -1, 30)
    sketch.n_plus(3, 0, 20, 30)
    sketch.write(folder, "lub_5_18")

    sketch = Sketch()
    sketch.tie(0, -10, 2, 40)
    sketch.n_plus(-18, 0, -1, 30)
    sketch.n_plus(3, 0, 7, 30)
    sketch.write(folder, "lub_18_5")

    # far corner 12 um across and 16 um up from the tie's corner
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    sketch.n_plus(10, 10, 13, 17)
    sketch.write(folder, "lub_diagonal")

    # N+ in NWell is a well tap and does not count
    sketch = Sketch()
    sketch.tie(0, -10, 2, 40)
    sketch.n_plus(11, 0, 21, 30)
    sketch.box(NWELL, 30, -10, 60, 40)
    sketch.n_plus(40, 0, 50, 30)
    sketch.write(folder, "lub_nwell")

    # P+ without a contact beside the N+, the contacted tie 30 um from its far edge
    sketch = Sketch()
    sketch.tie(0, -10, 2, 40)
    sketch.n_plus(28, 0, 32, 30)
    sketch.box(ACTIV, 33, -10, 35, 40)
    sketch.box(PSD, 33, -10, 35, 40)
    sketch.write(folder, "lub_uncontacted")

    sketch = Sketch()
    sketch.n_plus(0, 0, 10, 10)
    sketch.box(METAL1, 0, 0, 10, 10)
    sketch.write(folder, "lub_no_tie")

    sketch = Sketch()
    sketch.tie(0, 0, 2, 10)
    sketch.write(folder, "lub_no_n_plus")


def spacing_layouts(folder):
    cases = {
        "metal2_023": (METAL2, 0.5, 0.23, 20),
        "metal2_025": (METAL2, 0.5, 0.25, 20),
        "metal2_narrow": (METAL2, 0.35, 0.23, 20),
        "metal2_short_run": (METAL2, 0.5, 0.23, 0.8),
        "metal2_run_1u5": (METAL2, 0.5, 0.23, 1.5),
        "metal2_wide_05": (METAL2, 12, 0.5, 15),
        "metal2_wide_05_short_run": (METAL2, 12, 0.5, 8),
        "metal5_023": (METAL5, 0.5, 0.23, 20),
        "metal1_021": (METAL1, 0.4, 0.21, 20),
        "metal1_023": (METAL1, 0.4, 0.23, 20),
        "metal1_narrow": (METAL1, 0.25, 0.21, 20),
        "topmetal2_4": (TOPMETAL2, 6, 4, 60),
        "topmetal2_4_short_run": (TOPMETAL2, 6, 4, 40),
    }
    for name, (layer, width, space, run) in cases.items():
        sketch = Sketch()
        sketch.reference()
        sketch.lines(layer, width, space, run)
        sketch.write(folder, name)

    # one violation on each of three layers
    sketch = Sketch()
    sketch.reference()
    sketch.lines(METAL1, 0.4, 0.21, 20)
    sketch.lines(METAL2, 0.5, 0.23, 20)
    sketch.lines(TOPMETAL2, 6, 4, 60, x=20)
    sketch.write(folder, "mixed")


def top_cell_layouts(folder):
    sketch = Sketch("first")
    sketch.reference()
    spare = sketch.layout.create_cell("second")
    spare.shapes(sketch.layout.layer(*METAL2)).insert(db.DBox(0, 0, 1, 1))
    sketch.write(folder, "two_tops")


def write_layouts(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    lub_layouts(folder)
    spacing_layouts(folder)
    top_cell_layouts(folder)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_layouts.py FOLDER")
    write_layouts(sys.argv[1])
