import itertools
import math
from dataclasses import dataclass

import numpy

from .. import kit
from ..equations import kitdata, sampling
from . import floorplan as fp
from . import parasitics, tiler
from .floorplan import MID, SHIELD, TOP

BITS = range(5, 9)
KTC_SIGMA = 0.2e-3  # V per side
HOT = 125.0  # C
EXTERNAL_LOAD = 8e-15  # comparator input pair (about 6 fF) and sampling switch (about 2 fF) on the top plate
MAX_ROWS = 5
MAX_SERIES = 8  # units in one series string of the bridge
SERIES_ROWS = 3  # bridge rows that hold a series string
TRIED = 40  # bridges nearest the target that are laid out and estimated
UNIT_PENALTY = 0.003  # LSB of predicted DNL that one more bridge unit must buy
FIXED = (parasitics.GROUND, SHIELD)


class PlanError(Exception):
    pass


@dataclass(frozen=True)
class Plan:
    bits: int
    msb_bits: int
    lsb_bits: int
    unit: float  # drawn side of one unit (um)
    unit_capacitance: float  # nominal (F)
    floorplan: fp.Floorplan
    bridge: tuple  # units in series in each bridge row, 1 for a whole unit, 0 for none
    bridge_capacitance: float  # effective bridge between the top plate and the bridge node (F)
    top_parasitic: float  # fixed capacitance on the top plate, external load included (F)
    bridge_parasitic: float  # fixed capacitance on the bridge node (F)
    capacitors: dict  # bit or "termination": capacitance on its plate (F)
    weights: tuple  # top-plate step per bottom-plate volt, B0 first
    gain: float  # Ct/(Ct + Cp)
    full_scale_gain: float  # 2^(N-1) times the B0 weight
    sampled_low: float  # Ct at the low capacitance corner (F)
    ktc_limit: float  # least Ct for KTC_SIGMA at HOT (F)
    sigma_unit: float
    sigma_limit: float
    dnl: float  # predicted from the weights, LSB
    inl: float
    width: float
    height: float
    estimate: dict  # net pairs of the parasitic estimate (F)

    @property
    def bridge_units(self):
        return sum(self.bridge)

    @property
    def area(self):
        return self.width * self.height


# LIMITS

def check_bits(bits):
    if bits not in BITS:
        raise PlanError(f"{bits} bits is outside the compiler's {BITS.start} to {BITS.stop - 1}")


def check_kit(name):
    if name != kit.KIT:
        raise PlanError(f"kit {name!r} is not supported; the compiler knows only {kit.KIT}")


def sigma_limit(msb_bits, lsb_bits):
    """Unit mismatch limit for 0.5 LSB at one sigma on the major carry, both sides.

    An MSB unit weighs 2^l LSB, so the carry variance grows from the binary
    array's (2^n - 1) to 2((2^m - 1) 4^l + 2^l - 1) unit variances.
    """
    bits = msb_bits + lsb_bits + 1
    spread = 2 * ((2 ** msb_bits - 1) * 4 ** lsb_bits + 2 ** lsb_bits - 1)
    return sampling.sigma_unit_limit(bits) * math.sqrt((2 ** bits - 1) / spread)


def least_unit(msb_bits, lsb_bits, low_mim, nominal_mim, limit):
    """Smallest unit on the 0.01 um grid for kT/C at the low corner and for matching."""
    side = kit.MIM_RULES["min_side"]
    while True:
        capacitance, _ = sampling.mim_unit(side, side, low_mim)
        _, sigma = sampling.mim_unit(side, side, nominal_mim)
        if 2 ** msb_bits * capacitance >= limit and sigma <= sigma_limit(msb_bits, lsb_bits):
            return round(side, 2)
        side += 0.01
        if side > 30:
            raise PlanError("no unit up to 30 um meets kT/C and matching")


# WEIGHTS

def _bridge_network(floorplan, unit_capacitance, estimate):
    """Bridge units, their series nodes and the estimated coupling among them, reduced to the two plates.

    Returns the transfer capacitance and the shunts it adds on the top plate and on the bridge node.
    """
    inner = sorted({net for slot in floorplan.slots if slot.role == "bridge" for net in (slot.top, slot.bottom)}
                   - {TOP, MID})
    nodes = [TOP, MID] + inner
    index = {net: k for k, net in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))

    def branch(a, b, value):
        if a in index:
            matrix[index[a], index[a]] += value
        if b in index:
            matrix[index[b], index[b]] += value
        if a in index and b in index:
            matrix[index[a], index[b]] -= value
            matrix[index[b], index[a]] -= value

    for slot in floorplan.slots:
        if slot.role == "bridge":
            branch(slot.top, slot.bottom, unit_capacitance)
    for (a, b), value in estimate.items():
        if (a in inner or b in inner) or {a, b} == {TOP, MID}:
            branch(a, b, value)
    outer, rest = matrix[:2, :2], matrix[2:, 2:]
    if inner:
        reduced = outer - matrix[:2, 2:] @ numpy.linalg.solve(rest, matrix[2:, :2])
    else:
        reduced = outer
    transfer = -reduced[0, 1]
    return transfer, reduced[0, 0] - transfer, reduced[1, 1] - transfer


