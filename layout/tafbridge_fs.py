import json
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from parts import (GATPOLY, LINE, METAL2, METAL3, METAL4, METAL4_PIN, METAL4_TEXT, NWELL, TGO, VIA2, VIA3,
                   Canvas, Mos, Tie, boundary_and_nofill, grow, dummy, ring, ring_tap, shield, unit_row)

PARTITION = "budget/partition.json"
CELL = "tafbridge_fs"

# The block is drawn as one half and that half turned by 180 degrees about the origin, with every
# net of side 1 taking its partner's place. Each device of side 1 then sees exactly what its
# partner sees, so every coupling of a net pair is equal in the extraction.
PARTNER = {"inp": "inn", "tapn": "tapp", "ga1": "ga2", "gb1": "gb2", "fx1": "fx2", "y1": "y2", "z1": "z2",
           "t1": "t2", "o1": "o2"}
PARTNER.update({b: a for a, b in list(PARTNER.items())})
SIDE1 = {"inp", "tapn", "ga1", "gb1", "fx1", "y1", "z1", "t1", "o1"}

PORTS = ["inp", "inn", "tapp", "tapn", "o1", "o2", "vbt", "vbn", "vcn", "vcp", "vtop", "vhi",
         "ph", "phb", "vdda", "vss"]
SUPPLIES = ("vdda", "vss")
QUIET = "vss_ring"  # rings and shields, joined to vss only at its pin

# Tracks and spines come in these groups, with a grounded shield between groups.
GROUPS = [("ph", "phb"), ("vss", QUIET), ("vdda",), ("sa", "sb"), ("fx1", "fx2"), ("ga1", "ga2"),
          ("gb1", "gb2"), ("y1", "y2"), ("z1", "z2"), ("t1", "t2"), ("o1", "o2"), ("inp", "inn"),
          ("tapp", "tapn"), ("vbt",), ("vbn",), ("vcn",), ("vcp",), ("vtop",), ("vhi",)]

# ROUTING PITCHES
PITCH = 0.7  # M3 tracks and M4 spines, centre to centre
WIDE = 0.8  # supply tracks and spines
PIN_PITCH = 2.0  # least distance between two pins on the top edge
MARGIN = 1.0  # row extent to the first track
AXIS_CLEAR = 0.6  # half's lowest track edge above the axis
DEVICE_GAP = 1.0  # active to active inside a group
GROUP_SPACE = 3.0  # between the outer edges of two groups
RING_SPACE = 1.0  # a ring's inner edge to what it encloses
RING_W = 0.5
WELL_MARGIN = (0.7, 0.8, 0.7, 0.35)  # left, bottom, right, top (the top above the gate pads)
RING_WELL_MARGIN = 0.7  # well beyond an n-well ring's N+ in thick oxide (NW.e1)
NOFILL_GAP = 0.1  # between two pieces of the nofill marking
PAD = 0.95  # gate pad and its landing above a device's active


def net_order(net):
    order = [net for group in GROUPS for net in group]
    return order.index(net)


def group_of(net):
    return next(k for k, group in enumerate(GROUPS) if net in group)


def spine_class(net):
    """The net whose right spine carries this net: itself, or its partner on side 1."""
    return PARTNER[net] if net in PARTNER and net not in SIDE1 else net


def width_of(net):
    return WIDE if net in SUPPLIES else LINE


class Group:
    """Items side by side, bottom-aligned, optionally in a well, an n-well ring and a P+ ring."""

    def __init__(self, items, well=None, nring=False, pring=False):
        self.items, self.well, self.nring, self.pring = items, well, nring, pring

    @property
    def insets(self):
        """Space between the items' box and the group's outer edge: left, bottom, right, top."""
        inset = [0.0, 0.0, 0.0, 0.0]
        if self.nring:
            inset = [v + RING_SPACE + RING_W for v in inset]
        if self.well:
            inset = [v + m for v, m in zip(inset, self.well_margin)]
        if self.pring:
            inset = [v + RING_SPACE + RING_W for v in inset]
        return inset

    @property
    def well_margin(self):
        return (RING_WELL_MARGIN,) * 4 if self.nring else WELL_MARGIN

    @property
    def content_width(self):
        return sum(item.width for item in self.items) + DEVICE_GAP * (len(self.items) - 1)

    @property
    def width(self):
        left, _, right, _ = self.insets
        return left + self.content_width + right

    @property
    def height(self):
        return max(item.height for item in self.items)

    def place(self, x, y):
        left = self.insets[0]
        cursor = x + left
        for item in self.items:
            item.x, item.y = cursor, y
            cursor += item.width + DEVICE_GAP
        self.content = (x + left, y, cursor - DEVICE_GAP, y + self.height + PAD)

    def draw(self, canvas):
        """Items, rings and well; returns the ring taps as terminals."""
        for item in self.items:
            item.draw(canvas)
        taps = []
        box = self.content
        if self.nring:
            inner = grow(box, RING_SPACE)
            outer = ring(canvas, inner, substrate=False, width=RING_W)
            taps.append((self.well,) + ring_tap(canvas, outer, outer[0] + RING_W / 2, RING_W))
            box = outer
        if self.well:
            m = self.well_margin
            box = (box[0] - m[0], box[1] - m[1], box[2] + m[2], box[3] + m[3])
            canvas.box(NWELL, *box)
        if self.pring:
            outer = ring(canvas, grow(box, RING_SPACE), substrate=True, width=RING_W)
            taps.append((QUIET,) + ring_tap(canvas, outer, outer[0] + RING_W / 2, RING_W))
            box = outer
        self.outer = box
        return taps


