import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
PSD = (14, 0)
NSD = (7, 0)
GROW = 0.18  # um around the resistor body


def fix_cell(layout, cell, layers):
    poly = db.Region(cell.shapes(layout.layer(*GATPOLY)))
    body = db.Region(cell.shapes(layout.layer(*POLYRES)))
    if body.is_empty():
        return 0
    body = (body + poly.interacting(body)).merged()
    grown = body.sized(int(round(GROW / layout.dbu)))
    for layer in layers:
        cell.shapes(layout.layer(*layer)).insert(grown)
    return body.count()


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    fixed = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rhigh"):
            fixed += fix_cell(layout, cell, [EXTBLOCK, PSD, NSD])
        elif cell.name.startswith("rppd"):
            fixed += fix_cell(layout, cell, [EXTBLOCK, PSD])
        elif not db.Region(cell.shapes(layout.layer(*POLYRES))).is_empty():
            sys.exit(f"fix_gds: {cell.name} holds PolyRes but is no rppd or rhigh")
    if fixed == 0:
        sys.exit("fix_gds: no resistor body found")
    layout.write(target)
    print(f"fix_gds: {fixed} resistor bodies marked in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fix_gds.py RAW.gds FIXED.gds")
    main(sys.argv[1], sys.argv[2])
