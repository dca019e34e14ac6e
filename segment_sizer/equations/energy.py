from dataclasses import dataclass
from fractions import Fraction
from functools import lru_cache

import sympy

SCHEMES = ("monotonic", "switchback", "partial_vcm")
CLASSES = ("11", "10", "01", "00")
SIDES = ("p", "n")

GROUND = Fraction(0)
MID = Fraction(1, 2)  # VCM in Vref
REF = Fraction(1)
SOURCES = {GROUND: "ground", MID: "cm", REF: "ref"}
HALVES = {GROUND: 0, MID: 1, REF: 2}

n = sympy.Symbol("n", integer=True, positive=True)
_i, _j = sympy.symbols("i j", integer=True, positive=True)


class EnergyError(Exception):
    pass


# ARRAY

def weights(bits):
    """Unit counts of one side, bit capacitors from the MSB down, then the dummy."""
    return tuple(2 ** (bits - 1 - step) for step in range(1, bits)) + (1,)


def sampling_levels(scheme, bits):
    if bits < 3:
        raise EnergyError(f"{bits} bits: the schemes need at least 3")
    if scheme == "monotonic":
        return (REF,) * bits
    if scheme == "switchback":
        return (REF,) + (GROUND,) * (bits - 1)
    if scheme == "partial_vcm":
        return (MID, MID) + (REF,) * (bits - 2)
    raise EnergyError(f"no scheme {scheme!r}; the schemes are {', '.join(SCHEMES)}")


def _switch(scheme, step, higher, levels):
    """Moves the bottom plates after a decision that found the top plate of side higher above the other."""
    lower = "n" if higher == "p" else "p"
    cap = step - 1
    if scheme == "monotonic" or (scheme == "partial_vcm" and step > 2):
        levels[higher][cap] = GROUND
    elif scheme == "switchback" and step == 1:
        levels[higher][cap] = GROUND
    elif scheme == "switchback":
        levels[lower][cap] = REF
    else:
        levels[higher][cap] = GROUND
        levels[lower][cap] = REF


# CHARGE

def charge_step(total, moves, at_ref, at_cm):
    """Charge drawn from VREF and from VCM, in C Vref, while the top plate floats.

    moves holds (units, step in Vref, destination) for each bottom plate that moves,
    at_ref and at_cm the units connected to each source after the move, moved ones included.
    """
    shift = sum(units * step for units, step, _ in moves) / total
    into = {"ref": 0, "cm": 0, "ground": 0}
    for units, step, destination in moves:
        into[destination] += units * step
    return into["ref"] - at_ref * shift, into["cm"] - at_cm * shift


def energy(charges):
    """C Vref^2 from a (VREF, VCM) charge pair in C Vref, with VCM at Vref/2."""
    ref, cm = charges
    return ref + cm / 2


def _levels_step(total, units, before, after):
    # steps in half Vref keep the sums in whole numbers
    moves = [(count, HALVES[new] - HALVES[old], SOURCES[new]) for count, old, new in zip(units, before, after)
             if new != old]
    at_ref = sum(count for count, level in zip(units, after) if level == REF)
    at_cm = sum(count for count, level in zip(units, after) if level == MID)
    ref, cm = charge_step(Fraction(total), moves, at_ref, at_cm)
    return ref / 2, cm / 2


# EXACT, CODE BY CODE

@dataclass(frozen=True)
class Schedule:
    code: int
    decisions: tuple
    phases: tuple  # one {side: levels} for the sampling phase and after each switching step
    residue: Fraction  # top-plate difference after the last step, in Vref


@dataclass(frozen=True)
class CodeEnergy:
    """Charges in C Vref drawn from VREF and from VCM, both sides together."""
    code: int
    conversion_ref: Fraction
    conversion_cm: Fraction
    reset_ref: Fraction
    reset_cm: Fraction

    @property
    def conversion(self):
        return energy((self.conversion_ref, self.conversion_cm))

    @property
    def reset(self):
        return energy((self.reset_ref, self.reset_cm))

    @property
    def total(self):
        return self.conversion + self.reset