def linearity(weights):
    """Largest |DNL| and |INL| (LSB) of one side's codes, against the end-point line."""
    weights = numpy.asarray(weights)
    codes = numpy.arange(2 ** len(weights))
    bits = (codes[:, None] >> numpy.arange(len(weights))) & 1
    levels = bits @ weights
    step = (levels[-1] - levels[0]) / (len(codes) - 1)
    dnl = numpy.diff(levels) / step - 1
    inl = (levels - levels[0]) / step - codes
    return float(numpy.max(numpy.abs(dnl))), float(numpy.max(numpy.abs(inl)))


def evaluate(bits, msb_bits, rows, msb_columns, lsb_columns, bridge, unit, nominal_mim, low_mim, limit):
    lsb_bits = bits - 1 - msb_bits
    floorplan = fp.build(msb_bits, lsb_bits, rows, msb_columns, lsb_columns, bridge)
    layout = tiler.tile(floorplan, unit)
    estimate = parasitics.estimate(layout)
    unit_capacitance, _ = sampling.mim_unit(unit, unit, nominal_mim)

    def coupling(a, b):
        return estimate.get(tuple(sorted((a, b))), 0.0)

    counts = {}
    for slot in floorplan.slots:
        if slot.role == "bit":
            counts[slot.bit] = counts.get(slot.bit, 0) + 1
    capacitors = {}
    for bit, count in counts.items():
        plate = TOP if bit >= lsb_bits else MID
        capacitors[bit] = count * unit_capacitance + coupling(plate, fp.bit_net(bit))
    capacitors["termination"] = unit_capacitance

    transfer, shunt_top, shunt_mid = _bridge_network(floorplan, unit_capacitance, estimate)
    top_parasitic = EXTERNAL_LOAD + sum(coupling(TOP, net) for net in FIXED) + shunt_top
    bridge_parasitic = sum(coupling(MID, net) for net in FIXED) + shunt_mid
    msb = [capacitors[bit] for bit in range(lsb_bits, bits - 1)]
    lsb = [capacitors[bit] for bit in range(lsb_bits)] + [capacitors["termination"]]
    plate = sampling.top_plate(msb, lsb, transfer, top_parasitic, bridge_parasitic)
    weights = tuple(plate.weights[len(msb):len(msb) + lsb_bits] + plate.weights[:len(msb)])
    dnl, inl = linearity(weights)

    # kT/C with every capacitor at the low corner
    low_unit, _ = sampling.mim_unit(unit, unit, low_mim)
    low = sampling.top_plate([c * low_unit / unit_capacitance for c in msb],
                             [c * low_unit / unit_capacitance for c in lsb],
                             transfer * low_unit / unit_capacitance, top_parasitic, bridge_parasitic)
    return Plan(
        bits=bits, msb_bits=msb_bits, lsb_bits=lsb_bits, unit=unit, unit_capacitance=unit_capacitance,
        floorplan=floorplan, bridge=tuple(bridge), bridge_capacitance=transfer, top_parasitic=top_parasitic,
        bridge_parasitic=bridge_parasitic, capacitors=capacitors, weights=weights, gain=plate.gain,
        full_scale_gain=weights[0] * 2 ** (bits - 1), sampled_low=low.total - top_parasitic, ktc_limit=limit,
        sigma_unit=sampling.mim_unit(unit, unit, nominal_mim)[1], sigma_limit=sigma_limit(msb_bits, lsb_bits),
        dnl=dnl, inl=inl, width=layout.width, height=layout.height, estimate=estimate,
    )


# SEARCH

def bridge_choices(rows):
    """Bridge rows from the bottom: whole units, then up to SERIES_ROWS strings, then empty rows."""
    found = []
    for whole in range(rows + 1):
        for strings in range(SERIES_ROWS + 1):
            if whole + strings > rows or whole + strings == 0:
                continue
            for lengths in itertools.combinations_with_replacement(range(2, MAX_SERIES + 1), strings):
                found.append((1,) * whole + tuple(sorted(lengths)) + (0,) * (rows - whole - strings))
    return found


