from dataclasses import dataclass

import numpy

from .. import comparator as cells
from ..equations import comparator, devices

LATCH_HALF = 0.5  # of VDD on the higher latch output, where the output chain takes over
CHAIN_DRIVE = 0.75  # of VDD on the gate of a chain device while it switches its load


class ModelError(Exception):
    pass


# DECISION TIME

def latch_half(parts, cm, vdd, vin=comparator.HALF_LSB, window=comparator.EVALUATION_WINDOW):
    """From the clock edge to the higher latch output at half of VDD, per common mode.

    The node equations of the evaluation phase run on past the trip point, so the latch's
    large-signal regeneration is in the time. A common mode whose latch never gets there
    within the window is given the window.
    """
    cm = numpy.atleast_1d(numpy.asarray(cm, dtype=float))
    vmid = (vdd + comparator.static_trip(parts, vdd)) / 2
    nodes = comparator.Nodes(parts, cm, vdd, vin, vmid=numpy.full(cm.shape, vmid))
    target = LATCH_HALF * vdd
    found = numpy.full(cm.shape, numpy.nan)
    while True:
        step = nodes.step()
        crossed = numpy.isnan(found) & (step.high_after >= target)
        if numpy.any(crossed):
            fraction = (target - step.high_before) / numpy.maximum(step.high_after - step.high_before, 1e-30)
            found = numpy.where(crossed, step.t - step.dt + fraction * step.dt, found)
            nodes.active = numpy.isnan(found)
        if not numpy.any(numpy.isnan(found)) or step.t > window:
            break
    return numpy.where(numpy.isnan(found), window, found)


def chain(parts, vdd):
    """Delay of the output inverter and the set-reset latch, from a latch output at half of VDD to Q there.

    Each stage moves its load by half of VDD with the current its device carries at a gate
    three quarters of the way up. It ignores the input slope and the latch's own keeper, and
    the refinement with ngspice adds what it leaves out.
    """
    half = vdd / 2
    wiring = parts.wiring
    c_buffer = (parts.buffer_n.cdrain(half, half) + parts.buffer_p.cdrain(half, half)
                + parts.sr_n.cgate(half, half) + parts.sr_p.cgate(half, half) + wiring["buffer"])
    c_q = (2 * parts.sr_p.cdrain(half, half) + parts.sr_n.cdrain(half, half)
           + parts.sr_p.cgate(half, half) + parts.sr_n.cgate(half, half) + wiring["q"])
    drive = CHAIN_DRIVE * vdd
    return float(c_buffer * half / parts.buffer_n.id(drive, half) + c_q * half / parts.sr_p.id(drive, half))


def decision_time(parts, cm, vdd):
    return latch_half(parts, cm, vdd) + chain(parts, vdd)


# INPUT CAPACITANCE

@dataclass(frozen=True)
class InputCapacitance:
    cm: numpy.ndarray
    tracking: numpy.ndarray  # F, one side's gate with CLK low
    evaluating: numpy.ndarray  # F, at the mid-integration point


def input_capacitance(parts, cm, vdd, temp, reset=comparator.RESET_TIME):
    """Gate capacitance of one side of the input pair, to every other node, per common mode.

    With CLK low the tail is off, the Di nodes sit at VDD and the common source is where
    the reset leaves it. While evaluating the pair is taken at its mid-integration point
    with the Di nodes held there, so the Miller part of the drain overlap is left out.
    """
    cm = numpy.atleast_1d(numpy.asarray(cm, dtype=float))
    static = comparator.static_trip(parts, vdd)
    nodes = comparator.Nodes(parts, cm, vdd, 0.0, reset=reset, vmid=numpy.full(cm.shape, (vdd + static) / 2))
    vtail = nodes.vtail_reset
    tracking = parts.pair.cgate(cm - vtail, vdd - vtail, vtail)
    amplifier = comparator.preamp(parts, cm, vdd, temp)
    vmid = amplifier.vmid
    vtail_mid = comparator.tail_node(parts, cm, vmid, vdd)
    evaluating = parts.pair.cgate(cm - vtail_mid, vmid - vtail_mid, vtail_mid)
    return InputCapacitance(cm, numpy.asarray(tracking), numpy.asarray(evaluating))


# ONE SIZE TABLE OVER THE CORNERS

@dataclass(frozen=True)
class CornerFigures:
    corner: str
    cm: numpy.ndarray
    sigma: numpy.ndarray  # V, per common mode, empty when not asked for
    decision: numpy.ndarray  # s, per common mode, empty when not asked for


class FastModel:
    """The design equations of one size table at the corners of the specification.

    models holds a device table per corner (devices.build), corners the spice.Corner entries.
    wiring, when given, replaces the present layout's wiring in every corner.
    """

    def __init__(self, models, corners, wiring=None, gamma=comparator.GAMMA):
        missing = [name for name in corners if name not in models]
        if missing:
            raise ModelError(f"no device table for {', '.join(missing)}")
        self.models, self.corners, self.wiring, self.gamma = models, corners, wiring, gamma

    def parts(self, sizes, corner_name):
        try:
            return comparator.sized(self.models[corner_name], sizes, self.wiring)
        except (comparator.ComparatorError, devices.DeviceError) as error:
            raise ModelError(str(error)) from None

    def corner(self, sizes, corner_name, noise_cm=(), decision_cm=()):
        corner = self.corners[corner_name]
        parts = self.parts(sizes, corner_name)
        sigma = decision = numpy.zeros(0)
        try:
            if len(noise_cm):
                sigma = comparator.preamp(parts, noise_cm, corner.vdd, corner.temp, self.gamma).sigma
            if len(decision_cm):
                decision = decision_time(parts, decision_cm, corner.vdd)
        except comparator.ComparatorError as error:
            raise ModelError(f"{corner_name}: {error}") from None
        return CornerFigures(corner_name, numpy.asarray(noise_cm, dtype=float), sigma, decision)

    def preamp(self, sizes, corner_name, cm):
        corner = self.corners[corner_name]
        try:
            return comparator.preamp(self.parts(sizes, corner_name), cm, corner.vdd, corner.temp, self.gamma)
        except comparator.ComparatorError as error:
            raise ModelError(f"{corner_name}: {error}") from None

    def energy(self, sizes, corner_name, cm):
        return comparator.energy(self.parts(sizes, corner_name), self.preamp(sizes, corner_name, [cm]))[0]

    def input_capacitance(self, sizes, corner_name, cm):
        corner = self.corners[corner_name]
        return input_capacitance(self.parts(sizes, corner_name), cm, corner.vdd, corner.temp)


def with_size(sizes, group, w=None, l=None, nf=None):
    """A copy of a size table with one group changed."""
    old = sizes[group]
    changed = dict(sizes)
    changed[group] = cells.Size(old.device, old.w if w is None else w, old.l if l is None else l,
                                old.nf if nf is None else nf)
    return changed