def code_centre(bits, code):
    """Differential input in Vref at the centre of a code, full scale 2 Vref."""
    if not 0 <= code < 2 ** bits:
        raise EnergyError(f"code {code} lies outside {bits} bits")
    return Fraction(2 * code + 1 - 2 ** bits, 2 ** bits)


@lru_cache(maxsize=None)
def schedule(scheme, bits, code):
    """Bottom-plate levels of one conversion, with decisions taken by an ideal comparator on the top plates."""
    units = weights(bits)
    levels = {side: list(sampling_levels(scheme, bits)) for side in SIDES}
    # top plates in Vref / 2^(bits+1), where every step is a whole number
    difference = int(code_centre(bits, code) * 2 ** bits)
    top = {"p": 2 ** bits + difference, "n": 2 ** bits - difference}
    phases = [{side: tuple(levels[side]) for side in SIDES}]
    decisions = []
    for step in range(1, bits + 1):
        higher = "p" if top["p"] > top["n"] else "n"
        decisions.append(1 if higher == "p" else 0)
        if step == bits:
            break
        before = {side: tuple(levels[side]) for side in SIDES}
        _switch(scheme, step, higher, levels)
        for side in SIDES:
            steps = zip(units, before[side], levels[side])
            top[side] += sum(2 * count * (HALVES[new] - HALVES[old]) for count, old, new in steps)
        phases.append({side: tuple(levels[side]) for side in SIDES})
    if int("".join(map(str, decisions)), 2) != code:
        raise EnergyError(f"{scheme} converts the centre of code {code} to {decisions}")
    residue = Fraction(top["p"] - top["n"], 2 ** (bits + 1))
    return Schedule(code, tuple(decisions), tuple(phases), residue)


def code_energy(scheme, bits, code):
    """Charge of one conversion and of the reset that follows it, with the top plates floating."""
    units = weights(bits)
    total = sum(units)
    phases = schedule(scheme, bits, code).phases
    conversion = [Fraction(0), Fraction(0)]
    for before, after in zip(phases, phases[1:]):
        for side in SIDES:
            ref, cm = _levels_step(total, units, before[side], after[side])
            conversion[0] += ref
            conversion[1] += cm
    reset = [Fraction(0), Fraction(0)]
    for side in SIDES:
        ref, cm = _levels_step(total, units, phases[-1][side], phases[0][side])
        reset[0] += ref
        reset[1] += cm
    return CodeEnergy(code, conversion[0], conversion[1], reset[0], reset[1])


def common_mode_excursion(scheme, bits):
    """Largest departure of the top-plate common mode from its sampled value, in Vref, over all codes."""
    units = weights(bits)
    sampling = sampling_levels(scheme, bits)
    largest = Fraction(0)
    for code in range(2 ** bits):
        for phase in schedule(scheme, bits, code).phases:
            moved = sum(count * (HALVES[phase["p"][cap]] + HALVES[phase["n"][cap]] - 2 * HALVES[sampling[cap]])
                        for cap, count in enumerate(units))
            largest = max(largest, abs(Fraction(moved, 4 * sum(units))))
    return largest


def code_class(bits, code):
    """The first two decisions, which are the two leading bits of the code."""
    return format(code >> (bits - 2), "02b")


def class_codes(bits, name):
    if name not in CLASSES:
        raise EnergyError(f"no code class {name!r}; the classes are {', '.join(CLASSES)}")
    return [code for code in range(2 ** bits) if code_class(bits, code) == name]


@lru_cache(maxsize=None)
def _exact_totals(scheme, bits):
    return tuple(code_energy(scheme, bits, code).total for code in range(2 ** bits))


def exact_class_average(scheme, bits, name):
    totals = _exact_totals(scheme, bits)
    codes = class_codes(bits, name)
    return sum(totals[code] for code in codes) / len(codes)


def exact_average(scheme, bits):
    return sum(_exact_totals(scheme, bits)) / 2 ** bits