def target_bridge(reference):
    """Bridge that makes the B0 unit weigh 2^-l of the MSB section's smallest bit, other loads as in reference.

    From w0/wl = c0 b / (cl (S + b)), with S all else on the bridge node.
    """
    ratio = reference.capacitors[0] / reference.capacitors[reference.lsb_bits] * 2 ** reference.lsb_bits
    rest = sum(reference.capacitors[bit] for bit in range(reference.lsb_bits))
    rest += reference.capacitors["termination"] + reference.bridge_parasitic
    share = 1 / ratio
    return share * rest / (1 - share)


def bridge_value(bridge):
    return sum(1 / count for count in bridge if count)


def shapes(msb_bits, lsb_bits):
    """MSB block rows and columns to try, with at most one partly filled row."""
    units = 2 ** msb_bits - 1
    for rows in range(1, MAX_ROWS + 1):
        columns = math.ceil(units / rows)
        if rows * columns - units < columns and rows <= units:
            yield rows, columns, math.ceil(2 ** lsb_bits / rows)


def _fits(floorplan_args, unit):
    msb_bits, lsb_bits, rows, msb_columns, lsb_columns, bridge = floorplan_args
    try:
        floorplan = fp.build(*floorplan_args)
        tiler.tile(floorplan, unit)
    except fp.FloorplanError:
        return False
    return True


def plan(bits, kit_name=kit.KIT, pdk_root=None):
    """The array for a bit count: split, unit, floorplan and bridge, with its predicted weights."""
    check_kit(kit_name)
    check_bits(bits)
    try:
        nominal_mim = kitdata.mim(pdk_root)
        low_mim = kitdata.mim(pdk_root, cap="low")
    except kitdata.KitDataError as error:
        raise PlanError(str(error)) from None
    limit = sampling.ktc_capacitance(KTC_SIGMA, HOT)

    # split, unit and block shape by area with a two-column bridge
    options = []
    for msb_bits in range(1, bits - 1):
        lsb_bits = bits - 1 - msb_bits
        unit = least_unit(msb_bits, lsb_bits, low_mim, nominal_mim, limit)
        for rows, msb_columns, lsb_columns in shapes(msb_bits, lsb_bits):
            trial = (1,) + (2,) * min(1, rows - 1) + (0,) * max(0, rows - 2)
            arguments = (msb_bits, lsb_bits, rows, msb_columns, lsb_columns, trial)
            if not _fits(arguments, unit):
                continue
            width, height = _size(arguments, unit)
            options.append((width * height, msb_bits, rows, msb_columns, lsb_columns, unit))
    if not options:
        raise PlanError(f"no floorplan fits {bits} bits")
    options.sort()

    # bridge for the smallest few, the best predicted linearity per unit spent
    best = None
    for _, msb_bits, rows, msb_columns, lsb_columns, unit in options[:3]:
        lsb_bits = bits - 1 - msb_bits
        arguments = (bits, msb_bits, rows, msb_columns, lsb_columns)
        choices = [bridge for bridge in bridge_choices(rows)
                   if _fits((msb_bits, lsb_bits, rows, msb_columns, lsb_columns, bridge), unit)]
        reference = evaluate(*arguments, (1,) + (0,) * (rows - 1), unit, nominal_mim, low_mim, limit)
        tried = {}
        # a second pass aims again with the fillers and parasitics of the first pass's best
        for _ in range(2):
            target = target_bridge(reference) / reference.bridge_capacitance * bridge_value(reference.bridge)
            choices.sort(key=lambda bridge: abs(bridge_value(bridge) - target))
            for bridge in choices[:TRIED]:
                if bridge not in tried:
                    tried[bridge] = evaluate(*arguments, bridge, unit, nominal_mim, low_mim, limit)
            reference = min(tried.values(), key=lambda candidate: candidate.dnl)
        for candidate in tried.values():
            score = (candidate.dnl + UNIT_PENALTY * candidate.bridge_units, candidate.area)
            if best is None or score < best[0]:
                best = (score, candidate)
    chosen = best[1]
    if chosen.sampled_low < limit:
        raise PlanError(f"{bits} bits: Ct {chosen.sampled_low * 1e15:.1f} fF at the low corner is below the "
                        f"{limit * 1e15:.1f} fF that kT/C needs")
    return chosen


def _size(arguments, unit):
    layout = tiler.tile(fp.build(*arguments), unit)
    return layout.width, layout.height
