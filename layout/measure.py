import argparse
import json
import math
import sys
from pathlib import Path

import pya

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
POLYRES = (128, 0)
LABELS = (50, 25)  # port labels, on Metal4
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
VIAS = [("Metal1", (19, 0), "Metal2"), ("Metal2", (29, 0), "Metal3"), ("Metal3", (49, 0), "Metal4"),
        ("Metal4", (66, 0), "Metal5"), ("Metal5", (125, 0), "TopMetal1"), ("TopMetal1", (133, 0), "TopMetal2")]

SWITCH_L = 0.45  # um, the longest chopper switch
GROUP_REACH = 1.5  # um, switch gates closer than twice this form one group


class MeasureError(Exception):
    pass


def load(path):
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return value * layout.dbu


# CONNECTIVITY

class Drawn:
    """The GDS with its nets, as far as diffusion, poly and the metals join them."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
        activ, poly, cont = (_layer(l2n, layout, spec, name) for spec, name in
                             ((ACTIV, "activ"), (GATPOLY, "poly"), (CONT, "cont")))
        diffusion = activ - poly
        l2n.register(diffusion, "diffusion")
        l2n.connect(diffusion)
        l2n.connect(poly)
        l2n.connect(cont)
        l2n.connect(cont, diffusion)
        l2n.connect(cont, poly)
        _connect_metals(l2n, layout, cont, ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"))
        l2n.extract_netlist()
        self.l2n, self.poly, self.diffusion = l2n, poly, diffusion
        self.gates = region(layout, top, GATPOLY) & region(layout, top, ACTIV)
        self.wells = region(layout, top, NWELL)

    def gate_net(self, gate):
        centre = gate.bbox().center()
        net = self.l2n.probe_net(self.poly, pya.DPoint(um(self.layout, centre.x), um(self.layout, centre.y)))
        if net is None:
            raise MeasureError(f"gate at {centre} has no net")
        return net

    def tied_in(self, net, well_region):
        """Whether the gate's net reaches diffusion inside the well, as a dummy's does."""
        shapes = self.l2n.shapes_of_net(net, self.diffusion, True)
        return not (shapes & well_region).is_empty()

    def unit_wells(self, unit):
        """Each well that holds unit gates: its box, its device gates by net, and its rows of letters.

        A row lists the unit gates at one height from left to right, each as its gate net's cluster id
        or "D" for a dummy tied inside the well.
        """
        units = [p for p in self.gates.each() if _is_unit(self.layout, p, unit)]
        found = []
        for well in self.wells.each():
            well_region = pya.Region(well)
            inside = [g for g in units if not (pya.Region(g) & well_region).is_empty()]
            if not inside:
                continue
            devices, rows = {}, {}
            for gate in inside:
                net = self.gate_net(gate)
                tag = "D" if self.tied_in(net, well_region) else net.cluster_id
                if tag != "D":
                    devices.setdefault(tag, []).append(gate)
                centre = gate.bbox().center()
                rows.setdefault(round(um(self.layout, centre.y), 1), []).append((centre.x, tag))
            ordered = [[tag for _, tag in sorted(rows[y])] for y in sorted(rows, reverse=True)]
            found.append({"box": well.bbox(), "devices": devices, "rows": ordered})
        return found


# CENTROIDS OF THE PAIRS

def centroid_separation(drawn, unit):
    """Distance between the gate centroids of the two devices in each well of unit gates."""
    result = []
    for well in drawn.unit_wells(unit):
        devices = list(well["devices"].values())
        if len(devices) != 2:
            raise MeasureError(f"a well holds {len(devices)} gate nets of unit devices, not two")
        centres = [_centroid(members) for members in devices]
        separation = math.hypot(centres[0][0] - centres[1][0], centres[0][1] - centres[1][1])
        box = well["box"]
        result.append({"well": (um(drawn.layout, box.left), um(drawn.layout, box.bottom)),
                       "units": sorted(len(m) for m in devices),
                       "separation": um(drawn.layout, separation)})
    if not result:
        raise MeasureError("no well holds a pair of unit devices")
    return result


# PATTERN OF THE PAIR ARRAYS

def row_errors(row, expected):
    """Wrong positions in one drawn row against the pattern's, each missing end dummy counting one.

    row is a string of letters with "D" for a dummy; expected holds the letters alone.
    """
    errors = 0
    inner = row
    for end in (0, -1):
        if inner and inner[end] == "D":
            inner = inner[1:] if end == 0 else inner[:-1]
        else:
            errors += 1
    errors += sum(1 for a, b in zip(inner, expected) if a != b)
    return errors + abs(len(inner) - len(expected))


def array_errors(rows, pattern):
    """Errors of one array, rows of net tags from the top, under the better naming of its two nets."""
    nets = sorted({tag for row in rows for tag in row if tag != "D"}, key=str)
    if len(nets) != 2:
        raise MeasureError(f"an array holds {len(nets)} device nets, not two")
    best = None
    for first, second in (nets, nets[::-1]):
        names = {first: "A", second: "B", "D": "D"}
        lettered = ["".join(names[tag] for tag in row) for row in rows]
        errors = sum(row_errors(r, e) for r, e in zip(lettered, pattern))
        errors += sum(len(e) + 2 for e in pattern[len(lettered):])
        errors += sum(len(r) for r in lettered[len(pattern):])
        if best is None or errors < best[0]:
            best = (errors, lettered)
    return best


def pattern_errors(drawn, unit, pattern):
    """Every pair array (the wells whose units share two gate nets) against the pattern, row by row."""
    arrays = {}
    for well in drawn.unit_wells(unit):
        key = frozenset(well["devices"])
        top = max(well["box"].top, well["box"].bottom)
        arrays.setdefault(key, []).append((top, well["rows"]))
    if not arrays:
        raise MeasureError("no array of unit gates to compare with the pattern")
    result = []
    for wells in arrays.values():
        rows = [row for _, well_rows in sorted(wells, key=lambda w: -w[0]) for row in well_rows]
        errors, lettered = array_errors(rows, pattern)
        result.append({"rows": lettered, "errors": errors})
    return result


# GUARD RINGS

def ring_holes(layout, top):
    """The holes of every closed P+ ring outside the wells, as regions."""
    pplus = (region(layout, top, ACTIV) & region(layout, top, PSD)) - region(layout, top, NWELL)
    holes = []
    for polygon in pplus.merged().each():
        for k in range(polygon.holes()):
            holes.append(pya.Region(pya.Polygon(list(polygon.each_point_hole(k)))))
    return holes


def switch_groups(drawn):
    """Boxes of the chopper groups: gates no longer than SWITCH_L, clustered by GROUP_REACH."""
    switches = pya.Region([p for p in drawn.gates.each()
                           if min(p.bbox().width(), p.bbox().height()) * drawn.layout.dbu <= SWITCH_L + 1e-6])
    reach = int(round(GROUP_REACH / drawn.layout.dbu))
    boxes = []
    for cluster in switches.sized(reach).merged().each():
        members = switches & pya.Region(cluster)
        boxes.append(members.bbox())
    return boxes


def unringed(drawn, unit):
    """Pair wells and chopper groups that no closed P+ ring encloses, and how many were looked at."""
    holes = ring_holes(drawn.layout, drawn.top)
    items = [("pair well", w["box"]) for w in drawn.unit_wells(unit)] + \
            [("chopper group", b) for b in switch_groups(drawn)]
    if not any(kind == "pair well" for kind, _ in items) or not any(kind == "chopper group" for kind, _ in items):
        raise MeasureError("no pair well or no chopper group found to look for rings")
    missing = []
    for kind, box in items:
        if not any((pya.Region(box) - hole).is_empty() for hole in holes):
            missing.append((kind, box))
    return missing, items


# RESISTOR ARRAYS

def resistor_letters(layout, top, ends):
    """Each rppd unit's letter by what it joins: the chain between the ports of ends[letter], or D.

    Units joined through nets without a port form one chain; a dummy has both heads on one net.
    Returns rows of letters from the top, each row left to right.
    """
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    cont = _layer(l2n, layout, CONT, "cont")
    l2n.connect(cont)
    metals = _connect_metals(l2n, layout, cont, ("Metal1", "Metal2", "Metal3", "Metal4"))
    if "Metal1" not in metals or "Metal4" not in metals:
        raise MeasureError("no Metal1 for the heads or no Metal4 for the port labels")
    metal1 = metals["Metal1"]
    index = layout.find_layer(*LABELS)
    if index is None:
        raise MeasureError("no port labels on Metal4")
    labels = l2n.make_text_layer(index, "labels")
    l2n.connect(metals["Metal4"], labels)
    l2n.extract_netlist()

    bodies = [p.bbox() for p in region(layout, top, POLYRES).each()]
    if not bodies:
        raise MeasureError("no rppd body in the GDS")
    heads = []
    for body in bodies:
        x = um(layout, body.center().x)
        nets = []
        for y in (um(layout, body.bottom) - 0.28, um(layout, body.top) + 0.28):
            net = l2n.probe_net(metal1, pya.DPoint(x, y))
            if net is None:
                raise MeasureError(f"a head of the rppd at {x:.2f}, {y:.2f} um has no metal")
            nets.append(net)
        heads.append(nets)

    names = {}
    for nets in heads:
        for net in nets:
            names[net.cluster_id] = net.name or ""
    ports = {name: cid for cid, name in names.items() if name}
    letters = [None] * len(bodies)
    joined = {}
    for k, (low, high) in enumerate(heads):
        if low.cluster_id == high.cluster_id:
            letters[k] = "D"
        else:
            for net in (low, high):
                joined.setdefault(net.cluster_id, []).append(k)

    # chains: units joined through nets without a port, and the ports they reach
    seen = set()
    for start in range(len(bodies)):
        if letters[start] is not None or start in seen:
            continue
        chain, reached, stack = [], set(), [start]
        while stack:
            k = stack.pop()
            if k in seen:
                continue
            seen.add(k)
            chain.append(k)
            for net in heads[k]:
                if names[net.cluster_id]:
                    reached.add(names[net.cluster_id])
                else:
                    stack += joined[net.cluster_id]
        letter = next((key for key, pair in ends.items() if set(pair) == reached), "?")
        for k in chain:
            letters[k] = letter

    rows = {}
    for body, letter in zip(bodies, letters):
        rows.setdefault(round(um(layout, body.center().y), 1), []).append((body.center().x, letter))
    return ["".join(letter for _, letter in sorted(rows[y])) for y in sorted(rows, reverse=True)], ports


def resistor_errors(rows, pattern):
    """Wrong positions of a resistor array against its pattern, whose rows end in dummies."""
    errors = 0
    for drawn, expected in zip(rows, pattern):
        if expected[:1] != "D" or expected[-1:] != "D":
            raise MeasureError(f"pattern row {expected} does not end in dummies")
        errors += row_errors(drawn, expected[1:-1])
    errors += sum(len(e) for e in pattern[len(rows):]) + sum(len(r) for r in rows[len(pattern):])
    return errors


# MIRROR PAIRS OF NETS

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def capacitances(path):
    """Wiring capacitance between each two nets of an extracted netlist, in fF."""
    caps = {}
    for line in read_netlist(path):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise MeasureError(f"{path}: unread capacitor line {line!r}")
        value = fields[3].lower()
        scale = SUFFIX.get(value[-1], 1.0) if value[-1].isalpha() else 1.0
        try:
            farad = float(value[:-1] if value[-1].isalpha() else value) * scale
        except ValueError as error:
            raise MeasureError(f"{path}: unread capacitor value in {line!r}") from error
        key = frozenset(fields[1:3])
        caps[key] = caps.get(key, 0.0) + farad * 1e15
    if not caps:
        raise MeasureError(f"{path}: no wiring capacitance")
    return caps


def mirror_difference(caps, partner):
    """Largest difference between a net pair's capacitance and its mirror pair's, in fF.

    The mirror of a pair has every net replaced by its partner; nets without one map to themselves.
    """
    unlabelled = sorted({net for key in caps for net in key if "#" in net or net.startswith(("a_", "w_"))})
    if unlabelled:
        raise MeasureError(f"nets without labels ({', '.join(unlabelled[:4])}) carry capacitance: this block "
                           "has no fill, and pairing such nets by position is not built")
    worst = (0.0, None)
    for key, value in caps.items():
        mirror = frozenset(partner.get(net, net) for net in key)
        if mirror == key:
            continue
        difference = abs(value - caps.get(mirror, 0.0))
        if difference > worst[0]:
            worst = (difference, tuple(sorted(key)))
    return worst


def _is_unit(layout, polygon, unit):
    box = polygon.bbox()
    sides = sorted((um(layout, box.width()), um(layout, box.height())))
    return polygon.is_box() and all(abs(a - b) < 0.01 for a, b in zip(sides, sorted(unit)))


def unit_gates(layout, top, unit):
    gates = region(layout, top, GATPOLY) & region(layout, top, ACTIV)
    return sum(1 for p in gates.each() if _is_unit(layout, p, unit))


def netlist_units(path, unit):
    """Devices of the unit size in a SPICE netlist (w and l in um with a u suffix)."""
    count = 0
    for line in read_netlist(path):
        fields = dict(f.split("=", 1) for f in line.split() if "=" in f)
        if "w" in fields and "l" in fields:
            try:
                w, l = (float(fields[k].rstrip("u")) for k in ("w", "l"))
            except ValueError:
                continue
            if abs(w - unit[0]) < 0.01 and abs(l - unit[1]) < 0.01:
                count += 1
    return count


def read_netlist(path):
    try:
        with open(path) as f:
            return f.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the netlist {path}: {error}") from error


def _connect_metals(l2n, layout, cont, names):
    """The metals the layout has among names, joined by their vias and Metal1 to the contacts."""
    metals = {}
    for name in names:
        index = layout.find_layer(*METALS[name])
        if index is not None:
            metals[name] = l2n.make_layer(index, name)
            l2n.connect(metals[name])
    if "Metal1" in metals:
        l2n.connect(cont, metals["Metal1"])
    for lower, spec, upper in VIAS:
        index = layout.find_layer(*spec)
        if index is None or lower not in metals or upper not in metals:
            continue
        via = l2n.make_layer(index, f"via_{lower}")
        l2n.connect(via)
        l2n.connect(via, metals[lower])
        l2n.connect(via, metals[upper])
    return metals


def _layer(l2n, layout, spec, name):
    """A layer of the extraction, empty where the layout does not have it."""
    index = layout.find_layer(*spec)
    return l2n.make_layer(name) if index is None else l2n.make_layer(index, name)


def _centroid(members):
    area = sum(p.area() for p in members)
    x = sum(p.area() * p.bbox().center().x for p in members) / area
    y = sum(p.area() * p.bbox().center().y for p in members) / area
    return x, y


def first_stage(path, partition, netlist):
    layout, top = load(path)
    unit, pattern = partition["unit"], partition["pattern"]
    drawn, extracted = unit_gates(layout, top, unit), netlist_units(netlist, unit)
    print(f"# {drawn} unit gates drawn, {extracted} unit devices in {netlist}")
    if drawn != extracted or drawn == 0:
        raise MeasureError(f"the GDS holds {drawn} unit gates and the netlist {extracted} unit devices")
    drawn = Drawn(layout, top)

    pairs = centroid_separation(drawn, unit)
    for pair in pairs:
        print(f"# well at {pair['well'][0]:.2f}, {pair['well'][1]:.2f} um: units {pair['units']}, "
              f"centroids {pair['separation']:.4f} um apart")
    print(f"centroid_separation_um = {max(p['separation'] for p in pairs):.4f}")

    arrays = pattern_errors(drawn, unit, pattern)
    for array in arrays:
        print(f"# array drawn {' / '.join(array['rows'])} against {' / '.join(pattern)}: {array['errors']} errors")
    print(f"pattern_errors = {sum(a['errors'] for a in arrays)}")

    missing, items = unringed(drawn, unit)
    for kind, box in missing:
        print(f"# {kind} at {um(layout, box.left):.2f}, {um(layout, box.bottom):.2f} um has no closed P+ ring")
    print(f"# {len(items)} pair wells and chopper groups looked at")
    print(f"rings_missing = {len(missing)}")

    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from tafbridge_fs import PARTNER
    difference, pair = mirror_difference(capacitances(netlist), PARTNER)
    if pair:
        print(f"# largest mirror difference on {pair[0]} to {pair[1]}")
    print(f"mirror_difference_ff = {difference:.4f}")
    return 0


def netlist_resistors(path):
    return sum(1 for line in read_netlist(path) if line[:1] in "Xx" and " rppd " in f" {line} ")


def divider(path, netlist):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cells"))
    import tafbridge_div
    layout, top = load(path)
    bodies, extracted = region(layout, top, POLYRES).count(), netlist_resistors(netlist)
    print(f"# {bodies} rppd bodies drawn, {extracted} rppd in {netlist}")
    if bodies != extracted or bodies == 0:
        raise MeasureError(f"the GDS holds {bodies} rppd bodies and the netlist {extracted} rppd")
    rows, ports = resistor_letters(layout, top, tafbridge_div.ENDS)
    for drawn, expected in zip(rows, tafbridge_div.PATTERN):
        print(f"# drawn {drawn}" + ("" if drawn == expected else f", pattern {expected}"))
    print(f"# {len(rows)} rows drawn, {len(tafbridge_div.PATTERN)} in the pattern; ports {', '.join(sorted(ports))}")
    print(f"pattern_errors = {resistor_errors(rows, tafbridge_div.PATTERN)}")
    return 0


def read_partition(path):
    try:
        with open(path) as f:
            record = json.load(f)
        unit = float(record["unit_w_um"]), float(record["unit_l_um"])
        pattern = [str(row) for row in record["pattern"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"cannot read the unit size and pattern from {path}: {error}") from error
    if not all(math.isfinite(v) and v > 0 for v in unit):
        raise MeasureError(f"{path}: unit size {unit} is not positive")
    if not pattern or any(set(row) - {"A", "B"} for row in pattern):
        raise MeasureError(f"{path}: the pattern must be rows of A and B")
    return {"unit": unit, "pattern": pattern}


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 layout/measure.py")
    parser.add_argument("gds")
    parser.add_argument("--partition", default="budget/partition.json", help="default %(default)s")
    parser.add_argument("--netlist", required=True, help="the extracted netlist of the same GDS")
    parser.add_argument("--block", choices=["fs", "div"], default="fs", help="default %(default)s")
    args = parser.parse_args()
    try:
        if args.block == "div":
            sys.exit(divider(args.gds, args.netlist))
        sys.exit(first_stage(args.gds, read_partition(args.partition), args.netlist))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
