import pya

GRID = 0.005

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
POLYRES = (128, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TGO = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
BOUNDARY = (189, 4)
FRONT_END_NOFILL = [(1, 23), (5, 23)]
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]

METAL_PIN_LAYER = {METAL1: (8, 2)}
LINE = 0.3  # M2 to M4 line width
VIA = 0.19
TIE_W = 0.5
CONTACT = 0.16
CONTACT_PITCH = 0.36
LANDING = 0.85  # Metal1 and Metal2 under a doubled Via1


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """A cell to draw in, with the kit's PCells cached by their parameters."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {}
        self.pcells = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layer(spec)).insert(pya.DBox(x0, y0, x1, y1))

    def region(self, spec, region):
        self.cell.shapes(self.layer(spec)).insert(region)

    def text(self, spec, label, x, y, size=1.0, down=False):
        """A label at (x, y); down runs it downwards from there, for pins closer than its length."""
        trans = pya.DTrans(pya.DTrans.R270 if down else pya.DTrans.R0, pya.DVector(snap(x), snap(y)))
        text = pya.DText(label, trans)
        text.size = size
        self.cell.shapes(self.layer(spec)).insert(text)

    def via(self, spec, x, y):
        half = VIA / 2
        self.box(spec, x - half, y - half, x + half, y + half)

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit's PCell library gave no {kind}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        trans = pya.DTrans(pya.DVector(snap(x), snap(y)))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))


def pins(layout, cell, spec):
    """The PCell's pin boxes on one pin layer, in um, sorted left to right and bottom to top."""
    index = layout.find_layer(*spec)
    if index is None:
        return []
    boxes = [shape.dbbox() for shape in cell.shapes(index).each()]
    return sorted(boxes, key=lambda b: (round(b.left, 3), round(b.bottom, 3)))


# DEVICES
# Every item has x, y (the lower left of its active or body), width, height, and terminals():
# (net, x of its M2 strap, y where the strap starts, "up" or "down").

class Mos:
    """A one-finger PCell MOS with vertical gate: left diffusion routed down, right diffusion and gate up."""

    def __init__(self, name, kind, w, l, left, gate, right):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.left, self.gate, self.right = left, gate, right
        self.x = self.y = 0.0
        self.pins = None

    def bind(self, canvas):
        cell = canvas.pcell(self.kind, w=f"{self.w:g}u", l=f"{self.l:g}u", ng="1")
        diffusions = pins(canvas.layout, cell, (8, 2))
        gates = pins(canvas.layout, cell, (5, 2))
        if len(diffusions) != 2 or len(gates) != 1:
            raise RuntimeError(f"{self.kind} {self.w}/{self.l}: expected two diffusion pins and one gate pin")
        self.cell = cell
        self.pins = {"s": diffusions[0], "d": diffusions[1], "g": gates[0]}
        return self

    @property
    def width(self):
        return self.pins["d"].right + 0.07

    @property
    def height(self):
        return self.w

    def terminals(self):
        s, d, g = (self.pins[k] for k in "sdg")
        x, y = self.x, self.y
        return [(self.left, x + s.center().x, y + s.bottom + 0.35, "down"),
                (self.right, x + d.center().x, y + d.top - 0.35, "up"),
                (self.gate, x + s.center().x, y + g.top + 0.58, "up")]

    def draw(self, canvas):
        canvas.place(self.cell, self.x, self.y)
        s, d, g = (self.pins[k] for k in "sdg")
        x, y = self.x, self.y
        sx, dx = x + s.center().x, x + d.center().x

        # gate pad above the active, over the left diffusion's column
        canvas.box(GATPOLY, x + s.left - 0.07, y + g.top, x + g.right, y + g.top + 0.5)
        canvas.box(CONT, sx - 0.08, y + g.top + 0.12, sx + 0.08, y + g.top + 0.28)
        canvas.box(METAL1, sx - 0.15, y + g.top + 0.07, sx + 0.15, y + g.top + 0.77)
        canvas.via(VIA1, sx, y + g.top + 0.575)

        # diffusion landings
        canvas.box(METAL1, sx - 0.15, y + s.bottom, sx + 0.15, y + s.bottom + LANDING)
        landing(canvas, sx, y + s.bottom, 1)
        canvas.box(METAL1, dx - 0.15, y + d.top - LANDING, dx + 0.15, y + d.top)
        landing(canvas, dx, y + d.top, -1)


