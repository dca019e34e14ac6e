from dataclasses import dataclass

import gdstk

from .. import kit
from . import floorplan as fp
from .floorplan import EDGE, GAP, MID, SHIELD, STRIP, STRIP_CUT, TOP, TRACK_PITCH, TRACK_WIDTH

STRAP = 0.4  # m4 straps and spines
CENTRE_PATCH = 0.8  # m4 over the capm contact
RING_STRAP = 1.2  # m4 along the ring, room for via4 in the gaps
STRIP_PATCH = (0.9, 0.33)  # m4 over the strip's via3 cuts
BUS_WIDTH = 0.34  # m1 bottom-plate buses
BUS_PITCH = 0.7
CHANNEL_MARGIN = 1.0  # ring plates to the first bus
EXIT = 3.0  # ring plates to the top edge
SIDE_SHIELD = 0.4  # m4 beside the top-plate exit
EDGE_MARGIN = 0.5  # last bus to the bottom edge
PIN = 0.4  # pin square at the edge


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass(frozen=True)
class Layout:
    shapes: tuple
    pins: tuple
    width: float
    height: float


def _box(layer, x0, y0, x1, y1, net=None):
    return Shape(layer, fp.on_grid(min(x0, x1)), fp.on_grid(min(y0, y1)), fp.on_grid(max(x0, x1)),
                 fp.on_grid(max(y0, y1)), net)


def _centred(layer, x, y, width, height, net=None):
    return _box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)


class Geometry:
    """Slot positions of a floorplan for one unit size, before the shift to the cell origin."""

    def __init__(self, plan, unit):
        fp.check_unit(unit)
        self.plan = plan
        self.unit = unit
        self.pitch_x, self.pitch_y = fp.pitch(unit)
        self.grid_rows, self.grid_columns = plan.grid
        buses = len(self.bus_nets())
        self.channel = CHANNEL_MARGIN + buses * BUS_PITCH + EDGE_MARGIN
        self.y0 = self.channel + STRIP

    def bus_nets(self):
        nets = {slot.bottom for slot in self.plan.slots if slot.role == "bit"}
        return sorted(nets, key=lambda net: int(net[1:]))

    def x(self, column):
        return EDGE + column * self.pitch_x

    def y(self, row):
        return self.y0 + row * self.pitch_y

    def centre(self, row, column):
        return self.x(column) + self.unit / 2, self.y(row) + self.unit / 2

    def strip_y(self, row):
        return self.y(row) + sum(STRIP_CUT) / 2

    def gap_x(self, column):
        """Centre of the gap to the right of a column."""
        return self.x(column) + self.unit + EDGE + GAP / 2

    def plate(self, row, column):
        return self.x(column) - EDGE, self.y(row) - STRIP, self.x(column) + self.unit + EDGE, self.y(row) + self.unit + EDGE

    def bus_y(self, index):
        return self.channel - CHANNEL_MARGIN - BUS_WIDTH / 2 - index * BUS_PITCH

    @property
    def ring_top(self):
        return self.plate(self.grid_rows - 1, 0)[3]

    @property
    def width(self):
        return self.plate(0, self.grid_columns - 1)[2] + EDGE

    @property
    def height(self):
        return self.ring_top + EXIT

    def track_x(self, column, index, count):
        left = self.x(column) - EDGE
        span = self.unit + 2 * EDGE
        used = (count - 1) * TRACK_PITCH
        return fp.on_grid(left + (span - used) / 2 + index * TRACK_PITCH)

    def top_spine_x(self):
        return self.gap_x(self.plan.first_column("bridge") - 1)

    def exit_shield(self, sign):
        """Inner and outer x of the metal 4 shield on one side of the top-plate exit."""
        top_x = self.top_spine_x()
        reach = self.centre(self.grid_rows - 1, self.plan.first_column("bridge"))[0] - top_x
        return top_x + sign * (_side_offset() - SIDE_SHIELD / 2), top_x + sign * reach

    def mid_spine_x(self):
        return self.gap_x(self.plan.first_column("lsb") - 1)


# UNIT

