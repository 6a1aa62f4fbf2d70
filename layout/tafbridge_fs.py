import json

import pya

PARTITION = "budget/partition.json"
CELL = "tafbridge_fs"
GRID = 0.005

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TGO = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)

# ROUTING PITCHES
TRACK = 0.3  # M3 track and M2/M4 line width
PITCH = 0.7
WIDE = 0.8  # supply tracks and spines, over the wide-line threshold
GROUP_GAP = 3.0  # extra space between track groups
VIA = 0.19
MARGIN = 1.6  # row edge to first track
DEVICE_GAP = 1.0  # active to active inside a row
CHOPPER_GAP = 3.0  # the same in the rows that hold the choppers
TIE_W = 0.5

PORTS = ["inp", "inn", "tapp", "tapn", "o1", "o2", "vbt", "vbn", "vcn", "vcp", "vtop", "vhi",
         "ph", "phb", "vdda", "vss"]
SUPPLIES = ("vdda", "vss")


def snap(value):
    return round(value / GRID) * GRID


class Device:
    """A PCell MOS with its active's lower-left corner at (x, y), gate vertical.

    The left diffusion is routed down, the right diffusion and the gate up.
    """

    def __init__(self, name, kind, w, l, left, gate, right):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.left, self.gate, self.right = left, gate, right
        self.x = self.y = 0.0

    @property
    def width(self):
        return self.l + 0.68

    @property
    def height(self):
        return self.w

    def terminals(self):
        """(net, x of the via column, y where the M2 line starts, direction)."""
        x, y, w, l = self.x, self.y, self.w, self.l
        return [(self.left, x + 0.15, y + 0.35, "down"),
                (self.right, x + l + 0.53, y + w - 0.35, "up"),
                (self.gate, x + 0.15, y + w + 0.6, "up")]


class Tie:
    """A well or substrate tie strip along the row, contacts all along its length."""

    def __init__(self, name, net, height, substrate):
        self.name, self.net, self.height, self.substrate = name, net, height, substrate
        self.x = self.y = 0.0

    @property
    def width(self):
        return TIE_W

    def terminals(self):
        return [(self.net, self.x + TIE_W / 2, self.y + 0.35, "down")]


class Builder:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(CELL)
        self.layers = {}
        self.cells = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.layer(spec)).insert(pya.DBox(x0, y0, x1, y1))

    def text(self, spec, label, x, y):
        self.top.shapes(self.layer(spec)).insert(pya.DText(label, snap(x), snap(y)))

    def pcell(self, kind, w, l):
        key = (kind, w, l)
        if key not in self.cells:
            params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit's PCell library gave no {kind}")
            self.cells[key] = cell
        return self.cells[key]

    def via(self, spec, x, y):
        h = VIA / 2
        self.box(spec, x - h, y - h, x + h, y + h)

    # DEVICES AND TIES

    def device(self, d):
        cell = self.pcell(d.kind, d.w, d.l)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(d.x), snap(d.y)))))
        x, y, w, l = d.x, d.y, d.w, d.l

        # gate pad above the active, over the left diffusion's column
        self.box(GATPOLY, x, y + w + 0.18, x + 0.34 + l, y + w + 0.68)
        self.box(CONT, x + 0.07, y + w + 0.30, x + 0.23, y + w + 0.46)
        self.box(METAL1, x, y + w + 0.25, x + 0.3, y + w + 0.95)
        self.via(VIA1, x + 0.15, y + w + 0.755)

        # left and right diffusion landings
        self.box(METAL1, x, y, x + 0.3, y + 0.45)
        self.via(VIA1, x + 0.15, y + 0.2)
        self.box(METAL1, x + l + 0.38, y + w - 0.45, x + l + 0.68, y + w)
        self.via(VIA1, x + l + 0.53, y + w - 0.2)

    def tie(self, t):
        x, y, h = t.x, t.y, t.height
        self.box(ACTIV, x, y, x + TIE_W, y + h)
        self.box(METAL1, x + 0.1, y, x + 0.4, y + h)
        count = int((h - 0.34) / 0.36) + 1
        start = y + (h - (count * 0.36 - 0.2)) / 2
        for k in range(count):
            cy = start + k * 0.36
            self.box(CONT, x + 0.17, cy, x + 0.33, cy + 0.16)
        if t.substrate:
            self.box(PSD, x - 0.1, y - 0.1, x + TIE_W + 0.1, y + h + 0.1)
        self.via(VIA1, x + TIE_W / 2, y + 0.2)


