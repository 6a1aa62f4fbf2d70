import argparse
import json
import math
import sys

import pya

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
VIAS = [("Metal1", (19, 0), "Metal2"), ("Metal2", (29, 0), "Metal3"), ("Metal3", (49, 0), "Metal4"),
        ("Metal4", (66, 0), "Metal5"), ("Metal5", (125, 0), "TopMetal1"), ("TopMetal1", (133, 0), "TopMetal2")]

LATCHUP_SAMPLE = 0.25  # um between sampled points of an N+ area

# Spacing beside wide lines: (rule, layers, wider than, parallel run above, least space), all in um.
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("Mx.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mx.f", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]
SEARCH = 6.0  # um around a wide line in which neighbours are measured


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


# LATCH-UP: N+ OUTSIDE A WELL TO THE NEAREST SUBSTRATE TIE

def latchup_distance(layout, top):
    activ, psd, nwell = (region(layout, top, s) for s in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        raise MeasureError("no N+ area outside a well: nothing to measure")
    if ties.is_empty():
        return math.inf
    tie_boxes = [p.bbox() for p in ties.each()]
    step = int(round(LATCHUP_SAMPLE / layout.dbu))
    worst = 0.0
    for polygon in nplus.each():
        box = polygon.bbox()
        for x in _samples(box.left, box.right, step):
            for y in _samples(box.bottom, box.top, step):
                point = pya.Point(x, y)
                if not polygon.inside(point):
                    continue
                nearest = min(_box_distance(b, x, y) for b in tie_boxes)
                worst = max(worst, nearest)
    return um(layout, worst)


def _samples(low, high, step):
    values = list(range(low, high, step)) + [high]
    return values


def _box_distance(box, x, y):
    dx = max(box.left - x, 0, x - box.right)
    dy = max(box.bottom - y, 0, y - box.top)
    return math.hypot(dx, dy)


# SPACING BESIDE WIDE LINES

def wide_spacing(layout, top):
    """Least spacing found beside each rule's wide lines, or None where the layout has none."""
    found = {}
    for rule, layers, wider, run, _ in WIDE_RULES:
        least = None
        for name in layers:
            metal = region(layout, top, METALS[name])
            half = int(math.floor(wider / layout.dbu / 2))
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            for polygon in metal.each():
                own = pya.Region(polygon)
                part = wide & own
                if part.is_empty():
                    continue
                others = metal - own
                pairs = part.separation_check(others, int(SEARCH / layout.dbu), False, pya.Metrics.Projection,
                                              None, int(run / layout.dbu))
                for pair in pairs.each():
                    distance = um(layout, pair.distance())
                    least = distance if least is None else min(least, distance)
        found[rule] = least
    return found


def wide_margin(spacing):
    """Least of (space found - rule) over the rules that found a wide line."""
    margins = [spacing[rule] - least for rule, _, _, _, least in WIDE_RULES if spacing[rule] is not None]
    if not margins:
        raise MeasureError("no wide line on any metal: the wide-line rules found nothing to measure")
    return min(margins)


# CENTROIDS OF THE PAIRS

def centroid_separation(layout, top, unit):
    """Each well's two gate nets of unit gates (dummies, tied inside the well, left out), with their centroids.

    A unit gate is a channel of the pair's unit size, unit = (w, l) in um.
    """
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
    metals = {}
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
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
    l2n.extract_netlist()

    gates = pya.Region([p for p in (region(layout, top, GATPOLY) & region(layout, top, ACTIV)).each()
                        if _is_unit(layout, p, unit)])
    wells = region(layout, top, NWELL)
    result = []
    for well in wells.each():
        well_region = pya.Region(well)
        groups = {}
        for gate in (gates & well_region).each():
            centre = gate.bbox().center()
            net = l2n.probe_net(poly, pya.DPoint(um(layout, centre.x), um(layout, centre.y)))
            if net is None:
                raise MeasureError(f"gate at {centre} has no net")
            groups.setdefault(net.cluster_id, []).append(gate)
        devices = []
        for members in groups.values():
            tied = _touches_well_diffusion(l2n, poly, diffusion, members[0], well_region, layout)
            if not tied:
                devices.append(members)
        if not devices:
            continue
        if len(devices) != 2:
            raise MeasureError(f"a well holds {len(devices)} gate nets of unit devices, not two")
        centres = [_centroid(members) for members in devices]
        separation = math.hypot(centres[0][0] - centres[1][0], centres[0][1] - centres[1][1])
        box = well.bbox()
        result.append({"well": (um(layout, box.left), um(layout, box.bottom)),
                       "units": sorted(len(m) for m in devices),
                       "separation": um(layout, separation)})
    if not result:
        raise MeasureError("no well holds a pair of unit devices")
    return result


def _is_unit(layout, polygon, unit):
    box = polygon.bbox()
    sides = sorted((um(layout, box.width()), um(layout, box.height())))
    return polygon.is_box() and all(abs(a - b) < 0.01 for a, b in zip(sides, sorted(unit)))


def unit_gates(layout, top, unit):
    gates = region(layout, top, GATPOLY) & region(layout, top, ACTIV)
    return sum(1 for p in gates.each() if _is_unit(layout, p, unit))


def netlist_units(path, unit):
    """Devices of the unit size in a SPICE netlist (w and l in um with a u suffix)."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as error:
        raise MeasureError(f"cannot read the netlist {path}: {error}") from error
    count = 0
    for line in text.splitlines():
        fields = dict(f.split("=", 1) for f in line.split() if "=" in f)
        if "w" in fields and "l" in fields:
            try:
                w, l = (float(fields[k].rstrip("u")) for k in ("w", "l"))
            except ValueError:
                continue
            if abs(w - unit[0]) < 0.01 and abs(l - unit[1]) < 0.01:
                count += 1
    return count


def _layer(l2n, layout, spec, name):
    """A layer of the extraction, empty where the layout does not have it."""
    index = layout.find_layer(*spec)
    return l2n.make_layer(name) if index is None else l2n.make_layer(index, name)


def _touches_well_diffusion(l2n, poly, diffusion, gate, well_region, layout):
    centre = gate.bbox().center()
    net = l2n.probe_net(poly, pya.DPoint(um(layout, centre.x), um(layout, centre.y)))
    shapes = l2n.shapes_of_net(net, diffusion, True)
    return not (shapes & well_region).is_empty()


def _centroid(members):
    area = sum(p.area() for p in members)
    x = sum(p.area() * p.bbox().center().x for p in members) / area
    y = sum(p.area() * p.bbox().center().y for p in members) / area
    return x, y


def main(path, unit, netlist=None):
    layout, top = load(path)
    if netlist:
        drawn, extracted = unit_gates(layout, top, unit), netlist_units(netlist, unit)
        print(f"# {drawn} unit gates drawn, {extracted} unit devices in {netlist}")
        if drawn != extracted or drawn == 0:
            raise MeasureError(f"the GDS holds {drawn} unit gates and the netlist {extracted} unit devices")
    lu = latchup_distance(layout, top)
    print(f"latchup_distance_um = {lu:.3f}" if math.isfinite(lu) else "# no substrate tie outside a well")
    if not math.isfinite(lu):
        return 1

    spacing = wide_spacing(layout, top)
    for rule, layers, wider, run, least in WIDE_RULES:
        found = spacing[rule]
        if found is None:
            print(f"# {rule}: no line on {', '.join(layers)} wider than {wider:g} um")
        else:
            print(f"# {rule}: least space {found:.3f} um beside lines wider than {wider:g} um, rule {least:g} um")
    print(f"wide_space_margin_um = {wide_margin(spacing):.3f}")

    pairs = centroid_separation(layout, top, unit)
    for pair in pairs:
        print(f"# well at {pair['well'][0]:.2f}, {pair['well'][1]:.2f} um: units {pair['units']}, "
              f"centroids {pair['separation']:.4f} um apart")
    worst = max(p["separation"] for p in pairs)
    print(f"centroid_separation_um = {worst:.4f}")
    return 0


def unit_of(partition):
    try:
        with open(partition) as f:
            record = json.load(f)
        unit = float(record["unit_w_um"]), float(record["unit_l_um"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"cannot read the unit size from {partition}: {error}") from error
    if not all(math.isfinite(v) and v > 0 for v in unit):
        raise MeasureError(f"{partition}: unit size {unit} is not positive")
    return unit


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 layout/measure.py")
    parser.add_argument("gds")
    parser.add_argument("--partition", default="budget/partition.json", help="default %(default)s")
    parser.add_argument("--netlist", help="extracted netlist whose unit devices must match the GDS")
    args = parser.parse_args()
    try:
        sys.exit(main(args.gds, unit_of(args.partition), args.netlist))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