def _cuts(layer, x0, x1, y0, y1, size, space):
    """A centred array of square cuts inside a box."""
    count_x = max(1, int((x1 - x0 + space) / (size + space) + 1e-9))
    count_y = max(1, int((y1 - y0 + space) / (size + space) + 1e-9))
    span_x = count_x * size + (count_x - 1) * space
    span_y = count_y * size + (count_y - 1) * space
    left = (x0 + x1 - span_x) / 2
    bottom = (y0 + y1 - span_y) / 2
    return [_box(layer, left + i * (size + space), bottom + j * (size + space),
                 left + i * (size + space) + size, bottom + j * (size + space) + size)
            for i in range(count_x) for j in range(count_y)]


def unit_shapes(geometry, slot):
    s = geometry.unit
    x, y = geometry.x(slot.column), geometry.y(slot.row)
    cx, cy = geometry.centre(slot.row, slot.column)
    shapes = [
        _box("capm", x, y, x + s, y + s, slot.top),
        _box("m3", *geometry.plate(slot.row, slot.column), slot.bottom),
    ]

    # top plate contact
    cut = kit.CUT["via3"]
    contact = 3 * cut  # two cuts a side
    shapes += _cuts("via3", cx - contact / 2, cx + contact / 2, cy - contact / 2, cy + contact / 2, cut, kit.CUT_SPACE["via3"])
    shapes.append(_centred("m4", cx, cy, CENTRE_PATCH, CENTRE_PATCH, slot.top))

    # bottom plate up to metal 4 where it is no bit
    if slot.role in ("bridge", "filler", "dummy"):
        strip_y = geometry.strip_y(slot.row)
        shapes += _cuts("via3", cx - 0.3, cx + 0.3, strip_y - cut / 2, strip_y + cut / 2, cut, kit.CUT_SPACE["via3"])
        shapes.append(_centred("m4", cx, strip_y, *STRIP_PATCH, slot.bottom))
    if slot.role in ("filler", "dummy"):
        shapes.append(_box("m4", cx - STRAP / 2, strip_y, cx + STRAP / 2, cy, slot.top))
    return shapes


# TOP PLATE, BRIDGE NODE AND SHIELD ON METAL 4

def _hstrap(x0, x1, y, net, width=STRAP):
    return _box("m4", x0, y - width / 2, x1, y + width / 2, net)


def _vstrap(x, y0, y1, net, width=STRAP):
    return _box("m4", x - width / 2, y0, x + width / 2, y1, net)


def _side_offset():
    return STRAP / 2 + kit.METAL_SPACE["m4"] + 0.1 + SIDE_SHIELD / 2