def dummy(name, kind, w, l, net):
    """An off device with every terminal on one net, so that LVS drops it."""
    return Mos(name, kind, w, l, net, net, net)


class Resistor:
    """A PCell rppd, body vertical: the lower head routed down, the upper head up."""

    def __init__(self, name, w, l, low, high):
        self.name, self.w, self.l, self.low, self.high = name, w, l, low, high
        self.x = self.y = 0.0
        self.pins = None

    def bind(self, canvas):
        cell = canvas.pcell("rppd", w=f"{self.w:g}u", l=f"{self.l:g}u", b="0")
        heads = sorted(pins(canvas.layout, cell, (8, 2)), key=lambda b: b.bottom)
        if len(heads) != 2:
            raise RuntimeError(f"rppd {self.w}/{self.l}: expected two head pins")
        self.cell = cell
        self.pins = {"low": heads[0], "high": heads[1]}
        return self

    @property
    def width(self):
        return self.w

    @property
    def height(self):
        return self.l

    def terminals(self):
        low, high = self.pins["low"], self.pins["high"]
        cx = self.x + low.center().x
        return [(self.low, cx, self.y + low.center().y, "down"),
                (self.high, cx, self.y + high.center().y, "up")]

    def draw(self, canvas):
        canvas.place(self.cell, self.x, self.y)
        for net, cx, cy, _ in self.terminals():
            canvas.via(VIA1, cx - 0.3, cy)
            canvas.via(VIA1, cx + 0.3, cy)
            canvas.box(METAL2, cx - 0.55, cy - 0.15, cx + 0.55, cy + 0.15)


class Tie:
    """A well or substrate tie strip, contacts all along its length."""

    def __init__(self, name, net, height, substrate):
        self.name, self.net, self.height, self.substrate = name, net, height, substrate
        self.x = self.y = 0.0

    def bind(self, canvas):
        return self

    @property
    def width(self):
        return TIE_W

    def terminals(self):
        return [(self.net, self.x + TIE_W / 2, self.y + 0.35, "down")]

    def draw(self, canvas):
        x, y, h = self.x, self.y, self.height
        canvas.box(ACTIV, x, y, x + TIE_W, y + h)
        canvas.box(METAL1, x + 0.1, y, x + 0.4, y + h)
        contacts(canvas, x + TIE_W / 2, y, y + h, vertical=True)
        if self.substrate:
            canvas.box(PSD, x - 0.1, y - 0.1, x + TIE_W + 0.1, y + h + 0.1)
        landing(canvas, x + TIE_W / 2, y, 1)


def landing(canvas, x, end, direction):
    """Two Via1 (V1.b pitch) and their Metal2, from end inwards (direction +1 up, -1 down)."""
    for offset in (0.2, 0.62):
        canvas.via(VIA1, x, end + direction * offset)
    canvas.box(METAL2, x - LINE / 2, end, x + LINE / 2, end + direction * LANDING)


def contacts(canvas, centre, start, end, vertical):
    """A line of contacts centred on centre, evenly spread between start and end."""
    length = end - start
    count = int((length - 0.34) / CONTACT_PITCH) + 1
    first = start + (length - (count * CONTACT_PITCH - 0.2)) / 2
    for k in range(count):
        c = first + k * CONTACT_PITCH
        if vertical:
            canvas.box(CONT, centre - CONTACT / 2, c, centre + CONTACT / 2, c + CONTACT)
        else:
            canvas.box(CONT, c, centre - CONTACT / 2, c + CONTACT, centre + CONTACT / 2)