# DERIVATION IN SYMPY

def _w(step):
    return 2 ** (n - 1 - step)


TOTAL = 2 ** (n - 1)
SINGLE_ENDED = 2 ** (n - 3)  # units below the two leading bits of partial Vcm, dummy included
HALF = sympy.Rational(1, 2)


def _sum(expression, index, low, high):
    return sympy.Sum(expression, (index, low, high)).doit()


@lru_cache(maxsize=None)
def _later_steps(scheme):
    """Steps 3 to n-1 averaged over their codes, the same in every class.

    From step 3 on, the side that switches is equally likely to be either, whatever the
    first two decisions were, so every earlier capacitor sits on it with probability 1/2.
    """
    if scheme == "monotonic":
        grounded = _sum(_w(_j), _j, 1, _i - 1) / 2
        charges = charge_step(TOTAL, [(_w(_i), -1, "ground")], TOTAL - _w(_i) - grounded, 0)
    elif scheme == "switchback":
        raised = (_w(1) + _sum(_w(_j), _j, 2, _i - 1)) / 2
        charges = charge_step(TOTAL, [(_w(_i), 1, "ref")], _w(_i) + raised, 0)
    else:
        leading = (_w(1) + _w(2)) / 2
        grounded = _sum(_w(_j), _j, 3, _i - 1) / 2
        charges = charge_step(TOTAL, [(_w(_i), -1, "ground")], SINGLE_ENDED - _w(_i) - grounded + leading, 0)
    return tuple(_sum(charge, _i, 3, n - 1) for charge in charges)


def _first_steps(scheme, same):
    """Steps 1 and 2, with same true when the second decision repeats the first."""
    if scheme == "monotonic":
        first = [charge_step(TOTAL, [(_w(1), -1, "ground")], TOTAL - _w(1), 0)]
        second = [charge_step(TOTAL, [(_w(2), -1, "ground")], TOTAL - _w(2) - (_w(1) if same else 0), 0)]
    elif scheme == "switchback":
        first = [charge_step(TOTAL, [(_w(1), -1, "ground")], 0, 0)]
        second = [charge_step(TOTAL, [(_w(2), 1, "ref")], _w(2) + (_w(1) if same else 0), 0)]
    else:
        first = [charge_step(TOTAL, [(_w(1), -HALF, "ground")], SINGLE_ENDED, _w(2)),
                 charge_step(TOTAL, [(_w(1), HALF, "ref")], _w(1) + SINGLE_ENDED, _w(2))]
        # the side that grounds at step 2 holds its MSB at ground when the decision repeats
        msb_down, msb_up = (0, _w(1)) if same else (_w(1), 0)
        second = [charge_step(TOTAL, [(_w(2), -HALF, "ground")], SINGLE_ENDED + msb_down, 0),
                  charge_step(TOTAL, [(_w(2), HALF, "ref")], _w(2) + SINGLE_ENDED + msb_up, 0)]
    steps = first + second
    return sum(ref for ref, _ in steps), sum(cm for _, cm in steps)


@lru_cache(maxsize=None)
def _reset(scheme):
    """Return of both sides to the sampling levels, top plates floating; no code symbol survives."""
    if scheme == "monotonic":
        grounded = sympy.Symbol("g_p", nonnegative=True)
        steps = [charge_step(TOTAL, [(grounded, 1, "ref")], TOTAL, 0),
                 charge_step(TOTAL, [(TOTAL - 1 - grounded, 1, "ref")], TOTAL, 0)]
    elif scheme == "switchback":
        # every capacitor from step 2 on was raised once, on one side or the other
        raised = sympy.Symbol("u_p", nonnegative=True)
        all_raised = _sum(_w(_j), _j, 2, n - 1)
        steps = [charge_step(TOTAL, [(_w(1), 1, "ref"), (raised, -1, "ground")], _w(1), 0),
                 charge_step(TOTAL, [(all_raised - raised, -1, "ground")], _w(1), 0)]
    else:
        first, second = sympy.symbols("e_1 e_2")  # end levels of the leading bits on side p
        grounded = sympy.Symbol("g_p", nonnegative=True)
        all_grounded = _sum(_w(_j), _j, 3, n - 1)
        steps = []
        for end_1, end_2, down in ((first, second, grounded), (1 - first, 1 - second, all_grounded - grounded)):
            moves = [(_w(1), HALF - end_1, "cm"), (_w(2), HALF - end_2, "cm"), (down, 1, "ref")]
            steps.append(charge_step(TOTAL, moves, SINGLE_ENDED, _w(1) + _w(2)))
    ref = sympy.simplify(sum(step[0] for step in steps))
    cm = sympy.simplify(sum(step[1] for step in steps))
    return ref, cm