class Row:
    def __init__(self, groups):
        self.groups = groups

    @property
    def items(self):
        return [item for group in self.groups for item in group.items]

    def place(self, y):
        """Centre the row on x = 0 with its lowest outer edge at y."""
        bottom = max(group.insets[1] for group in self.groups)
        top = max(group.height + PAD + group.insets[3] for group in self.groups)
        width = sum(group.width for group in self.groups) + GROUP_SPACE * (len(self.groups) - 1)
        x = -width / 2
        self.y = y + bottom
        for group in self.groups:
            group.place(x, self.y)
            x += group.width + GROUP_SPACE
        self.bottom, self.top = y, self.y + top
        self.left, self.right = -width / 2, width / 2


def pmos(name, w, l, s, g, d):
    return Mos(name, "pmosHV", w, l, s, g, d)


def nmos(name, w, l, s, g, d):
    return Mos(name, "nmosHV", w, l, s, g, d)


def half_rows(partition):
    """The devices of one half, from the axis outwards; the other half is their partners."""
    w, l = partition["unit_w_um"], partition["unit_l_um"]
    row1 = partition["pattern"][0]

    # PAIRS: the first pattern row in this half, the second is its turned image
    def pair(letter_nets, source, extra=()):
        def unit(letter, count):
            gate, drain = letter_nets[letter]
            return pmos(f"x{source}{letter}{count}", w, l, source, gate, drain)
        items = unit_row(row1, unit, lambda end: dummy(f"dummy_{source}_{end}", "pmosHV", w, l, source),
                         lambda end: Tie(f"tie_{source}_{end}", source, w, False), middle_tie=True)
        items[-1:-1] = list(extra)
        return Group(items, well=source, pring=True)

    pairs = Row([
        pair({"A": ("ga1", "fx1"), "B": ("ga2", "fx2")}, "sa"),
        pair({"A": ("gb1", "fx1"), "B": ("gb2", "fx2")}, "sb", [pmos("xsp1", 20, 1, "sb", "vhi", "fx1")]),
    ])

    # PMOS ON VDDA: tail units (A on sa, B on sb), top source, cascode; the chopper groups in rings
    ntap = lambda name: Tie(name, "vdda", 80.0, False)
    tail = lambda letter, count: pmos(f"xt{letter}{count}", 11.25, 4.5, "vdda", "vbt", "sa" if letter == "A" else "sb")
    tails = unit_row("ABBA", tail, lambda end: dummy(f"dummy_t_{end}", "pmosHV", 11.25, 4.5, "vdda"),
                     lambda end: Tie(f"ntap_t_{end}", "vdda", 11.25, False))
    pdummy = lambda name: dummy(name, "pmosHV", 20, 0.4, "vdda")
    pmos_row = Row([
        Group([pdummy("dummy_c_l"),
               pmos("xc1sp", 20, 0.4, "inp", "phb", "ga1"), pmos("xc1xp", 20, 0.4, "inp", "ph", "ga2"),
               pmos("xc2sp", 20, 0.4, "tapn", "phb", "gb1"), pmos("xc2xp", 20, 0.4, "tapn", "ph", "gb2"),
               pdummy("dummy_c_r")], well="vdda", nring=True, pring=True),
        Group([dummy("dummy_p_l", "pmosHV", 8, 0.4, "vdda"),
               pmos("xcpsa", 8, 0.4, "t1", "phb", "z1"), pmos("xcpxa", 8, 0.4, "t1", "ph", "z2"),
               dummy("dummy_p_r", "pmosHV", 8, 0.4, "vdda")], well="vdda", nring=True, pring=True),
        Group(tails + [pmos("xt1", 24, 8, "vdda", "vtop", "t1"), ntap("ntap_p1"),
                       pmos("xcp1", 80, 2, "z1", "vcp", "o1"), ntap("ntap_p2")], well="vdda"),
    ])

    # NMOS: sink and cascode between substrate ties; the chopper groups in rings
    ptap = lambda name: Tie(name, "vss", 80.0, True)
    ndummy = lambda name, w: dummy(name, "nmosHV", w, 0.45, "vss")
    nmos_row = Row([
        Group([ndummy("dummy_i_l", 10),
               nmos("xc1sn", 10, 0.45, "inp", "ph", "ga1"), nmos("xc1xn", 10, 0.45, "inp", "phb", "ga2"),
               nmos("xc2sn", 10, 0.45, "tapn", "ph", "gb1"), nmos("xc2xn", 10, 0.45, "tapn", "phb", "gb2"),
               ndummy("dummy_i_r", 10)], pring=True),
        Group([ndummy("dummy_n_l", 4),
               nmos("xcnsa", 4, 0.45, "y1", "ph", "fx1"), nmos("xcnxa", 4, 0.45, "y2", "phb", "fx1"),
               ndummy("dummy_n_r", 4)], pring=True),
        Group([ptap("ptap_0"), nmos("xs1", 63.6, 28.3, "vss", "vbn", "fx1"), ptap("ptap_1"),
               nmos("xcn1", 80, 8, "y1", "vcn", "o1"), ptap("ptap_2")]),
    ])
    return [pairs, pmos_row, nmos_row]