def metal4_routes(geometry):
    plan = geometry.plan
    shapes = []
    rows = range(1, plan.rows + 1)
    msb_first = plan.first_column("msb")
    bridge_first = plan.first_column("bridge")
    lsb_first = plan.first_column("lsb")
    lsb_last = lsb_first + plan.lsb_columns - 1
    top_x = geometry.top_spine_x()
    mid_x = geometry.mid_spine_x()
    slots = {(slot.row, slot.column): slot for slot in plan.slots}

    # spines
    bottom_centre = geometry.centre(1, 0)[1]
    top_centre = geometry.centre(plan.rows, 0)[1]
    shapes.append(_vstrap(top_x, geometry.strip_y(1) - STRIP_PATCH[1] / 2, geometry.height, TOP))
    shapes.append(_vstrap(mid_x, bottom_centre - STRAP / 2, top_centre + STRAP / 2, MID))

    for row in rows:
        cy = geometry.centre(row, 0)[1]
        # MSB rows to the top-plate spine, LSB rows from the bridge-node spine, each across whole plates
        shapes.append(_hstrap(geometry.plate(row, msb_first)[0], top_x, cy, TOP))
        shapes.append(_hstrap(mid_x, geometry.plate(row, lsb_last)[2], cy, MID))

        # bridge row
        strip_y = geometry.strip_y(row)
        units = [slots[(row, c)] for c in range(bridge_first, lsb_first) if slots[(row, c)].role == "bridge"]
        if units:
            first_x = geometry.centre(row, bridge_first)[0]
            shapes.append(_hstrap(top_x, first_x, strip_y, TOP, STRIP_PATCH[1]))
        for index, slot in enumerate(units[:-1]):
            cx = geometry.centre(row, slot.column)[0]
            gap = geometry.gap_x(slot.column)
            next_x = geometry.centre(row, slot.column + 1)[0]
            shapes.append(_hstrap(cx, gap + STRAP / 2, cy, slot.top))
            shapes.append(_vstrap(gap, strip_y - STRIP_PATCH[1] / 2, cy + STRAP / 2, slot.top))
            shapes.append(_hstrap(gap - STRAP / 2, next_x, strip_y, slot.top, STRIP_PATCH[1]))
        last = units[-1].column if units else bridge_first
        shapes.append(_hstrap(geometry.centre(row, last)[0], mid_x, cy, MID))

    # ring, open where the top plate leaves
    last_row = geometry.grid_rows - 1
    last_column = geometry.grid_columns - 1
    left_x = geometry.centre(0, 0)[0]
    right_x = geometry.centre(0, last_column)[0]
    bottom_y = geometry.centre(0, 0)[1]
    top_y = geometry.centre(last_row, 0)[1]
    half = RING_STRAP / 2
    shapes.append(_hstrap(left_x - half, right_x + half, bottom_y, SHIELD, RING_STRAP))
    shapes.append(_vstrap(left_x, bottom_y, top_y, SHIELD, RING_STRAP))
    shapes.append(_vstrap(right_x, bottom_y, top_y, SHIELD, RING_STRAP))
    side = _side_offset()
    shapes.append(_hstrap(left_x - half, top_x - side, top_y, SHIELD, RING_STRAP))
    shapes.append(_hstrap(top_x + side, right_x + half, top_y, SHIELD, RING_STRAP))

    # shielded exit: metal 4 on both sides reaching over the ring dummies, metal 3 below
    for sign in (-1, 1):
        inner, outer = geometry.exit_shield(sign)
        shapes.append(_box("m4", inner, top_y - STRAP / 2, outer, geometry.height, SHIELD))
    m3_bottom = geometry.ring_top + kit.MIM_RULES["unrelated_m3"] - kit.MIM_RULES["m3_enclosure"] + 0.01
    m3_half = side + SIDE_SHIELD / 2
    shapes.append(_box("m3", top_x - m3_half, m3_bottom, top_x + m3_half, geometry.height - 0.2, SHIELD))
    for sign in (-1, 1):
        shapes += _cuts("via3", top_x + sign * side - 0.1, top_x + sign * side + 0.1, m3_bottom + 0.15,
                        geometry.height - 0.35, kit.CUT["via3"], kit.CUT_SPACE["via3"])
    return shapes


def metal5_shield(geometry):
    """Metal 5 over the MSB section and the top-plate spine, tied down through the ring's gaps."""
    left, bottom = geometry.plate(0, 0)[:2]
    right = geometry.top_spine_x() + kit.METAL_WIDTH["m5"] / 2
    shapes = [_box("m5", left, bottom, right, geometry.height, SHIELD)]
    cut = kit.CUT["via4"]
    reach = right - kit.RULES_VIA4_M5 - cut / 2
    bottom_y = geometry.centre(0, 0)[1]
    left_x = geometry.centre(0, 0)[0]
    for column in range(geometry.grid_columns - 1):
        x = geometry.gap_x(column)
        if x <= reach and x < geometry.top_spine_x() - 1.0:
            shapes.append(_centred("via4", x, bottom_y, cut, cut))
    for row in range(geometry.grid_rows - 1):
        y = geometry.y(row) + geometry.unit + EDGE + GAP / 2
        shapes.append(_centred("via4", left_x, y, cut, cut))
    return shapes


# BOTTOM PLATES ON METAL 2

