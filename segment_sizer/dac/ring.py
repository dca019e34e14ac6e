import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import kit
from . import floorplan as fp

SIDES = (("to its left", -1, 0), ("to its right", 1, 0), ("below it", 0, -1), ("above it", 0, 1))


class RingError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    x: float  # capm centre (um)
    y: float
    side: str

    def __str__(self):
        return f"the active unit at ({self.x:.3f}, {self.y:.3f}) um has no unit {self.side}"


@dataclass(frozen=True)
class Report:
    cell: str
    units: int
    active: int
    findings: tuple


# GDS

def _overlap(a, b):
    """Boxes that overlap or touch, in nm."""
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def read(path):
    """Top cell of a GDS: its name and the rectangles (nm) of capm, metal 3, via3 and metal 4."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path} is missing")
    try:
        library = gdstk.read_gds(str(path))
    except OSError:
        raise RingError(f"{path} is not a readable GDS") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise RingError(f"{path} holds {len(tops)} top cells, not one")
    cell = tops[0]
    scale = library.unit / 1e-9
    wanted = {kit.LAYERS[name]: name for name in ("capm", "m3", "via3", "m4")}
    shapes = {name: [] for name in wanted.values()}
    for polygon in cell.get_polygons(apply_repetitions=True, include_paths=True, depth=None):
        name = wanted.get((polygon.layer, polygon.datatype))
        if name is None:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = tuple(round(value * scale) for value in (x0, y0, x1, y1))
        if len(polygon.points) != 4 or abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-9 * (x1 - x0) * (y1 - y0):
            raise RingError(f"{path}: a {name} shape at ({x0:.3f}, {y0:.3f}) um is not a rectangle")
        shapes[name].append(box)
    if not shapes["capm"]:
        raise RingError(f"{path}: {cell.name} holds no capm, so no MIM unit")
    return cell.name, shapes


# CONNECTIONS ON METAL 4

def metal4_groups(boxes):
    """Index of the connected piece of metal 4 that each box belongs to."""
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    order = sorted(range(len(boxes)), key=lambda index: boxes[index][0])
    for position, index in enumerate(order):
        for other in order[position + 1:]:
            if boxes[other][0] > boxes[index][2]:
                break
            if _overlap(boxes[index], boxes[other]):
                parent[root(other)] = root(index)
    return [root(index) for index in range(len(boxes))]


def tied(shapes):
    """For each capm, whether one piece of metal 4 reaches both its own contact and its bottom plate's."""
    groups = metal4_groups(shapes["m4"])

    def reached(cut):
        return {groups[index] for index, box in enumerate(shapes["m4"]) if _overlap(cut, box)}

    found = []
    for capm in shapes["capm"]:
        plates = [plate for plate in shapes["m3"] if _inside(capm, plate)]
        top, bottom = set(), set()
        for cut in shapes["via3"]:
            if _inside(cut, capm):
                top |= reached(cut)
            elif any(_inside(cut, plate) for plate in plates) and not _overlap(cut, capm):
                bottom |= reached(cut)
        found.append(bool(top & bottom))
    return found


# RING

def check(path):
    """Every unit whose plates are not tied together must have a unit of its size at one pitch on every side."""
    name, shapes = read(path)
    sizes = {(box[2] - box[0], box[3] - box[1]) for box in shapes["capm"]}
    if len(sizes) != 1:
        listed = ", ".join(f"{width / 1000:g} x {height / 1000:g}" for width, height in sorted(sizes))
        raise RingError(f"{path}: units of {len(sizes)} sizes ({listed} um), the array has one")
    width, height = sizes.pop()
    if width != height:
        raise RingError(f"{path}: the units are {width / 1000:g} x {height / 1000:g} um, not square")
    pitch_x, pitch_y = (round(value * 1000) for value in fp.pitch(width / 1000))
    corners = {(box[0], box[1]) for box in shapes["capm"]}
    findings = []
    active = 0
    for box, is_tied in zip(shapes["capm"], tied(shapes)):
        if is_tied:
            continue
        active += 1
        for side, step_x, step_y in SIDES:
            if (box[0] + step_x * pitch_x, box[1] + step_y * pitch_y) not in corners:
                findings.append(Finding((box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000, side))
    if not active:
        raise RingError(f"{path}: every unit of {name} has its plates tied, so none is active")
    return Report(name, len(shapes["capm"]), active, tuple(findings))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m segment_sizer.dac.ring")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)
    failed = False
    for path in arguments.gds:
        try:
            report = check(path)
        except RingError as error:
            print(f"ring: {error}", file=sys.stderr)
            failed = True
            continue
        for finding in report.findings:
            print(f"ring: {report.cell}: {finding}")
        if report.findings:
            failed = True
        else:
            print(f"ring: {report.cell}: {report.active} active units of {report.units}, "
                  "each with a unit on all four sides")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