def build(out):
    with open(PARTITION) as f:
        partition = json.load(f)
    pattern = partition["pattern"]
    if len(pattern) != 2 or any(len(r) != len(pattern[0]) for r in pattern):
        raise ValueError(f"{PARTITION}: expected two pattern rows of equal length")
    turned = "".join({"A": "B", "B": "A"}[c] for c in reversed(pattern[0]))
    if turned != pattern[1]:
        raise ValueError(f"{PARTITION}: the second row must be the first turned by 180 degrees, {turned}")

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(CELL)
    half = layout.create_cell(f"{CELL}_half")
    canvas = Canvas(layout, half)

    rows = half_rows(partition)
    for row in rows:
        for item in row.items:
            item.bind(canvas)
    spines, height = route(canvas, rows)
    split = rows[1].bottom - MARGIN / 2  # nofill pieces meet in the channel below the PMOS row

    for angle in (0, 2):
        top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(angle, False, 0, 0)))
    for inst in list(top.each_inst()):
        inst.flatten(1)
    half.delete()

    # PINS on the top edge: side 1 and shared nets on their right spine, side 2 on the left
    pins = Canvas(layout, top)
    for net in PORTS:
        x = spines[spine_class(net)] * (-1 if net in PARTNER and net not in SIDE1 else 1)
        w = width_of(net)
        if net == "vss":
            x = (spines["vss"] + spines[QUIET]) / 2
            w = spines[QUIET] - spines["vss"] + WIDE / 2 + LINE / 2
        pins.box(METAL4_PIN, x - w / 2, height - 0.8, x + w / 2, height)
        pins.text(METAL4_TEXT, net, x, height - 0.4, size=1.5, down=True)

    bbox = top.dbbox()
    gap = NOFILL_GAP / 2
    pieces = [(bbox.left, -split + gap, bbox.right, split - gap),
              (bbox.left, split + gap, bbox.right, bbox.top),
              (bbox.left, bbox.bottom, bbox.right, -split - gap)]
    boundary_and_nofill(pins, (bbox.left, bbox.bottom, bbox.right, bbox.top), pieces)
    layout.write(out)


