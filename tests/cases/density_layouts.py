#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
NAME_PROPERTY = 61


class Sketch:
    """One top cell and its device cells, drawn in um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.cell).shapes(index).insert(db.DBox(left, bottom, right, top))

    def port(self, name, layer, left, bottom, right, top):
        """Metal, pin and label, as Magic writes a port."""
        number = layer[0]
        self.box(layer, left, bottom, right, top)
        self.box((number, 2), left, bottom, right, top)
        text = db.DText(name, db.DTrans(db.DVector((left + right) / 2, (bottom + top) / 2)))
        self.cell.shapes(self.layout.layer(number, 25)).insert(text)

    def place(self, cell, name, x, y):
        instance = self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        instance.set_property(NAME_PROPERTY, name)

    def write(self, folder, name):
        self.layout.write(str(Path(folder) / f"{name}.gds"))


def cuts(sketch, layer, xs, ys, side, cell=None):
    for x in xs:
        for y in ys:
            sketch.box(layer, x, y, x + side, y + side, cell)


def fet(sketch):
    """A gate across a diffusion with two contacts on either side, and a contacted tap joined
    to the left side."""
    cell = sketch.layout.create_cell("fet")
    sketch.box(ACTIV, 0, 0, 2, 1, cell)
    sketch.box(GATPOLY, 0.9, -0.3, 1.1, 1.3, cell)
    sketch.box(ACTIV, -1.5, 0, -0.5, 1, cell)
    cuts(sketch, CONT, [0.3, 1.54], [0.2, 0.6], 0.16, cell)
    cuts(sketch, CONT, [-1.3, -0.9], [0.2, 0.6], 0.16, cell)
    sketch.box(METAL1, -1.5, 0, 0.8, 1, cell)
    sketch.box(METAL1, 1.2, 0, 2, 1, cell)
    return cell


def resistor(sketch, name, body, heads, contacts):
    cell = sketch.layout.create_cell(name)
    sketch.box(POLYRES, *body, cell)
    for head in heads:
        sketch.box(GATPOLY, *head, cell)
        sketch.box(METAL1, *head, cell)
    for x, y in contacts:
        sketch.box(CONT, x, y, x + 0.16, y + 0.16, cell)
    return cell


# LAYOUTS

def lines(folder):
    # Metal2 1 um and Metal1 0.5 um wide, 20 um long
    for name, layer, width in (("line_metal2", METAL2, 1.0), ("line_metal1", METAL1, 0.5)):
        sketch = Sketch()
        sketch.box(layer, 0, 0, 20, width)
        sketch.port("a", layer, 0, 0, 1, width)
        sketch.port("b", layer, 19, 0, 20, width)
        sketch.write(folder, name)

    # 4 um lines joined by nine Via1 cuts
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 10, 4)
    sketch.box(METAL2, 8, 0, 20, 4)
    cuts(sketch, VIA1, [8.5, 9.0, 9.5], [1.0, 2.0, 3.0], 0.19)
    sketch.port("a", METAL1, 0, 0, 1, 4)
    sketch.port("b", METAL2, 19, 0, 20, 4)
    sketch.write(folder, "via1_array")

    # Metal5 to TopMetal1 through two TopVia1 cuts
    sketch = Sketch()
    sketch.box(METAL5, 0, 0, 10, 4)
    sketch.box(TOPMETAL1, 8, 0, 20, 4)
    cuts(sketch, TOPVIA1, [8.5], [1.0, 2.5], 0.42)
    sketch.port("a", METAL5, 0, 0, 1, 4)
    sketch.port("b", TOPMETAL1, 19, 0, 20, 4)
    sketch.write(folder, "topvia1_pair")

    # 3 um Metal3 with a 0.6 um neck 2 um long in its middle
    sketch = Sketch()
    sketch.box(METAL3, 0, 0, 12, 3)
    sketch.box(METAL3, 12, 1.2, 14, 1.8)
    sketch.box(METAL3, 14, 0, 26, 3)
    sketch.port("a", METAL3, 0, 0, 1, 3)
    sketch.port("b", METAL3, 25, 0, 26, 3)
    sketch.write(folder, "neck")

    # Two nets, 1 um and 0.5 um wide
    sketch = Sketch()
    sketch.box(METAL2, 0, 0, 20, 1)
    sketch.port("a", METAL2, 0, 0, 1, 1)
    sketch.port("b", METAL2, 19, 0, 20, 1)
    sketch.box(METAL2, 0, 10, 20, 10.5)
    sketch.port("c", METAL2, 0, 10, 1, 10.5)
    sketch.port("d", METAL2, 19, 10, 20, 10.5)
    sketch.write(folder, "two_lines")

    # Metal1 pieces joined only through poly
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 5, 1)
    sketch.box(METAL1, 7, 0, 12, 1)
    sketch.box(GATPOLY, 4, 0.2, 8, 0.8)
    cuts(sketch, CONT, [4.3, 7.54], [0.42], 0.16)
    sketch.port("a", METAL1, 0, 0, 1, 1)
    sketch.port("a_far", METAL1, 11, 0, 12, 1)
    sketch.write(folder, "poly_bridge")


def legs(folder):
    # A copy leg from Metal2 up to Metal3, 1 um wide, through one or two Via2 cuts
    for name, xs in (("leg_one_cut", [9.0]), ("leg_two_cuts", [9.0, 9.5])):
        sketch = Sketch()
        sketch.box(METAL2, 0, 0, 10, 1)
        sketch.box(METAL3, 8, 0, 20, 1)
        cuts(sketch, VIA2, xs, [0.405], 0.19)
        sketch.port("a", METAL2, 0, 0, 1, 1)
        sketch.port("b", METAL3, 19, 0, 20, 1)
        sketch.write(folder, name)


def devices(folder):
    # a | m1 | inner | m2 | b, the inner net a 0.5 um Metal1 line with no label
    sketch = Sketch()
    cell = fet(sketch)
    sketch.place(cell, "m1", 0, 0)
    sketch.place(cell, "m2", 10, 0)
    sketch.box(METAL1, 2, 0.25, 8.5, 0.75)
    sketch.box(METAL1, -6, 0, -1.5, 1)
    sketch.port("a", METAL1, -6, 0, -5, 1)
    sketch.box(METAL1, 12, 0, 17, 1)
    sketch.port("b", METAL1, 16, 0, 17, 1)
    sketch.write(folder, "devices")


def resistors(folder):
    # r1 runs up 1 um on a 2 um wide body, r2 runs across 1 um on a 3 um wide body
    sketch = Sketch()
    upright = resistor(sketch, "upright", (0, 0, 2, 1), [(0, -0.5, 2, 0), (0, 1, 2, 1.5)],
                       [(x, y) for x in (0.3, 0.9, 1.5) for y in (-0.33, 1.17)])
    across = resistor(sketch, "across", (0, 0, 1, 3), [(-0.5, 0, 0, 3), (1, 0, 1.5, 3)],
                      [(x, 1.4) for x in (-0.33, 1.17)])
    sketch.place(upright, "r1", 0, 0)
    sketch.place(across, "r2", 10, 0)
    sketch.box(METAL1, -3, -0.5, 0, 0)
    sketch.port("p", METAL1, -3, -0.5, -2.5, 0)
    sketch.write(folder, "resistors")


# PATH TABLES AND OPERATING POINTS

TABLES = {
    "line": """
