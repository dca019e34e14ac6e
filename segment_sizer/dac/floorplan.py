import math
from dataclasses import dataclass

from .. import kit

TOP = "TOP"
SHIELD = "SHIELD"
MID = "mid"  # bridge node

# UNIT GEOMETRY (um)
# The bottom plate encloses capm by EDGE on three sides and carries a strip of
# vias below it, so every unit has the same plate whatever it connects to.
EDGE = 0.15
STRIP = 0.5  # capm bottom edge to plate bottom edge
STRIP_CUT = (-0.4, -0.2)  # via2 and via3 cuts in the strip, capm bottom at 0
GAP = 1.25  # plate to plate
GRID = 0.005
TRACK_WIDTH = 0.3  # m2 bottom-plate track
TRACK_PITCH = 0.5


def bit_net(bit):
    return f"B{bit}"


def series_net(row, index):
    return f"bridge{row}_{index}"


@dataclass(frozen=True)
class Slot:
    row: int  # grid row, 0 is the bottom ring
    column: int  # grid column, 0 is the left ring
    role: str  # bit, termination, bridge, filler or dummy
    top: str  # net on capm
    bottom: str  # net on the metal 3 plate
    bit: int | None = None


@dataclass(frozen=True)
class Floorplan:
    rows: int  # active rows, without the ring
    msb_columns: int
    bridge_columns: int
    lsb_columns: int
    slots: tuple

    @property
    def columns(self):
        return self.msb_columns + self.bridge_columns + self.lsb_columns

    @property
    def grid(self):
        """Rows and columns with the ring."""
        return self.rows + 2, self.columns + 2

    def role_count(self, role):
        return sum(1 for slot in self.slots if slot.role == role)

    def first_column(self, block):
        return {"msb": 1, "bridge": 1 + self.msb_columns, "lsb": 1 + self.msb_columns + self.bridge_columns}[block]


class FloorplanError(Exception):
    pass


def pitch(unit):
    """Slot pitch in x and y for a unit of this drawn side (um)."""
    return unit + 2 * EDGE + GAP, unit + EDGE + STRIP + GAP


def tracks_per_column(unit):
    """m2 bottom-plate tracks that fit under one plate."""
    return int((unit + 2 * EDGE - TRACK_WIDTH) / TRACK_PITCH + 1e-9) + 1


# COMMON CENTROID

def centroid_order(rows, columns, skip=()):
    """Slots of a block by distance from its centre, each followed by its point mirror."""
    centre_row = (rows - 1) / 2
    centre_column = (columns - 1) / 2
    free = [(r, c) for r in range(rows) for c in range(columns) if (r, c) not in skip]
    free.sort(key=lambda rc: ((rc[0] - centre_row) ** 2 + (rc[1] - centre_column) ** 2, rc[0], rc[1]))
    order = []
    taken = set()
    for r, c in free:
        if (r, c) in taken:
            continue
        order.append((r, c))
        taken.add((r, c))
        mirror = (rows - 1 - r, columns - 1 - c)
        if mirror in free and mirror not in taken:
            order.append(mirror)
            taken.add(mirror)
    return order


def assign_binary(counts, order):
    """Gives each bit its count of slots from the centroid order, the smallest bit first.

    A one-unit bit takes the centre. Every even bit takes whole mirror pairs, so
    its centroid stays at the centre wherever the block has pairs left.
    """
    order = list(order)
    placed = {}
    for bit in sorted(counts, key=lambda b: counts[b]):
        count = counts[bit]
        if count > len(order):
            raise FloorplanError("the block has fewer slots than units")
        placed[bit] = order[:count]
        order = order[count:]
    return placed, order


# BLOCKS

def msb_block(msb_bits, lsb_bits, rows, columns):
    """Slot map of the MSB section: bit index and net on each (row, column) of the block."""
    counts = {lsb_bits + k: 2 ** k for k in range(msb_bits)}
    units = sum(counts.values())
    if rows * columns < units:
        raise FloorplanError(f"{rows} x {columns} slots cannot hold {units} MSB units")
    spare = rows * columns - units
    # spare slots sit at the ends of the top row, away from the tracks below
    fillers = set()
    left, right = 0, columns - 1
    while len(fillers) < spare:
        fillers.add((rows - 1, left))
        if len(fillers) < spare:
            fillers.add((rows - 1, right))
        left += 1
        right -= 1
    placed, _ = assign_binary(counts, centroid_order(rows, columns, fillers))
    cells = {rc: ("filler", None) for rc in fillers}
    for bit, slots in placed.items():
        for rc in slots:
            cells[rc] = ("bit", bit)
    return cells