@lru_cache(maxsize=None)
def derived(scheme, name):
    """Average energy of a code class in C Vref^2 as sympy expressions in n.

    Returns (conversion VREF, conversion VCM, reset VREF, reset VCM), all in C Vref^2.
    """
    if name not in CLASSES:
        raise EnergyError(f"no code class {name!r}; the classes are {', '.join(CLASSES)}")
    if scheme not in SCHEMES:
        raise EnergyError(f"no scheme {scheme!r}; the schemes are {', '.join(SCHEMES)}")
    first_ref, first_cm = _first_steps(scheme, name[0] == name[1])
    later_ref, later_cm = _later_steps(scheme)
    reset_ref, reset_cm = _reset(scheme)
    parts = (first_ref + later_ref, (first_cm + later_cm) / 2, reset_ref, reset_cm / 2)
    return tuple(sympy.simplify(part) for part in parts)


def derived_class(scheme, name):
    return sympy.simplify(sum(derived(scheme, name)))


def derived_average(scheme):
    return sympy.simplify(sum(derived_class(scheme, name) for name in CLASSES) / len(CLASSES))


# CLOSED FORMS

def closed_class(scheme, name):
    """The derivation's result written out, per code class, conversion and reset included."""
    same = name[0] == name[1]
    later = 2 ** (n - 4) - HALF
    if scheme == "monotonic":
        return 2 ** (n - 3) + (1 if same else 3) * 2 ** (n - 5) + later
    if scheme == "switchback":
        return (1 if same else 3) * 2 ** (n - 5) + later + 2 ** (n - 2) - HALF
    if scheme == "partial_vcm":
        return 2 ** (n - 4) + (1 if same else 5) * 2 ** (n - 6) + later + closed_reset(scheme)
    raise EnergyError(f"no scheme {scheme!r}; the schemes are {', '.join(SCHEMES)}")


def closed_reset(scheme):
    if scheme == "monotonic":
        return sympy.Integer(0)
    if scheme == "switchback":
        return 2 ** (n - 2) - HALF
    return sympy.Rational(3, 8) * (2 ** (n - 3) - 1)


def closed_average(scheme):
    if scheme == "monotonic":
        return 2 ** (n - 2) - HALF
    if scheme == "switchback":
        return 3 * 2 ** (n - 3) - 1
    return 2 ** (n - 3) + 3 * 2 ** (n - 5) - sympy.Rational(7, 8)


def paper_equation_1():
    """Equation (1) of the partial Vcm-switching paper, as printed, in C Vref^2."""
    return (_sum(2 ** (n - 2 - 2 * _i) * (2 ** _i - 1), _i, 1, 2)
            + _sum(2 ** (n - 2 - _i), _i, 3, n - 1))


def paper_sampling():
    """The paper's VCM energy during sampling at 10 bits, 48 C Vref^2, as a function of n.

    It equals our reset energy if the single-ended section switched all of its
    2^(n-3) units, the dummy included.
    """
    return sympy.Rational(3, 8) * 2 ** (n - 3)


def predictions(bits):
    """Class averages in C Vref^2 from the closed forms, by scheme and class."""
    return {scheme: {name: float(closed_class(scheme, name).subs(n, bits)) for name in CLASSES}
            for scheme in SCHEMES}
