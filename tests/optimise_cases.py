import math
from pathlib import Path

import numpy

from segment_sizer import comparator as cells
from segment_sizer import kit
from segment_sizer.optimise import model, simulate

CASES = Path(__file__).parent / "cases" / "optimise"
CORNERS = ("tt", "hot", "cold")

# STAND-IN MODEL
# energy rises with the pair's total width, its fingers and the tail, the noise falls as one
# over the root of the pair's total width and the decision time as one over the tail's width
ENERGY_BASE = 100e-15  # J
ENERGY_PER_PAIR_UM = 20e-15
ENERGY_PER_FINGER = 2e-15
ENERGY_PER_TAIL_UM = 30e-15
NOISE = {"tt": 1.0e-3, "hot": 2.4e-3, "cold": 0.8e-3}  # V at one um of pair width and 0.6525 V
NOISE_SLOPE = 0.1  # per V of common mode, so the top of the range is worst
DECISION = {"tt": 1.0e-9, "hot": 0.8e-9, "cold": 3.5e-9}  # s at one um of tail and 0.925 V
DECISION_SLOPE = 1.0  # per V below 0.925 V, so the bottom of the range is worst


class StandIn:
    """The interface of model.FastModel on closed forms whose optimum is known."""

    def __init__(self, noise=None, decision=None):
        self.noise = dict(NOISE if noise is None else noise)
        self.decision = dict(DECISION if decision is None else decision)
        self.wiring = None
        self.calls = 0

    def energy(self, sizes, corner_name, cm):
        pair, tail = sizes["input"], sizes["tail"]
        return (ENERGY_BASE + ENERGY_PER_PAIR_UM * pair.w * pair.nf + ENERGY_PER_FINGER * pair.nf
                + ENERGY_PER_TAIL_UM * tail.w)

    def corner(self, sizes, corner_name, noise_cm=(), decision_cm=()):
        self.calls += 1
        pair, tail = sizes["input"], sizes["tail"]
        noise_cm = numpy.asarray(noise_cm, dtype=float)
        decision_cm = numpy.asarray(decision_cm, dtype=float)
        # corners of the specification beyond the three take the typical figures
        noise = self.noise.get(corner_name, self.noise["tt"])
        decision = self.decision.get(corner_name, self.decision["tt"])
        sigma = noise * (1 + NOISE_SLOPE * (noise_cm - 0.6525)) / math.sqrt(pair.w * pair.nf)
        decision = decision * (1 + DECISION_SLOPE * (0.925 - decision_cm)) / tail.w
        return model.CornerFigures(corner_name, noise_cm, sigma, decision)

    def input_capacitance(self, sizes, corner_name, cm):
        cm = numpy.atleast_1d(numpy.asarray(cm, dtype=float))
        gate = 1e-15 * sizes["input"].w * sizes["input"].nf
        return model.InputCapacitance(cm, numpy.full(cm.shape, gate), numpy.full(cm.shape, 1.2 * gate))


def optimum(spec, nf=4):
    """The least pair and tail widths per finger on the grid that meet the aims of a spec."""
    top, bottom = spec.common_modes[-1], spec.common_modes[0]
    sigma = max(NOISE.values()) * (1 + NOISE_SLOPE * (top - 0.6525))
    decision = max(DECISION.values()) * (1 + DECISION_SLOPE * (0.925 - bottom))
    pair = (sigma / spec.noise_target) ** 2 / nf
    tail = decision / spec.decision_target
    return tuple(math.ceil(value / kit.GRID - 1e-6) * kit.GRID for value in (pair, tail))


def start_table(input_w=5.0, input_nf=4, tail_w=1.0):
    sizes = cells.read_sizes(Path(__file__).parent.parent / "cells" / "comparator.sizes")
    sizes = model.with_size(sizes, "input", w=input_w, l=0.15, nf=input_nf)
    return model.with_size(sizes, "tail", w=tail_w, l=0.15, nf=1)


# STAND-IN NGSPICE

def simulated(sigma, decision, energy=150e-15, corners=CORNERS):
    """A simulate.Simulated with one worst sigma and decision time for each corner, given in corner order."""
    sigma = dict(zip(corners, sigma))
    decision = dict(zip(corners, decision))
    results = {name: simulate.CornerResult(name, sigma[name], 0.925, decision[name], {0.6525: decision[name]},
                                           energy) for name in corners}
    return simulate.Simulated(Path("."), Path("comparator.spice"), None, results, 2 * len(corners))
