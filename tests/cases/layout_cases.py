"""Small GDS cases for layout/measure.py.

Run as a script to write them into a folder: python3 tests/cases/layout_cases.py DIR
"""
import sys
from pathlib import Path

import pya

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)


def _write(path, boxes):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for spec, (x0, y0, x1, y1) in boxes:
        top.shapes(layout.layer(*spec)).insert(pya.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


# UNIT ARRAYS
# Rows of unit gates of 8 um x 1 um, 4 um apart, over one active in a well. The gates of device A
# are joined by a poly bar above the row, those of B by one below it, and a dummy's gate has its
# own contact onto a strip of diffusion of the well beside its channel. Rows stack 30 um apart, and
# poly lines left and right of them join the A bars and the B bars of every row.

def array(folder, name, rows, ring=True):
    width = 4 * max(len(row) for row in rows)
    boxes = []
    for r, row in enumerate(rows):
        y = -30 * r
        boxes += [(NWELL, (-2, y - 4, width + 2, y + 14)), (ACTIV, (-0.5, y + 1, width, y + 9))]
        a = [k for k, letter in enumerate(row) if letter == "A"]
        b = [k for k, letter in enumerate(row) if letter == "B"]
        for k, letter in enumerate(row):
            x = 4 * k + 1
            if letter == "A":
                boxes.append((GATPOLY, (x, y + 0.5, x + 1, y + 12)))
            elif letter == "B":
                boxes.append((GATPOLY, (x, y - 1, x + 1, y + 9.5)))
            else:
                boxes.append((GATPOLY, (x, y + 0.5, x + 1, y + 9.5)))
                boxes.append((ACTIV, (x + 1.2, y + 9, x + 2.2, y + 12)))
                boxes.append((GATPOLY, (x, y + 9.5, x + 1.3, y + 10.5)))
                boxes.append((CONT, (x + 1.1, y + 9.8, x + 1.5, y + 10.2)))
        if a:
            boxes.append((GATPOLY, (-1.5, y + 11, 4 * max(a) + 2, y + 12)))
        if b:
            boxes.append((GATPOLY, (4 * min(b) + 1, y - 1.5, width + 1, y - 0.5)))
        if ring:
            boxes += _ring((-4, y - 6, width + 4, y + 16))
    bottom = -30 * (len(rows) - 1)
    boxes += [(GATPOLY, (-1.5, bottom + 11, -1.0, 12)), (GATPOLY, (width + 0.5, bottom - 1.5, width + 1, -0.5))]
    return _write(Path(folder) / f"{name}.gds", boxes)


def _ring(outer, width=0.5):
    x0, y0, x1, y1 = outer
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    return [(ACTIV, s) for s in sides] + [(PSD, s) for s in sides]


# CHOPPER GROUPS
# Two switch gates of 0.4 um length, 2 um apart, with or without a closed P+ ring around them, and
# a ring with one side missing.

def switches(folder, name, ring):
    boxes = [(ACTIV, (0, 0, 1.2, 4)), (GATPOLY, (0.4, -0.2, 0.8, 4.2)),
             (ACTIV, (3.2, 0, 4.4, 4)), (GATPOLY, (3.6, -0.2, 4.0, 4.2))]
    if ring == "closed":
        boxes += _ring((-3, -3, 7.4, 7))
    elif ring == "open":
        boxes += _ring((-3, -3, 7.4, 7))[:3] + [(PSD, (6.9, -3, 7.4, 7))]
    return _write(Path(folder) / f"{name}.gds", boxes)


def all_cases(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return {
        "common": array(folder, "common", ["DABBAD", "DBAABD"]),
        "clustered": array(folder, "clustered", ["DAABBD", "DBBAAD"]),
        "no_end_dummy": array(folder, "no_end_dummy", ["ABBAD", "DBAABD"]),
        "no_ring": array(folder, "no_ring", ["DABBAD"], ring=False),
        "switches_ringed": switches(folder, "switches_ringed", "closed"),
        "switches_open_ring": switches(folder, "switches_open_ring", "open"),
        "switches_bare": switches(folder, "switches_bare", None),
    }


if __name__ == "__main__":
    for name, path in all_cases(sys.argv[1]).items():
        print(name, path)