def lsb_block(lsb_bits, rows, columns):
    """Slot map of the LSB section: switched units, the termination, and fillers in the top rows."""
    counts = {k: 2 ** k for k in range(lsb_bits)}
    counts[-1] = 1  # termination
    units = 2 ** lsb_bits
    if rows * columns < units:
        raise FloorplanError(f"{rows} x {columns} slots cannot hold {units} LSB units")
    spare = rows * columns - units
    fillers = set()
    for index in range(spare):
        fillers.add((rows - 1 - index // columns, columns - 1 - index % columns))
    placed, _ = assign_binary(counts, centroid_order(rows, columns, fillers))
    cells = {rc: ("filler", None) for rc in fillers}
    for bit, slots in placed.items():
        for rc in slots:
            cells[rc] = ("termination", None) if bit == -1 else ("bit", bit)
    return cells


def build(msb_bits, lsb_bits, rows, msb_columns, lsb_columns, bridge):
    """The whole grid. bridge lists, row by row from the bottom, the units in series in that row (0 for none)."""
    if len(bridge) != rows:
        raise FloorplanError(f"the bridge lists {len(bridge)} rows, the array has {rows}")
    if not any(bridge):
        raise FloorplanError("the bridge has no unit")
    if any(count < 0 for count in bridge):
        raise FloorplanError("a bridge row cannot hold fewer than no units")
    bridge_columns = max(bridge)
    plan = Floorplan(rows, msb_columns, bridge_columns, lsb_columns, ())
    slots = []

    # ACTIVE BLOCKS
    first = plan.first_column("msb")
    for (r, c), (role, bit) in msb_block(msb_bits, lsb_bits, rows, msb_columns).items():
        bottom = bit_net(bit) if role == "bit" else TOP
        slots.append(Slot(r + 1, first + c, role, TOP, bottom, bit))
    first = plan.first_column("lsb")
    for (r, c), (role, bit) in lsb_block(lsb_bits, rows, lsb_columns).items():
        bottom = {"bit": bit_net(bit) if bit is not None else None, "termination": SHIELD, "filler": MID}[role]
        slots.append(Slot(r + 1, first + c, role, MID, bottom, bit))
    first = plan.first_column("bridge")
    for r, count in enumerate(bridge):
        for c in range(bridge_columns):
            if c < count:
                top = MID if c == count - 1 else series_net(r, c + 1)
                bottom = TOP if c == 0 else series_net(r, c)
                slots.append(Slot(r + 1, first + c, "bridge", top, bottom))
            else:
                slots.append(Slot(r + 1, first + c, "filler", MID, MID))

    # DUMMY RING
    grid_rows, grid_columns = plan.grid
    for r in range(grid_rows):
        for c in range(grid_columns):
            if r in (0, grid_rows - 1) or c in (0, grid_columns - 1):
                slots.append(Slot(r, c, "dummy", SHIELD, SHIELD))
    slots.sort(key=lambda slot: (slot.row, slot.column))
    return Floorplan(rows, msb_columns, bridge_columns, lsb_columns, tuple(slots))


def column_tracks(plan):
    """Bottom-plate nets that need an m2 track in each column: {column: [net, ...]} in track order."""
    tracks = {}
    for slot in plan.slots:
        if slot.role in ("bit", "termination"):
            nets = tracks.setdefault(slot.column, [])
            if slot.bottom not in nets:
                nets.append(slot.bottom)
    return {column: sorted(nets, key=_net_order) for column, nets in tracks.items()}


def _net_order(net):
    return (1, 0) if net == SHIELD else (0, int(net[1:]))


def on_grid(value):
    return round(value / GRID) * GRID


def check_unit(unit):
    if not math.isfinite(unit) or unit < kit.MIM_RULES["min_side"]:
        raise FloorplanError(f"a unit of {unit} um is below the {kit.MIM_RULES['min_side']} um the kit draws")
    if abs(unit / 0.01 - round(unit / 0.01)) > 1e-6:
        raise FloorplanError(f"a unit of {unit} um is off the 0.01 um grid")
