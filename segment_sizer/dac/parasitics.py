import itertools
from collections import defaultdict

import gdstk

from .. import kit

GROUND = "0"  # substrate
DELTA = 0.01  # rim width for edge lengths (um)
FACING = 2.0  # same-layer edges further apart than this neither couple nor shield (um)
SHIELDED_FRINGE = 0.2  # share of a plate edge's fringe left when another plate faces it
PLATE_FRINGE = 0.8  # share of the side-overlap coefficient that Magic gives an edge over a plate about 1 um wide
GAP_FRINGE = 0.6  # share of the substrate fringe left to an edge in the gap between plates


def _polygons(shapes):
    return [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in shapes]


def _area(polygons):
    return sum(p.area() for p in polygons)


def _and(a, b):
    if not a or not b:
        return []
    return gdstk.boolean(a, b, "and")


def _not(a, b):
    if not a:
        return []
    if not b:
        return a
    return gdstk.boolean(a, b, "not")


def _union(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def _rim(polygons):
    inner = gdstk.offset(polygons, -DELTA) if polygons else []
    return _not(polygons, inner)


def _facing(a, b):
    """Spacing and facing length of two rectangles side by side, or None."""
    overlap_x = min(a.x1, b.x1) - max(a.x0, b.x0)
    overlap_y = min(a.y1, b.y1) - max(a.y0, b.y0)
    if overlap_y > 0 and overlap_x < 0:
        return -overlap_x, overlap_y
    if overlap_x > 0 and overlap_y < 0:
        return -overlap_y, overlap_x
    return None


def estimate(layout):
    """Net-to-net capacitance (F) of a layout's wiring and plates, after Magic's simple extraction model.

    Keys are sorted net pairs, GROUND for the substrate. The MIM devices themselves are left out.
    """
    found = defaultdict(float)

    def add(net_a, net_b, attofarad):
        if net_a != net_b and attofarad:
            found[tuple(sorted((net_a, net_b)))] += attofarad * 1e-18

    by_layer = defaultdict(list)
    for shape in layout.shapes:
        if shape.net is not None:
            by_layer[shape.layer].append(shape)
    nets = {layer: sorted({s.net for s in shapes}) for layer, shapes in by_layer.items()}
    region = {layer: {net: _union(_polygons([s for s in shapes if s.net == net])) for net in nets[layer]}
              for layer, shapes in by_layer.items()}
    m4_all = _union([p for polygons in region.get("m4", {}).values() for p in polygons])

    # SAME-LAYER NEIGHBOURS
    for layer in ("m3", "m4"):
        coefficient, offset = kit.SIDEWALL[layer]
        shapes = by_layer.get(layer, [])
        shielded = defaultdict(float)
        for a, b in itertools.combinations(shapes, 2):
            facing = _facing(a, b)
            if not facing or facing[0] > FACING:
                continue
            spacing, length = facing
            add(a.net, b.net, coefficient * length / (spacing + offset))
            shielded[id(a)] += length
            shielded[id(b)] += length
        if layer == "m3":
            for shape in shapes:
                perimeter = 2 * (shape.width + shape.height)
                free = max(perimeter - shielded[id(shape)], 0.0)
                fringe = free + SHIELDED_FRINGE * min(shielded[id(shape)], perimeter)
                add(shape.net, GROUND, shape.width * shape.height * kit.AREA_TO_SUBSTRATE["m3"]
                    + fringe * kit.EDGE_TO_SUBSTRATE["m3"])

    # METAL 4 OVER PLATES, SUBSTRATE AND UNDER METAL 5
    plates = region.get("m3", {})
    plate_all = _union([p for polygons in plates.values() for p in polygons])
    shields = region.get("m5", {})
    for net, polygons in region.get("m4", {}).items():
        rim = _rim(polygons)
        for plate_net, plate in plates.items():
            if plate_net == net:
                continue
            over = _and(polygons, plate)
            add(net, plate_net, _area(over) * kit.OVERLAP[("m4", "m3")]
                + _area(_and(rim, plate)) / DELTA * PLATE_FRINGE * kit.EDGE_OVER[("m4", "m3")])
        bare = _not(polygons, plate_all)
        add(net, GROUND, _area(bare) * kit.AREA_TO_SUBSTRATE["m4"]
            + _area(_not(rim, plate_all)) / DELTA * GAP_FRINGE * kit.EDGE_TO_SUBSTRATE["m4"])
        for shield_net, shield in shields.items():
            add(net, shield_net, _area(_and(polygons, shield)) * kit.OVERLAP[("m5", "m4")]
                + _area(_and(rim, shield)) / DELTA * kit.EDGE_OVER[("m4", "m5")])

    # PLATE EDGES UNDER METAL 4, PLATES UNDER METAL 5
    for plate_net, plate in plates.items():
        rim = _rim(plate)
        for net, polygons in region.get("m4", {}).items():
            if net != plate_net:
                add(plate_net, net, _area(_and(rim, polygons)) / DELTA * kit.EDGE_OVER[("m3", "m4")])
        for shield_net, shield in shields.items():
            open_plate = _not(_and(plate, shield), m4_all)
            add(plate_net, shield_net, _area(open_plate) * kit.OVERLAP[("m5", "m3")])
    return dict(found)
