import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "cells"))

import tafbridge_div as divider
from parts import (LINE, METAL1, METAL2, METAL3, METAL4, METAL4_PIN, METAL4_TEXT, VIA1, VIA2,
                   VIA3, Canvas, Resistor, boundary_and_nofill, grow, ring)

CELL = "tafbridge_div"
PORTS = ["outp", "tapp", "tapn", "outn", "cm", "vss"]
SIDE_PINS = {"outp", "outn", "tapp", "tapn"}

# ARRAY PITCHES
GAP_X = 1.0  # body to body; SalBlock space is 0.42 and SalBlock overlaps each body by 0.2
PITCH_X = divider.W + GAP_X
PITCH_Y = 7.4  # body 5.2, heads and implant 1.22, 0.98 between the implants of two rows
RING_SPACE = 1.0
RING_W = 0.5

# ROUTING
TRACK_PITCH = 1.2  # side tracks; two pin tracks sit two pitches apart, so their pins are 2.1 um apart
TRACK_OUTSIDE = 1.0  # outermost side track beyond the array's dummy column
CENTRE_CM = -1.5  # cm spine from the centre column
CENTRE_VSS = 0.9  # vss spine, over the centre dummy's head
PIN_H = 0.8
TOP_CLEAR = 0.4  # ring's outer edge to the pins
PAD = 0.4  # M2 and M3 landing pads under a via stack


def column_x(column):
    return column * PITCH_X


def row_y(row):
    return (len(divider.PATTERN) - 1 - row) * PITCH_Y


class Heads:
    """Every unit head in the array as (row, column, side), with its net and its centre."""

    def __init__(self, units, probe):
        self.net, self.centre, self.letter = {}, {}, {}
        low, high = probe.pins["low"].center(), probe.pins["high"].center()
        for unit in units:
            x, y = column_x(unit.column), row_y(unit.row)
            for side, net, pin in (("low", unit.low, low), ("high", unit.high, high)):
                key = (unit.row, unit.column, side)
                self.net[key] = net
                self.centre[key] = (x + pin.x, y + pin.y)
                self.letter[key] = divider.PATTERN[unit.row][unit.column]


class Nets:
    """Union-find over the heads, so the routes left to draw are known."""

    def __init__(self, keys):
        self.parent = {k: k for k in keys}

    def find(self, key):
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def pieces(self, keys):
        groups = {}
        for key in keys:
            groups.setdefault(self.find(key), []).append(key)
        return list(groups.values())


def stack(canvas, x, y, from_m1=False):
    """Vias from the head's M2 (or its M1) up to M4 at one point."""
    half = PAD / 2
    if from_m1:
        canvas.via(VIA1, x, y)
        canvas.box(METAL2, x - half, y - half, x + half, y + half)
    canvas.via(VIA2, x, y)
    canvas.box(METAL3, x - half, y - half, x + half, y + half)
    canvas.via(VIA3, x, y)