def bottom_plate_routes(geometry):
    plan = geometry.plan
    shapes = []
    buses = geometry.bus_nets()
    bus_index = {net: index for index, net in enumerate(buses)}
    tracks = fp.column_tracks(plan)
    by_place = {(slot.row, slot.column): slot for slot in plan.slots}
    cut2 = kit.CUT["via2"]
    cut1 = kit.CUT["via1"]
    for column, nets in tracks.items():
        for index, net in enumerate(nets):
            x = geometry.track_x(column, index, len(nets))
            units = [slot for slot in plan.slots if slot.column == column and slot.bottom == net
                     and slot.role in ("bit", "termination")]
            top = max(geometry.strip_y(slot.row) for slot in units) + cut2 / 2 + 0.085
            for slot in units:
                shapes.append(_centred("via2", x, geometry.strip_y(slot.row), cut2, cut2))
            if net == SHIELD:
                # the termination reaches the shield through the ring dummy below its column
                low = geometry.strip_y(0)
                shapes.append(_centred("via2", x, low, cut2, cut2))
                shapes.append(_box("m2", x - TRACK_WIDTH / 2, low - cut2 / 2 - 0.085, x + TRACK_WIDTH / 2, top, net))
                continue
            y = geometry.bus_y(bus_index[net])
            shapes.append(_centred("via1", x, y, cut1, cut1))
            shapes.append(_box("m2", x - TRACK_WIDTH / 2, y - cut1 / 2 - 0.09, x + TRACK_WIDTH / 2, top, net))

    # buses and pins
    left = geometry.plate(0, 0)[0]
    right = geometry.plate(0, geometry.grid_columns - 1)[2]
    for net, index in bus_index.items():
        y = geometry.bus_y(index)
        shapes.append(_box("m1", left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2, net))
    return shapes


def pin_stubs(geometry):
    """m2 from each bus to the bottom edge, in the gaps between columns."""
    shapes, pins = [], []
    cut1 = kit.CUT["via1"]
    for index, net in enumerate(geometry.bus_nets()):
        x = geometry.gap_x(index)
        y = geometry.bus_y(index)
        shapes.append(_centred("via1", x, y, cut1, cut1))
        shapes.append(_box("m2", x - TRACK_WIDTH / 2, 0, x + TRACK_WIDTH / 2, y + cut1 / 2 + 0.09, net))
        pins.append(Pin(net, "m2", *_pin_box(x, 0, TRACK_WIDTH, up=True)))
    return shapes, pins


def _pin_box(x, y, width, up):
    y1 = y + PIN if up else y - PIN
    return fp.on_grid(x - width / 2), fp.on_grid(min(y, y1)), fp.on_grid(x + width / 2), fp.on_grid(max(y, y1))


def tile(plan, unit):
    geometry = Geometry(plan, unit)
    if len(geometry.bus_nets()) > geometry.grid_columns - 1:
        raise fp.FloorplanError("too few gaps for the bottom-plate pins")
    for column, nets in fp.column_tracks(plan).items():
        if len(nets) > fp.tracks_per_column(unit):
            raise fp.FloorplanError(f"column {column} needs {len(nets)} tracks, a {unit} um unit holds "
                                    f"{fp.tracks_per_column(unit)}")
    shapes = []
    for slot in plan.slots:
        shapes += unit_shapes(geometry, slot)
    shapes += metal4_routes(geometry)
    shapes += metal5_shield(geometry)
    shapes += bottom_plate_routes(geometry)
    stubs, pins = pin_stubs(geometry)
    shapes += stubs
    top_x = geometry.top_spine_x()
    inner, outer = geometry.exit_shield(1)
    pins.append(Pin(TOP, "m4", *_pin_box(top_x, geometry.height, STRAP, up=False)))
    pins.append(Pin(SHIELD, "m4", *_pin_box((inner + outer) / 2, geometry.height, outer - inner, up=False)))
    return Layout(tuple(shapes), tuple(pins), fp.on_grid(geometry.width), fp.on_grid(geometry.height))


# GDS

def write_gds(layout, name, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for shape in layout.shapes:
        layer, datatype = kit.LAYERS[shape.layer]
        cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=layer, datatype=datatype))
    for pin in layout.pins:
        layer, _ = kit.LAYERS[pin.layer]
        cell.add(gdstk.rectangle((pin.x0, pin.y0), (pin.x1, pin.y1), layer=layer, datatype=kit.PIN_PURPOSE))
        centre = ((pin.x0 + pin.x1) / 2, (pin.y0 + pin.y1) / 2)
        cell.add(gdstk.Label(pin.net, centre, layer=layer, texttype=kit.LABEL_PURPOSE))
    library.write_gds(str(path))