class Row:
    """Devices and ties side by side, bottom-aligned, in one well or in the substrate."""

    def __init__(self, segments, gap=DEVICE_GAP):
        self.segments = segments  # [(well net or None, [items])]
        self.gap = gap
        self.y = 0.0

    @property
    def items(self):
        return [item for _, items in self.segments for item in items]

    @property
    def height(self):
        return max(item.height for item in self.items)

    def place(self, x0, y, segment_gap):
        self.y = y
        x = x0
        self.boxes = []
        for well, items in self.segments:
            start = x
            for item in items:
                item.x, item.y = x, y
                x += item.width + self.gap
            self.boxes.append((well, start, x - self.gap))
            x += segment_gap - self.gap
        self.right = x


def pair_row(unit, pattern_row, pair, source, gates, drains, extra):
    """One row of a pair's common-centroid pattern, with a dummy and a well tie at each end.

    A third well tie sits at the row's centre, where it keeps the pattern symmetric: with 2.5 um
    units the middle of the row would otherwise lie more than 20 um from a tie (LU.a).
    """
    w, l = unit
    items = [Tie(f"tie_{source}_l", source, w, False),
             Device(f"dummy_{source}_l", "pmosHV", w, l, source, source, source)]
    counts = {"A": 0, "B": 0}
    for k, letter in enumerate(pattern_row):
        if k == len(pattern_row) // 2:
            items.append(Tie(f"tie_{source}_m", source, w, False))
        side = 1 if letter == "A" else 2
        counts[letter] += 1
        items.append(Device(f"x{pair}{side}_{counts[letter]}", "pmosHV", w, l,
                            source, gates[side - 1], drains[side - 1]))
    items.append(Device(f"dummy_{source}_r", "pmosHV", w, l, source, source, source))
    items += extra
    items.append(Tie(f"tie_{source}_r", source, w, False))
    return items


