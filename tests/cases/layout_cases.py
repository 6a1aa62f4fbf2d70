"""Small GDS cases for layout/measure.py, a clean case and a violation of each rule.

Run as a script to write them into a folder: python3 tests/cases/layout_cases.py DIR
"""
import sys
from pathlib import Path

import pya

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def _write(path, boxes):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for spec, (x0, y0, x1, y1) in boxes:
        top.shapes(layout.layer(*spec)).insert(pya.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


# LATCH-UP
# An N+ area of 5 um x 5 um outside any well and one substrate tie starting gap um right of its left
# edge, so the farthest point of the N+ area lies exactly gap um from the tie.

def latchup(folder, gap):
    return _write(Path(folder) / f"latchup_{gap:g}.gds", [
        (ACTIV, (0, 0, 5, 5)),
        (ACTIV, (gap, 0, gap + 1, 5)),
        (PSD, (gap - 0.1, -0.1, gap + 1.1, 5.1)),
    ])


# SPACING BESIDE WIDE LINES
# A wide line and a thin neighbour at the given space, over a parallel run of the given length.

def wide(folder, name, spec, width, run, space):
    return _write(Path(folder) / f"{name}.gds", [
        (spec, (0, 0, run, width)),
        (spec, (0, width + space, run, width + space + 0.3)),
    ])


# PAIR CENTROIDS
# Four unit gates of 8 um x 1 um over one active in a well, two for each device: each device's
# strips are joined by a poly bar of its own (device 1 above, device 2 below).

def centroid(folder, pattern):
    boxes = [(NWELL, (-2, -4, 4 * len(pattern) + 2, 14)), (ACTIV, (-0.5, 1, 4 * len(pattern), 9))]
    ones = [k for k, letter in enumerate(pattern) if letter == "A"]
    twos = [k for k, letter in enumerate(pattern) if letter == "B"]
    for k in ones:
        boxes.append((GATPOLY, (4 * k + 1, 0.5, 4 * k + 2, 11)))
    for k in twos:
        boxes.append((GATPOLY, (4 * k + 1, -1, 4 * k + 2, 9.5)))
    boxes.append((GATPOLY, (4 * min(ones) + 1, 10.5, 4 * max(ones) + 2, 11.5)))
    boxes.append((GATPOLY, (4 * min(twos) + 1, -1.5, 4 * max(twos) + 2, -0.5)))
    return _write(Path(folder) / f"centroid_{pattern}.gds", boxes)


def all_cases(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return {
        "latchup_clean": latchup(folder, 15),
        "latchup_violation": latchup(folder, 25),
        "m1_clean": wide(folder, "m1_clean", METAL1, 0.5, 5, 0.25),
        "m1_violation": wide(folder, "m1_violation", METAL1, 0.5, 5, 0.20),
        "m1_short_run": wide(folder, "m1_short_run", METAL1, 0.5, 0.8, 0.20),
        "m3_clean": wide(folder, "m3_clean", METAL3, 0.5, 5, 0.30),
        "m3_violation": wide(folder, "m3_violation", METAL3, 0.5, 5, 0.22),
        "m2_huge_clean": wide(folder, "m2_huge_clean", METAL2, 12, 12, 0.7),
        "m2_huge_violation": wide(folder, "m2_huge_violation", METAL2, 12, 12, 0.5),
        "tm2_clean": wide(folder, "tm2_clean", TOPMETAL2, 6, 60, 5.5),
        "tm2_violation": wide(folder, "tm2_violation", TOPMETAL2, 6, 60, 4),
        "centroid_common": centroid(folder, "ABBA"),
        "centroid_clustered": centroid(folder, "AABB"),
    }


if __name__ == "__main__":
    for name, path in all_cases(sys.argv[1]).items():
        print(name, path)