[[path]]
name = "line"
net = "a"
from = "port a"
to = "port b"
current = "main"
""",
    "two_ab": """
[[path]]
name = "ab"
net = "a"
from = "port a"
to = "port b"
current = "first"

[[path]]
name = "cd"
net = "c"
from = "port c"
to = "port d"
current = "second"
""",
    "two_cd": """
[[path]]
name = "cd"
net = "c"
from = "port c"
to = "port d"
current = "second"

[[path]]
name = "ab"
net = "a"
from = "port a"
to = "port b"
current = "first"
""",
    "devices": """
[nets]
inner = {device = "m1", other = "a"}

[[path]]
name = "into_m1"
net = "a"
from = "port a"
to = "m1"
current = "main"

[[path]]
name = "between"
net = "inner"
from = "m1"
to = "m2"
current = "main"
""",
    "resistors": """
[[path]]
name = "head"
net = "p"
from = "port p"
to = "r1"
current = "main"

[[body]]
name = "r1_body"
instance = "r1"
resistor = "rppd"
current = "main"

[[body]]
name = "r2_body"
instance = "r2"
resistor = "rhigh"
current = "main"
""",
    "bridge": """
[[path]]
name = "bridge"
net = "a"
from = "port a"
to = "port a_far"
current = "main"
""",
    "leg": """
[[path]]
name = "leg"
net = "a"
from = "port a"
to = "port b"
current = "leg"
""",
    "wrong_port": """
[[path]]
name = "wrong"
net = "a"
from = "port a"
to = "port d"
current = "first"
""",
    "wrong_device": """
[[path]]
name = "wrong"
net = "b"
from = "m1"
to = "port b"
current = "main"
""",
}

OPERATING_POINTS = {
    "main": "main_low = 0.4e-3\nmain_high = 0.25e-3\n",
    "main_swapped": "main_low = 0.25e-3\nmain_high = -0.4e-3\n",
    "two_first": "first_low = 1.2e-3\nfirst_high = 0.2e-3\nsecond_low = 0.3e-3\nsecond_high = 0.1e-3\n",
    "two_second": "first_low = 0.1e-3\nfirst_high = 0.3e-3\nsecond_low = 0.2e-3\nsecond_high = 1.2e-3\n",
    "leg": "leg_low = 0.57e-3\nleg_high = 1.7e-14\n",  # a band's copy leg at ff_cold, off in the other band
    "garbled": "main_low = 0.4e-3\nmain_high = four tenths\n",
    "one_mode": "main_low = 0.4e-3\n",
}


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines(folder)
    legs(folder)
    devices(folder)
    resistors(folder)
    for name, text in TABLES.items():
        (folder / f"{name}.toml").write_text(text.lstrip())
    for name, text in OPERATING_POINTS.items():
        (folder / f"{name}.op").write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: density_layouts.py FOLDER")
    write_cases(sys.argv[1])