def build(out):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top)

    units = divider.units()
    resistors = []
    for unit in units:
        resistor = Resistor(unit.name, divider.W, divider.L, unit.low, unit.high).bind(canvas)
        resistor.x, resistor.y = column_x(unit.column), row_y(unit.row)
        resistors.append(resistor)
    check_centroids(units)
    probe = resistors[0]
    heads = Heads(units, probe)
    nets = Nets(heads.net)

    # UNITS AND DUMMIES
    for resistor in resistors:
        resistor.draw(canvas)
    for row, column in divider.dummies():
        canvas.place(probe.cell, column_x(column), row_y(row))

    # STRAPS ALONG A ROW
    # Heads of one net on one side of a row are neighbours, or stand either side of a dummy.
    runs = {}
    for key, net in heads.net.items():
        row, column, side = key
        runs.setdefault((row, side, net), []).append(key)
    for keys in runs.values():
        keys.sort(key=lambda k: k[1])
        for a, b in zip(keys, keys[1:]):
            between = divider.PATTERN[a[0]][a[1] + 1:b[1]]
            if between.strip("D"):
                raise ValueError(f"{heads.net[a]}: heads at columns {a[1]} and {b[1]} are not neighbours")
            nets.join(a, b)
        xs = [heads.centre[k][0] for k in keys]
        y = heads.centre[keys[0]][1]
        if len(keys) > 1:
            canvas.box(METAL2, min(xs) - 0.55, y - LINE / 2, max(xs) + 0.55, y + LINE / 2)

    # STRAPS BETWEEN ROWS
    # Facing heads of two rows join on M2. A top head that meets the top head of the row below
    # crosses its own row's unit on M3 (the end of the outn chain at tapn).
    for key, net in heads.net.items():
        row, column, side = key
        below = row + 1
        if side == "low" and heads.net.get((below, column, "high")) == net:
            other = (below, column, "high")
            x, y0 = heads.centre[key]
            y1 = heads.centre[other][1]
            canvas.box(METAL2, x - LINE / 2, y1 - LINE / 2, x + LINE / 2, y0 + LINE / 2)
            nets.join(key, other)
        if side == "high" and heads.net.get((below, column, "high")) == net and \
                nets.find(key) != nets.find((below, column, "high")):
            other = (below, column, "high")
            x, y0 = heads.centre[key]
            y1 = heads.centre[other][1]
            canvas.via(VIA2, x, y0)
            canvas.via(VIA2, x, y1)
            canvas.box(METAL3, x - LINE / 2, y1 - 0.25, x + LINE / 2, y0 + 0.25)
            nets.join(key, other)

    # SIDE TRACKS
    # Every piece still apart, and every side pin, lands on an M4 track beside the array through an
    # M2 extension of its head. A pin lands on a middle unit's head where it has one, so that no
    # chain current flows between the tap's pin and the middle resistor.
    last = len(divider.PATTERN[0]) - 2
    by_net = {}
    for key, net in heads.net.items():
        by_net.setdefault(net, []).append(key)
    landings = {}
    for net, keys in by_net.items():
        pieces = nets.pieces(keys)
        if len(pieces) == 1 and net not in SIDE_PINS:
            continue
        chosen = []
        for piece in pieces:
            ends = [k for k in piece if k[1] in (1, last)]
            if not ends:
                raise ValueError(f"{net}: a piece has no head at the array's side")
            ends.sort(key=lambda k: heads.letter[k] not in "AB")
            chosen.append(ends[0])
        landings[net] = chosen

    left = column_x(0) - TRACK_OUTSIDE
    right = column_x(len(divider.PATTERN[0]) - 1) + divider.W + TRACK_OUTSIDE
    tracks = {}
    for name, column, x0, step in (("left", 1, left, TRACK_PITCH), ("right", last, right, -TRACK_PITCH)):
        side_nets = sorted(n for n, keys in landings.items() if keys[0][1] == column)
        pins = [n for n in side_nets if n in SIDE_PINS]
        jumps = [n for n in side_nets if n not in SIDE_PINS]
        if len(pins) != 2 or len(jumps) != 1:
            raise ValueError(f"{name} side: expected two pin tracks and one jump, got {side_nets}")
        for k, net in enumerate([pins[0]] + jumps + [pins[1]]):
            tracks[net] = x0 + k * step

    outer = ring_box(probe)
    pin_top = outer[3] + TOP_CLEAR + PIN_H
    for net, keys in landings.items():
        x = tracks[net]
        ys = []
        for key in keys:
            hx, hy = heads.centre[key]
            canvas.box(METAL2, min(hx, x) - 0.25, hy - LINE / 2, max(hx, x) + 0.25, hy + LINE / 2)
            stack(canvas, x, hy)
            ys.append(hy)
        y1 = pin_top if net in SIDE_PINS else max(ys) + 0.25
        canvas.box(METAL4, x - LINE / 2, min(ys) - 0.25, x + LINE / 2, y1)

    # CENTRE SPINES
    # cm lands on its bar over the centre dummy. The centre dummy's heads are joined on M1 in the
    # gap at its right and reach the vss spine from the lower head.
    centre_row = next(r for r, row in enumerate(divider.PATTERN) if "A" in row)
    centre_column = len(divider.PATTERN[0]) // 2
    if divider.PATTERN[centre_row][centre_column] != "D":
        raise ValueError("the array's centre must be a dummy")
    dx, dy = column_x(centre_column), row_y(centre_row)
    low, high = probe.pins["low"], probe.pins["high"]
    cx = dx + low.center().x
    cm_x, vss_x = cx + CENTRE_CM, cx + CENTRE_VSS
    cm_key = next(k for k, n in heads.net.items() if n == "cm" and k[2] == "high")
    cm_y = heads.centre[cm_key][1]
    stack(canvas, cm_x, cm_y)
    canvas.box(METAL4, cm_x - LINE / 2, cm_y - 0.25, cm_x + LINE / 2, pin_top)

    link = dx + divider.W + GAP_X / 2
    canvas.box(METAL1, link - LINE / 2, dy + low.bottom, link + LINE / 2, dy + high.top)
    for pin in (low, high):
        canvas.box(METAL1, dx + pin.right - 0.2, dy + pin.bottom, link + LINE / 2, dy + pin.top)
    vss_y = dy + low.center().y
    stack(canvas, vss_x, vss_y, from_m1=True)
    ring_y = outer[3] - RING_W / 2
    stack(canvas, vss_x, ring_y, from_m1=True)
    canvas.box(METAL4, vss_x - LINE / 2, vss_y - 0.25, vss_x + LINE / 2, pin_top)

    # RING AND DUMMY TIES
    ring(canvas, grow(outer, -RING_W), substrate=True, width=RING_W)
    for row, column in divider.dummies():
        if column == centre_column:
            continue
        x, y = column_x(column), row_y(row)
        for pin in (low, high):
            if column == 0:
                canvas.box(METAL1, outer[0] + 0.15, y + pin.bottom, x + pin.left + 0.1, y + pin.top)
            else:
                canvas.box(METAL1, x + pin.right - 0.1, y + pin.bottom, outer[2] - 0.15, y + pin.top)

    # PINS
    for net in PORTS:
        x = {"cm": cm_x, "vss": vss_x}.get(net, tracks.get(net))
        canvas.box(METAL4_PIN, x - LINE / 2, pin_top - PIN_H, x + LINE / 2, pin_top)
        canvas.text(METAL4_TEXT, net, x, pin_top - PIN_H / 2, size=0.5)

    bbox = top.dbbox()
    box = (bbox.left, bbox.bottom, bbox.right, bbox.top)
    boundary_and_nofill(canvas, box, [box])
    layout.write(out)


def check_centroids(units):
    """The two chains and the middle units must share one centroid, to the database unit."""
    sets = {"P": [], "N": [], "AB": []}
    for unit in units:
        letter = divider.PATTERN[unit.row][unit.column]
        sets["AB" if letter in "AB" else letter].append(
            (column_x(unit.column) + divider.W / 2, row_y(unit.row) + divider.L / 2))
    centres = {k: (sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v)) for k, v in sets.items()}
    for name, (x, y) in centres.items():
        if abs(x - centres["AB"][0]) > 0.001 or abs(y - centres["AB"][1]) > 0.001:
            raise ValueError(f"centroid of {name} at ({x:.3f}, {y:.3f}), middle units at {centres['AB']}")


def ring_box(probe):
    """Outer box of the substrate ring: the array's PCell extents, the space and the ring."""
    cell = probe.cell.dbbox()
    columns = len(divider.PATTERN[0])
    x0 = column_x(0) + cell.left
    x1 = column_x(columns - 1) + cell.right
    y0 = row_y(len(divider.PATTERN) - 1) + cell.bottom
    y1 = row_y(0) + cell.top
    return grow((x0, y0, x1, y1), RING_SPACE + RING_W)


if __name__ == "__main__":
    build(out)
