import math
from dataclasses import dataclass

import sympy

BOLTZMANN = 1.380649e-23


class SamplingError(Exception):
    pass


# KT/C

def ktc_derivation():
    """Noise of an RC sampler: 4kTR through |1/(1 + j 2 pi f R C)|^2 over all frequencies."""
    k, t, r, c, f = sympy.symbols("k T R C f", positive=True)
    density = 4 * k * t * r / (1 + (2 * sympy.pi * f * r * c) ** 2)
    return sympy.simplify(sympy.integrate(density, (f, 0, sympy.oo)))


def ktc_sigma(capacitance, temp_c):
    """rms sampled noise of one side (V)."""
    if capacitance <= 0:
        raise SamplingError("the sampled capacitance must be positive")
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def ktc_capacitance(sigma, temp_c):
    """Least sampled capacitance (F) for a given rms noise of one side."""
    if sigma <= 0:
        raise SamplingError("the noise bound must be positive")
    return BOLTZMANN * (temp_c + 273.15) / sigma ** 2


# UNIT MATCHING

def matching_derivation():
    """sigma_u limit for 0.5 LSB of DNL at one sigma on the major carry of an n-bit binary array.

    At the carry the MSB group (2^(n-1) units) replaces all others (2^(n-1) - 1 units), so
    the step error, in units, has variance (2^n - 1) sigma_u^2.
    """
    n, sigma = sympy.symbols("n sigma_u", positive=True)
    step = sympy.sqrt(2 ** n - 1) * sigma
    return sympy.solve(sympy.Eq(step, sympy.Rational(1, 2)), sigma)[0]


def sigma_unit_limit(bits):
    if bits < 1:
        raise SamplingError("at least one bit")
    return 0.5 / math.sqrt(2 ** bits - 1)


def mim_unit(width, length, mim):
    """Capacitance (F) and relative mismatch sigma of one cap_mim_m3_1 unit of the drawn size (um)."""
    if width <= 0 or length <= 0:
        raise SamplingError("a unit must have a positive size")
    wc = width + mim["growth"]
    lc = length + mim["growth"]
    return mim["area"] * wc * lc, mim["pelgrom"] / math.sqrt(wc * lc)


# TOP-PLATE GAIN

@dataclass(frozen=True)
class TopPlate:
    weights: list  # top-plate step per bottom-plate volt, MSB section first
    total: float  # capacitance that the sampled charge sees (F)
    gain: float  # Ct/(Ct + Cp)


def top_plate(msb, lsb=(), bridge=None, parasitic=0.0, bridge_parasitic=0.0):
    """Bit weights and gain of one array side.

    msb and lsb list every capacitor of the two sections (F), unswitched ones
    included, bridge is the capacitor between them, parasitic the fixed
    capacitance on the top plate (comparator, switch, routing) and
    bridge_parasitic that on the bridge node. Without a bridge lsb is empty.
    """
    if any(c <= 0 for c in (*msb, *lsb)) or parasitic < 0 or bridge_parasitic < 0:
        raise SamplingError("capacitances must be positive and parasitics not negative")
    if lsb and not bridge:
        raise SamplingError("an LSB section needs a bridge capacitor")
    top = sum(msb) + parasitic
    if not lsb:
        return TopPlate([c / top for c in msb], top, sum(msb) / top)

    # two-node charge balance on the top plate and the bridge node
    node = sum(lsb) + bridge + bridge_parasitic
    determinant = (top + bridge) * node - bridge * bridge
    weights = [c * node / determinant for c in msb] + [c * bridge / determinant for c in lsb]
    total = top + bridge * (sum(lsb) + bridge_parasitic) / node
    return TopPlate(weights, total, (total - parasitic) / total)


def full_scale(gain, vref, bits):
    """Differential full scale and LSB (V) of a converter whose arrays have this top-plate gain."""
    if not 0 < gain <= 1 or vref <= 0 or bits < 1:
        raise SamplingError("the gain must lie in (0, 1], Vref be positive and bits at least 1")
    scale = 2 * vref * gain
    return scale, scale / 2 ** bits