def route(canvas, rows):
    """Place the rows from the axis up, each with a channel below it, and wire every terminal.

    Each terminal drops an M2 line to an M3 track of its net in the channel on its side. A track
    ends on the net's M4 spine right of the rows, or left of them for a side-2 net; a shared net
    has both and its tracks span them. Spines start on the axis, where the turned half continues them.
    """
    taps = {}  # row -> ring taps, known once the groups are drawn
    below, above = [], []
    for row in rows:
        down, up = set(), set()
        for item in row.items:
            for net, _, _, direction in item.terminals():
                (down if direction == "down" else up).add(net)
        for group in row.groups:
            if group.nring:
                up.add(group.well)
            if group.pring:
                up.add(QUIET)
        below.append(sorted(down, key=net_order))
        above.append(sorted(up, key=net_order))

    # channels and rows from the axis up; channel c lies below row c
    y = AXIS_CLEAR - MARGIN
    track_y, shields = {}, []
    for c in range(len(rows) + 1):
        sides = []
        if c > 0:
            sides.append(("lower", above[c - 1]))
        if c < len(rows):
            sides.append(("upper", below[c]))
        y += MARGIN
        first = True
        for side, nets in sides:
            if not first:
                shields.append(y + PITCH - LINE + LINE / 2)
                y += 2 * (PITCH - LINE) + LINE
            centres, y, between = stack(nets, y)
            shields += between
            for net, centre in centres.items():
                track_y[(c, side, net)] = centre
            first = False
        y += MARGIN
        if c < len(rows):
            rows[c].place(y)
            y = rows[c].top
    height = y + 1.0

    # devices, rings, wells and thick oxide
    for c, row in enumerate(rows):
        taps[c] = []
        for group in row.groups:
            taps[c] += group.draw(canvas)
        outer = [group.outer for group in row.groups]
        left = min(o[0] for o in outer)
        right = max(o[2] for o in outer)
        bottom = min(o[1] for o in outer)
        top_edge = max(o[3] for o in outer)
        canvas.box(TGO, left - 0.7, bottom - 0.7, right + 0.7, top_edge + 0.7)

    # spines: one per class right of the rows, mirrored on the left
    classes = []
    for (_, _, net) in track_y:
        if spine_class(net) not in classes:
            classes.append(spine_class(net))
    classes = sorted(classes, key=net_order)
    reach = max(row.right for row in rows) + 3.0
    spine_x, edge, spine_shields = stack(classes, reach, pins=PORTS)

    # terminals to tracks
    reached = {}
    for c, row in enumerate(rows):
        terminals = [t for item in row.items for t in item.terminals()] + taps[c]
        for net, tx, ty, direction in terminals:
            key = (c, "upper", net) if direction == "down" else (c + 1, "lower", net)
            yt = track_y[key]
            canvas.box(METAL2, tx - LINE / 2, min(ty, yt) - 0.2, tx + LINE / 2, max(ty, yt) + 0.2)
            canvas.via(VIA2, tx, yt)
            reached.setdefault(key, []).append(tx)

    # tracks to spines
    for key, xs in reached.items():
        net = key[2]
        yt, w = track_y[key], width_of(net)
        x_spine = spine_x[spine_class(net)]
        if net in SIDE1 or net not in PARTNER:
            ends = [x_spine]
        else:
            ends = [-x_spine]
        if net not in PARTNER:
            ends.append(-x_spine)
        x0, x1 = min(xs + ends) - 0.25, max(xs + ends) + 0.25
        canvas.box(METAL3, x0, yt - w / 2, x1, yt + w / 2)
        for x in ends:
            canvas.via(VIA3, x, yt)

    # M3 shields across each channel, tied to every M4 shield and the quiet spines
    outer_x = edge + 1.0
    quiet_x = [x for s in spine_shields for x in (s, -s)] + [spine_x[QUIET], -spine_x[QUIET]]
    for ys in shields:
        shield(canvas, METAL3, -outer_x, ys - LINE / 2, outer_x, ys + LINE / 2)
        for x in quiet_x:
            canvas.via(VIA3, x, ys)

    # spines from the axis to the top edge, and the M4 shields between their groups
    for net in classes:
        x, w = spine_x[net], width_of(net)
        for sign in (1, -1):
            canvas.box(METAL4, sign * x - w / 2, 0, sign * x + w / 2, height)
    for s in spine_shields:
        for sign in (1, -1):
            canvas.box(METAL4, sign * s - LINE / 2, 0, sign * s + LINE / 2, height - 1.5)

    # the quiet ground meets vss at the top edge, where the pin is
    for sign in (1, -1):
        x0, x1 = sorted((sign * spine_x["vss"], sign * spine_x[QUIET]))
        canvas.box(METAL4, x0 - WIDE / 2, height - 0.8, x1 + WIDE / 2, height)
    return spine_x, height


def stack(nets, start, pins=()):
    """Centre of each net's line from start on, a shield between groups, and pins PIN_PITCH apart.

    The quiet ground's line counts as part of the vss pin, which spans both. Returns the centres,
    the end, and the centres of the shields between groups.
    """
    position, previous, last_pin = start, None, None
    centres, shields = {}, []
    for net in nets:
        width = width_of(net)
        if previous is not None:
            if group_of(net) != previous:
                shields.append(position + PITCH - LINE + LINE / 2)
                position += 2 * (PITCH - LINE) + LINE
            else:
                position += PITCH - LINE
        if net in pins and last_pin is not None and position - last_pin < PIN_PITCH:
            position = last_pin + PIN_PITCH
        centre = position + width / 2
        if net in pins or (net == QUIET and "vss" in pins):
            last_pin = position + width
        centres[net] = centre
        position += width
        previous = group_of(net)
    return centres, position, shields


if __name__ == "__main__":
    build(out)