# RINGS

def ring(canvas, inner, substrate, width=TIE_W):
    """A closed tie ring just outside the box inner = (x0, y0, x1, y1), contacts along every side.

    A substrate ring (P+) gets its pSD; a well ring sits inside a well drawn by the caller.
    Returns the ring's outer box.
    """
    x0, y0, x1, y1 = inner
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    activ = box_region(outer) - box_region(inner)
    canvas.region(ACTIV, activ)
    metal = box_region((outer[0] + 0.1, outer[1] + 0.1, outer[2] - 0.1, outer[3] - 0.1)) - \
        box_region((x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1))
    canvas.region(METAL1, metal)
    half = width / 2
    contacts(canvas, y0 - half, x0, x1, vertical=False)
    contacts(canvas, y1 + half, x0, x1, vertical=False)
    contacts(canvas, x0 - half, y0, y1, vertical=True)
    contacts(canvas, x1 + half, y0, y1, vertical=True)
    if substrate:
        canvas.region(PSD, box_region((outer[0] - 0.1, outer[1] - 0.1, outer[2] + 0.1, outer[3] + 0.1)) -
                      box_region((x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)))
    return outer


def ring_tap(canvas, outer, x, width=TIE_W):
    """A strap landing on the top side of a ring at x: (x, y where the strap starts, "up")."""
    y = outer[3] - width / 2
    canvas.via(VIA1, x, y)
    canvas.box(METAL2, x - LINE / 2, y - 0.2, x + LINE / 2, y + 0.2)
    return x, y, "up"


def grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def box_region(box):
    x0, y0, x1, y1 = (snap(v) for v in box)
    return pya.Region(pya.Box(int(round(x0 * 1000)), int(round(y0 * 1000)),
                              int(round(x1 * 1000)), int(round(y1 * 1000))))


# UNIT ARRAYS

def unit_row(pattern_row, make_unit, make_dummy, make_tie=None, middle_tie=False):
    """One row of a unit array: a dummy at each end, the units in the pattern's order.

    make_unit(letter, count) gives the count-th unit of that letter; make_tie(where) a tie at the
    row's ends and, with middle_tie, at its centre.
    """
    items = []
    if make_tie:
        items.append(make_tie("l"))
    items.append(make_dummy("l"))
    counts = {}
    for k, letter in enumerate(pattern_row):
        if middle_tie and make_tie and k == len(pattern_row) // 2:
            items.append(make_tie("m"))
        counts[letter] = counts.get(letter, 0) + 1
        items.append(make_unit(letter, counts[letter]))
    items.append(make_dummy("r"))
    if make_tie:
        items.append(make_tie("r"))
    return items


# SHIELDS AND MARKINGS

def shield(canvas, spec, x0, y0, x1, y1):
    """A grounded line on one metal between two groups of lines."""
    canvas.box(spec, x0, y0, x1, y1)


def front_end(layout, cell):
    """What the Activ and GatPoly marking must leave out: diffusion, poly, contacts, rppd bodies."""
    drawn = pya.Region()
    for spec in (ACTIV, GATPOLY, CONT, POLYRES):
        drawn += pya.Region(cell.begin_shapes_rec(layout.layer(*spec)))
    return drawn.merged()


def boundary_and_nofill(canvas, box, pieces):
    """prBoundary over the block, and the kit's nofill marking on every fillable layer.

    The marking is drawn as pieces (GFil.i limits a GatPoly:nofill shape to 400 um a side). On Activ
    and GatPoly it leaves out the block's own front end (front_end): Magic reads 1/23 and 5/23 as
    obstructions in the plane of those layers, which erase what they cover. Draw it last.
    """
    drawn = front_end(canvas.layout, canvas.cell)
    canvas.box(BOUNDARY, *box)
    marked = pya.Region()
    for piece in pieces:
        marked += box_region(piece)
    for spec in NOFILL:
        canvas.region(spec, marked - drawn if spec in FRONT_END_NOFILL else marked)
