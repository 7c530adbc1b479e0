"""Add the EXTBlock and nSD marks that Magic leaves off rppd and rhigh."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    layer = {pair: layout.layer(*pair) for pair in (GATPOLY, SALBLOCK, EXTBLOCK, NSD)}
    grow = int(round(0.18 / layout.dbu))

    for cell in layout.each_cell():
        if cell.name.startswith("rppd"):
            marks = [EXTBLOCK]
        elif cell.name.startswith("rhigh"):
            marks = [EXTBLOCK, NSD]
        else:
            continue
        salblock = db.Region(cell.shapes(layer[SALBLOCK]))
        body = db.Region(cell.shapes(layer[GATPOLY])).interacting(salblock)
        mark = (body + salblock).merged().sized(grow)
        for pair in marks:
            cell.shapes(layer[pair]).insert(mark)

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