def build(out):
    with open(PARTITION) as f:
        partition = json.load(f)
    unit = (partition["unit_w_um"], partition["unit_l_um"])
    pattern = partition["pattern"]
    if partition["units_per_device"] * 2 != sum(len(r) for r in pattern) or len(pattern) != 2:
        raise ValueError(f"{PARTITION}: expected two pattern rows holding both devices' units")

    # NMOS ROW: sinks, cascodes, output chopper, input choppers
    sub = lambda name: Tie(name, "vss", 80.0, True)
    nmos = [
        sub("ptap_n0"),
        Device("xs1", "nmosHV", 63.6, 28.3, "vss", "vbn", "fx1"),
        sub("ptap_n1"),
        Device("xs2", "nmosHV", 63.6, 28.3, "vss", "vbn", "fx2"),
        sub("ptap_n2"),
        Device("xcn1", "nmosHV", 80, 8, "y1", "vcn", "o1"),
        Device("xcn2", "nmosHV", 80, 8, "y2", "vcn", "o2"),
        sub("ptap_n2b"),
        Device("xcnsa", "nmosHV", 4, 0.45, "y1", "ph", "fx1"),
        Device("xcnsb", "nmosHV", 4, 0.45, "y2", "ph", "fx2"),
        Device("xcnxa", "nmosHV", 4, 0.45, "y2", "phb", "fx1"),
        Device("xcnxb", "nmosHV", 4, 0.45, "y1", "phb", "fx2"),
        sub("ptap_n3"),
        Device("xc1sn", "nmosHV", 10, 0.45, "inp", "ph", "ga1"),
        Device("xc1tn", "nmosHV", 10, 0.45, "inn", "ph", "ga2"),
        Device("xc1xn", "nmosHV", 10, 0.45, "inp", "phb", "ga2"),
        Device("xc1yn", "nmosHV", 10, 0.45, "inn", "phb", "ga1"),
        Device("xc2sn", "nmosHV", 10, 0.45, "tapn", "ph", "gb1"),
        Device("xc2tn", "nmosHV", 10, 0.45, "tapp", "ph", "gb2"),
        Device("xc2xn", "nmosHV", 10, 0.45, "tapn", "phb", "gb2"),
        Device("xc2yn", "nmosHV", 10, 0.45, "tapp", "phb", "gb1"),
        sub("ptap_n4"),
    ]

    # PMOS ROW ON VDDA: tails, input choppers, top sources, output chopper, cascodes
    ntap = lambda name: Tie(name, "vdda", 80.0, False)
    pmos = [
        ntap("ntap_p0"),
        Device("xta", "pmosHV", 45, 4.5, "vdda", "vbt", "sa"),
        Device("xtb", "pmosHV", 45, 4.5, "vdda", "vbt", "sb"),
        ntap("ntap_p1"),
        Device("xc1sp", "pmosHV", 20, 0.4, "inp", "phb", "ga1"),
        Device("xc1tp", "pmosHV", 20, 0.4, "inn", "phb", "ga2"),
        Device("xc1xp", "pmosHV", 20, 0.4, "inp", "ph", "ga2"),
        Device("xc1yp", "pmosHV", 20, 0.4, "inn", "ph", "ga1"),
        Device("xc2sp", "pmosHV", 20, 0.4, "tapn", "phb", "gb1"),
        Device("xc2tp", "pmosHV", 20, 0.4, "tapp", "phb", "gb2"),
        Device("xc2xp", "pmosHV", 20, 0.4, "tapn", "ph", "gb2"),
        Device("xc2yp", "pmosHV", 20, 0.4, "tapp", "ph", "gb1"),
        ntap("ntap_p2"),
        Device("xt1", "pmosHV", 24, 8, "vdda", "vtop", "t1"),
        Device("xt2", "pmosHV", 24, 8, "vdda", "vtop", "t2"),
        ntap("ntap_p3"),
        Device("xcpsa", "pmosHV", 8, 0.4, "t1", "phb", "z1"),
        Device("xcpsb", "pmosHV", 8, 0.4, "t2", "phb", "z2"),
        Device("xcpxa", "pmosHV", 8, 0.4, "t1", "ph", "z2"),
        Device("xcpxb", "pmosHV", 8, 0.4, "t2", "ph", "z1"),
        Device("xcp1", "pmosHV", 80, 2, "z1", "vcp", "o1"),
        Device("xcp2", "pmosHV", 80, 2, "z2", "vcp", "o2"),
        ntap("ntap_p4"),
    ]

    # PAIR ROWS: pair A in the well on sa, pair B with the spill devices in the well on sb
    rows_pairs = []
    for r, pattern_row in enumerate(pattern):
        spill = [Device(f"xsp{r + 1}", "pmosHV", 20, 1, "sb", "vhi", f"fx{r + 1}")]
        rows_pairs.append(Row([
            ("sa", pair_row(unit, pattern_row, "a", "sa", ["ga1", "ga2"], ["fx1", "fx2"], [])),
            ("sb", pair_row(unit, pattern_row, "b", "sb", ["gb1", "gb2"], ["fx1", "fx2"], spill)),
        ]))

    # The choppers' clock lines run beside the chopped nets of the next device, so these rows are
    # spaced wider to keep that coupling small and alike on both sides.
    rows = [Row([(None, nmos)], CHOPPER_GAP), Row([("vdda", pmos)], CHOPPER_GAP)] + rows_pairs

    builder = Builder()
    route(builder, rows)
    builder.layout.write(out)


def route(builder, rows):
    """Place the rows with a routing channel between each two, then wire every terminal.

    Each terminal drops an M2 line to an M3 track of its net in the channel on its side, and each
    net's tracks meet an M4 spine of that net to the right of the rows.
    """
    # tracks needed on each side of each row
    below = []
    above = []
    for row in rows:
        nets_down, nets_up = [], []
        for item in row.items:
            for net, _, _, direction in item.terminals():
                target = nets_down if direction == "down" else nets_up
                if net not in target:
                    target.append(net)
        below.append(sorted(nets_down, key=net_order))
        above.append(sorted(nets_up, key=net_order))

    # channel c lies below row c; channel len(rows) is on top
    y = 0.0
    track_y = {}  # (channel, side, net) -> y
    for c in range(len(rows) + 1):
        groups = []
        if c > 0:
            groups.append(("lower", above[c - 1]))
        if c < len(rows):
            groups.append(("upper", below[c]))
        y += MARGIN
        for side, nets in groups:
            centres, y = stack(nets, y)
            for net, centre in centres.items():
                track_y[(c, side, net)] = centre
            y += PITCH - TRACK + GROUP_GAP
        y += MARGIN
        if c < len(rows):
            rows[c].place(0.0, y, segment_gap=6.0)
            y += rows[c].height + 1.0
    top = y

    # devices, ties, wells; a pair's two rows share one well
    extents = {}
    for row in rows:
        for item in row.items:
            (builder.device if isinstance(item, Device) else builder.tie)(item)
        for well, x0, x1 in row.boxes:
            box = (x0 - 0.7, row.y - 0.8, x1 + 0.7, row.y + row.height + 1.3)
            if well is None:
                builder.box(TGO, *box)
                continue
            old = extents.get(well, box)
            extents[well] = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3]))
    for box in extents.values():
        builder.box(TGO, *box)
        builder.box(NWELL, *box)

    # spines
    nets = sorted({net for (_, _, net) in track_y}, key=net_order)
    x_right = max(row.right for row in rows) + 2.0
    spine_x, _ = stack(nets, x_right)

    # terminals to tracks
    reach = {}
    for c, row in enumerate(rows):
        for item in row.items:
            for net, tx, ty, direction in item.terminals():
                key = (c, "upper", net) if direction == "down" else (c + 1, "lower", net)
                yt = track_y[key]
                builder.box(METAL2, tx - TRACK / 2, min(ty, yt) - 0.2, tx + TRACK / 2, max(ty, yt) + 0.2)
                builder.via(VIA2, tx, yt)
                reach.setdefault(key, []).append(tx)

    # tracks to spines
    for key, xs in reach.items():
        net = key[2]
        yt = track_y[key]
        width = WIDE if net in SUPPLIES else TRACK
        builder.box(METAL3, min(xs) - 0.25, yt - width / 2, spine_x[net] + 0.25, yt + width / 2)
        builder.via(VIA3, spine_x[net], yt)
    for net in nets:
        ys = [track_y[key] for key in reach if key[2] == net]
        width = WIDE if net in SUPPLIES else TRACK
        x = spine_x[net]
        y0, y1 = min(ys) - 0.25, max(ys) + 0.25
        if net in PORTS:
            y1 = top + 1.0
            builder.box(METAL4_PIN, x - width / 2, y1 - 0.8, x + width / 2, y1)
            builder.text(METAL4_TEXT, net, x, y1 - 0.4)
        builder.box(METAL4, x - width / 2, y0, x + width / 2, y1)


# Tracks and spines come in these groups, with GROUP_GAP between groups, so that the two nets of a
# differential pair sit side by side and see the same neighbours. The chopper clocks come first, so
# that their tracks lie next to the devices and no clock line crosses a chopped net's track.
GROUPS = [("ph", "phb"), ("vss",), ("vdda",), ("sa", "sb"), ("fx1", "fx2"), ("ga1", "ga2"), ("gb1", "gb2"),
          ("y1", "y2"), ("z1", "z2"), ("t1", "t2"), ("o1", "o2"), ("inp", "inn"), ("tapp", "tapn"),
          ("vbt",), ("vbn",), ("vcn",), ("vcp",), ("vtop",), ("vhi",)]


def net_order(net):
    order = [net for group in GROUPS for net in group]
    return order.index(net)


def group_of(net):
    return next(k for k, group in enumerate(GROUPS) if net in group)


def stack(nets, start):
    """Centre of each net's line, from start on, with GROUP_GAP between groups."""
    position, previous = start, None
    centres = {}
    for net in nets:
        width = WIDE if net in SUPPLIES else TRACK
        if previous is not None:
            position += PITCH - TRACK + (GROUP_GAP if group_of(net) != previous else 0.0)
        centres[net] = position + width / 2
        position += width
        previous = group_of(net)
    return centres, position


if __name__ == "__main__":
    build(out)
