import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy.optimize import Bounds, NonlinearConstraint, minimize

from .. import comparator as cells
from .. import kit, spice
from ..equations import devices
from . import model, simulate
from . import spec as specs

ACTIVE = 0.75  # of its target, above which a corner's constraint enters the continuous stage
FAILED = 10.0  # objective and constraints of a table that the equations cannot evaluate
ENERGY_SCALE = 100e-15  # J, divides the objective when the starting table cannot be evaluated
INITIAL_RADIUS = 0.1  # of a variable's normalised range
FINAL_RADIUS = 3e-3
STAGE_ROUNDS = 3  # widenings of the active corners before a table that misses is given up
FINGER_PASSES = 4  # finger steps in one stage, each followed by a continuous stage


class OptimiseError(Exception):
    pass


class Infeasible(OptimiseError):
    pass


# VARIABLES

@dataclass(frozen=True)
class Variable:
    """A width or length, normalised on a log scale between its limits."""
    group: str
    field: str
    low: float
    high: float

    def normalised(self, value):
        value = min(max(value, self.low), self.high)
        return math.log(value / self.low) / math.log(self.high / self.low)

    def value(self, x):
        return self.low * (self.high / self.low) ** min(max(float(x), 0.0), 1.0)


@dataclass(frozen=True)
class FingerCount:
    group: str
    step: int
    high: int

    def neighbours(self, nf):
        return [count for count in (nf - self.step, nf + self.step) if self.step <= count <= self.high]


def variables(spec, limits):
    """The widths and lengths that vary, and the finger counts."""
    continuous, fingers = [], []
    for group, fields in spec.variables.items():
        limit = limits[group]
        for name in fields:
            if name == "nf":
                step = spec.fingers.get(group, 1)
                high = limit.nf_max // step * step
                if high < step:
                    raise OptimiseError(f"{spec.source}: group {group!r} draws at most {limit.nf_max} fingers, "
                                        f"fewer than its step of {step}")
                if high > step:
                    fingers.append(FingerCount(group, step, high))
            else:
                low, high = (limit.w_min, limit.w_max) if name == "w" else (limit.l_min, limit.l_max)
                if high > low:
                    continuous.append(Variable(group, name, low, high))
    return continuous, fingers


def on_grid(value, low, high):
    steps = round(value / kit.GRID)
    return round(min(max(steps * kit.GRID, low), high), 3)


def key(sizes):
    return tuple((group, round(sizes[group].w, 6), round(sizes[group].l, 6), sizes[group].nf) for group in cells.GROUPS)


def changed(sizes, settings):
    """A copy of a table with (group, field) set to new values."""
    table = dict(sizes)
    for (group, name), value in settings.items():
        table = model.with_size(table, group, **{name: value})
    return table


def fitting(sizes, limits, spec):
    """Checks that a starting table lies within the limits and keeps the finger steps."""
    for group, size in sizes.items():
        limit = limits[group]
        if not (limit.w_min <= size.w <= limit.w_max and limit.l_min <= size.l <= limit.l_max
                and size.nf <= limit.nf_max):
            raise OptimiseError(f"the starting table's group {group!r} lies outside the limits")
    for group, step in spec.fingers.items():
        if sizes[group].nf % step:
            raise OptimiseError(f"the starting table's group {group!r} has {sizes[group].nf} fingers, "
                                f"not a multiple of {step}")


# FIGURES OF ONE TABLE

@dataclass
class Corrections:
    """What ngspice showed beyond the equations at the last simulated table."""
    noise: dict = field(default_factory=dict)  # corner to ngspice over the equations, worst common modes
    decision: dict = field(default_factory=dict)  # corner to the seconds ngspice adds

    def sigma(self, corner, value):
        return value * self.noise.get(corner, 1.0)

    def time(self, corner, value):
        return value + self.decision.get(corner, 0.0)


@dataclass(frozen=True)
class Assessment:
    energy: float  # J, equations alone
    sigma: dict  # corner to V per common mode, corrected
    decision: dict  # corner to s per common mode, corrected

    def worst_sigma(self):
        return max((float(numpy.max(value)), corner) for corner, value in self.sigma.items())

    def worst_decision(self):
        return max((float(numpy.max(value)), corner) for corner, value in self.decision.items())

    def violation(self, noise_target, decision_target):
        """Largest relative excess over the targets, negative when every one is met."""
        excess = [float(numpy.max(value)) / noise_target - 1 for value in self.sigma.values()]
        excess += [float(numpy.max(value)) / decision_target - 1 for value in self.decision.values()]
        return max(excess)


class Problem:
    """The specification on the fast model with ngspice's corrections, counting the tables it evaluates."""

    def __init__(self, spec, fast, corner_names, limits):
        self.spec, self.fast, self.corner_names, self.limits = spec, fast, tuple(corner_names), limits
        self.corrections = Corrections()
        self.evaluations = 0  # size tables
        self.corner_runs = 0  # node-equation runs of one table at one corner
        self._cache = {}

    @property
    def remaining(self):
        return self.spec.model_count - self.evaluations

    def set_wiring(self, wiring):
        self.fast.wiring = wiring
        self._cache.clear()

    def _raw(self, sizes, table_key, corner, kind):
        entry = (table_key, corner, kind)
        if entry not in self._cache:
            self.corner_runs += 1
            if kind == "energy":
                value = self.fast.energy(sizes, corner, self.spec.energy_cm)
            elif kind == "noise":
                value = self.fast.corner(sizes, corner, noise_cm=self.spec.common_modes).sigma
            else:
                value = self.fast.corner(sizes, corner, decision_cm=self.spec.common_modes).decision
            self._cache[entry] = value
        return self._cache[entry]

    def raw(self, sizes, noise_corners, decision_corners):
        """Energy, noise and decision time of the equations alone."""
        table_key = key(sizes)
        wanted = [(self.spec.energy_corner, "energy")] + [(corner, "noise") for corner in noise_corners]
        wanted += [(corner, "decision") for corner in decision_corners]
        if any((table_key, corner, kind) not in self._cache for corner, kind in wanted):
            self.evaluations += 1
        energy = self._raw(sizes, table_key, self.spec.energy_corner, "energy")
        sigma = {corner: self._raw(sizes, table_key, corner, "noise") for corner in noise_corners}
        decision = {corner: self._raw(sizes, table_key, corner, "decision") for corner in decision_corners}
        return energy, sigma, decision

    def assess(self, sizes, noise_corners=None, decision_corners=None):
        noise_corners = self.corner_names if noise_corners is None else noise_corners
        decision_corners = self.corner_names if decision_corners is None else decision_corners
        energy, sigma, decision = self.raw(sizes, noise_corners, decision_corners)
        return Assessment(
            energy,
            {corner: self.corrections.sigma(corner, value) for corner, value in sigma.items()},
            {corner: self.corrections.time(corner, value) for corner, value in decision.items()},
        )

    def meets(self, assessment):
        return assessment.violation(self.spec.noise_accept, self.spec.decision_accept) <= 0

    def active(self, assessment):
        """Corners whose noise or decision time comes near its target, the worst of each always."""
        def near(values, target):
            worst = max(values, key=lambda corner: float(numpy.max(values[corner])))
            return [corner for corner in self.corner_names
                    if corner == worst or float(numpy.max(values[corner])) >= ACTIVE * target]
        return (near(assessment.sigma, self.spec.noise_target),
                near(assessment.decision, self.spec.decision_target))


# CONTINUOUS STAGE

def continuous(problem, start, varying, noise_corners, decision_corners):
    """The least energy over the widths and lengths with the finger counts held, by COBYLA.

    The variables are normalised on a log scale, and the constraints are the relative
    excess of every common mode's noise and decision time over their aims.
    """
    spec = problem.spec
    if not varying or problem.remaining < 2 * len(varying) + 2:
        return start
    try:
        reference = problem.assess(start, noise_corners, decision_corners).energy
    except model.ModelError:
        reference = ENERGY_SCALE
    tried = {}

    def table(x):
        return changed(start, {(variable.group, variable.field): variable.value(value)
                               for variable, value in zip(varying, x)})

    def evaluate(x):
        point = tuple(numpy.round(x, 12))
        if point not in tried:
            count = len(noise_corners) * len(spec.common_modes) + len(decision_corners) * len(spec.common_modes)
            try:
                found = problem.assess(table(x), noise_corners, decision_corners)
            except model.ModelError:
                tried[point] = (FAILED, numpy.full(count, FAILED))
            else:
                excess = [value / spec.noise_target - 1 for corner in noise_corners for value in found.sigma[corner]]
                excess += [value / spec.decision_target - 1 for corner in decision_corners
                           for value in found.decision[corner]]
                tried[point] = (found.energy / reference, numpy.array(excess))
        return tried[point]

    x0 = numpy.array([variable.normalised(getattr(start[variable.group], variable.field)) for variable in varying])
    result = minimize(lambda x: evaluate(x)[0], x0, method="COBYLA", bounds=Bounds(0.0, 1.0),
                      constraints=NonlinearConstraint(lambda x: evaluate(x)[1], -numpy.inf, 0.0),
                      options={"maxiter": problem.remaining, "rhobeg": INITIAL_RADIUS, "tol": FINAL_RADIUS})
    return table(result.x)


# DISCRETE STAGE

def snapped(sizes, varying):
    return changed(sizes, {(variable.group, variable.field): on_grid(getattr(sizes[variable.group], variable.field),
                                                                     variable.low, variable.high)
                           for variable in varying})


def _grid_moves(sizes, varying):
    """Every table one grid step away in one width or length."""
    for variable in varying:
        value = getattr(sizes[variable.group], variable.field)
        for step in (-kit.GRID, kit.GRID):
            moved = on_grid(value + step, variable.low, variable.high)
            if moved != value:
                yield changed(sizes, {(variable.group, variable.field): moved})


def _excess(problem, sizes, noise_corners, decision_corners):
    try:
        found = problem.assess(sizes, noise_corners, decision_corners)
    except model.ModelError:
        return FAILED, math.inf
    return found.violation(problem.spec.noise_target, problem.spec.decision_target), found.energy


def repaired(problem, sizes, varying, noise_corners, decision_corners):
    """Moves single widths and lengths a grid step at a time while that lowers the excess over the aims."""
    current = _excess(problem, sizes, noise_corners, decision_corners)[0]
    for _ in range(len(varying)):
        if current <= 0 or problem.remaining <= 0:
            break
        found = min(((_excess(problem, table, noise_corners, decision_corners)[0], index, table)
                     for index, table in enumerate(_grid_moves(sizes, varying))), default=None)
        if found is None or found[0] >= current:
            break
        current, _, sizes = found
    return sizes


def polished(problem, sizes, varying, noise_corners, decision_corners):
    """Takes grid steps that lower the energy while every aim is still met."""
    excess, energy = _excess(problem, sizes, noise_corners, decision_corners)
    if excess > 0:
        return sizes
    improved = True
    while improved and problem.remaining > 0:
        improved = False
        for table in _grid_moves(sizes, varying):
            if problem.remaining <= 0:
                break
            excess, found = _excess(problem, table, noise_corners, decision_corners)
            if excess <= 0 and found < energy:
                sizes, energy, improved = table, found, True
                break
    return sizes


def finger_moves(problem, sizes, fingers, limits, noise_corners, decision_corners):
    """The best table one finger step away, with each group's total width kept, or None."""
    try:
        here = problem.assess(sizes, noise_corners, decision_corners)
    except model.ModelError:
        return None
    if not problem.meets(here):
        # A table that misses with a group at its widest finger can grow only by more fingers.
        for count in fingers:
            size, limit = sizes[count.group], limits[count.group]
            more = size.nf + count.step
            if size.w >= limit.w_max - kit.GRID / 2 and more <= count.high:
                w = on_grid(size.w * size.nf / more, limit.w_min, limit.w_max)
                return changed(sizes, {(count.group, "nf"): more, (count.group, "w"): w})
        return None
    best = None
    current = here.energy
    for count in fingers:
        size = sizes[count.group]
        limit = limits[count.group]
        for nf in count.neighbours(size.nf):
            if problem.remaining <= 0:
                return best
            w = on_grid(size.w * size.nf / nf, limit.w_min, limit.w_max)
            table = changed(sizes, {(count.group, "nf"): nf, (count.group, "w"): w})
            try:
                found = problem.assess(table, noise_corners, decision_corners)
            except model.ModelError:
                continue
            if problem.meets(found) and found.energy < current:
                best, current = table, found.energy
    return best


# MODEL STAGE

@dataclass(frozen=True)
class ModelResult:
    sizes: dict
    assessment: Assessment  # every corner, corrected


def model_stage(problem, start):
    """The least-energy table on the fast model with the present corrections."""
    spec = problem.spec
    varying, fingers = variables(spec, problem.limits)
    sizes = start
    try:
        full = problem.assess(sizes)
    except model.ModelError as error:
        raise OptimiseError(f"the equations cannot evaluate the starting table: {error}") from None
    noise_corners, decision_corners = problem.active(full)
    failure = None
    for _ in range(STAGE_ROUNDS):
        for passes in range(FINGER_PASSES + 1):
            sizes = continuous(problem, sizes, varying, noise_corners, decision_corners)
            sizes = repaired(problem, snapped(sizes, varying), varying, noise_corners, decision_corners)
            sizes = polished(problem, sizes, varying, noise_corners, decision_corners)
            if passes == FINGER_PASSES:
                break
            moved = finger_moves(problem, sizes, fingers, problem.limits, noise_corners, decision_corners)
            if moved is None:
                break
            sizes = moved
        try:
            full, failure = problem.assess(sizes), None
        except model.ModelError as error:
            # a corner outside the constraints fails on this table, so every corner joins them
            failure = str(error)
            noise_corners = decision_corners = list(problem.corner_names)
            if problem.remaining <= 0:
                break
            continue
        if problem.meets(full) or problem.remaining <= 0:
            break
        more_noise, more_decision = problem.active(full)
        noise_corners = sorted(set(noise_corners) | set(more_noise), key=problem.corner_names.index)
        decision_corners = sorted(set(decision_corners) | set(more_decision), key=problem.corner_names.index)
    if failure is not None:
        raise Infeasible(f"no size within the limits meets {spec.source} after {problem.evaluations} model "
                         f"evaluations: the equations cannot evaluate the closest table found ({failure})")
    if not problem.meets(full):
        sigma, sigma_corner = full.worst_sigma()
        decision, decision_corner = full.worst_decision()
        raise Infeasible(
            f"no size within the limits meets {spec.source} after {problem.evaluations} model evaluations: "
            f"the closest table found reaches {sigma * 1e3:.4g} mV at {sigma_corner} against "
            f"{spec.noise_accept * 1e3:.4g} mV and {decision * 1e9:.4g} ns at {decision_corner} against "
            f"{spec.decision_accept * 1e9:.4g} ns (the limits less their margins)")
    return ModelResult(sizes, full)


# REFINEMENT WITH NGSPICE

@dataclass(frozen=True)
class Round:
    number: int
    sizes: dict
    predicted: Assessment  # the corrected equations that chose the table
    equations: Assessment  # the equations alone on the table's own extracted wiring
    simulated: object  # simulate.Simulated


@dataclass
class Result:
    sizes: dict
    equations: ModelResult  # the optimum of the equations alone, where the refinement starts
    rounds: list
    chosen: Round  # None when only the equations were run
    accepted: bool  # within the noise band and the decision time
    model_evaluations: int
    corner_runs: int
    ngspice_runs: int
    start: object = None  # simulate.Simulated of the starting table, None when only the equations were run


def verdict(spec, simulated):
    """Whether a simulated table meets the limits less their margins, and whether it lies in the noise band."""
    meets = simulated.worst_sigma <= spec.noise_accept and simulated.worst_decision <= spec.decision_accept
    return meets, meets and simulated.worst_sigma >= spec.noise_floor


def corrections(simulated, equations):
    """ngspice over the equations at each corner's worst common mode, for noise and decision time."""
    return Corrections(
        noise={corner: result.sigma / float(numpy.max(equations.sigma[corner]))
               for corner, result in simulated.corners.items()},
        decision={corner: result.decision - float(numpy.max(equations.decision[corner]))
                  for corner, result in simulated.corners.items()},
    )


def optimise(spec, fast, corner_names, limits, start, run_table=None):
    """The least-energy table: the equations alone, then rounds of ngspice on extracted tables.

    run_table(sizes, number) draws, extracts and simulates a table and returns a
    simulate.Simulated. Without it only the equations are run.
    """
    fitting(start, limits, spec)
    problem = Problem(spec, fast, corner_names, limits)
    first = model_stage(problem, start)
    if run_table is None:
        return Result(first.sizes, first, [], None, problem.meets(first.assessment), problem.evaluations,
                      problem.corner_runs, 0)
    # The starting table goes through the same runs, so that the report sets the sized
    # table beside it on one footing.
    before = run_table(start, 0)
    rounds, runs = [], before.runs
    per_table = before.runs
    sizes, predicted = first.sizes, first.assessment
    while runs + per_table <= spec.ngspice_count:
        simulated = run_table(sizes, len(rounds) + 1)
        runs += simulated.runs
        problem.set_wiring(simulated.wiring)
        problem.corrections = Corrections()
        alone = problem.assess(sizes)
        problem.corrections = corrections(simulated, alone)
        rounds.append(Round(len(rounds) + 1, sizes, predicted, alone, simulated))
        if verdict(spec, simulated)[1]:
            break
        try:
            following = model_stage(problem, sizes)
        except Infeasible:
            break
        if any(key(following.sizes) == key(done.sizes) for done in rounds):
            break
        sizes, predicted = following.sizes, following.assessment
    if not rounds:
        raise OptimiseError(f"{spec.source}: count.ngspice = {spec.ngspice_count} leaves no round after the "
                            f"{per_table} runs of the starting table")
    met = [done for done in rounds if verdict(spec, done.simulated)[0]]
    if not met:
        worst = min(rounds, key=lambda done: max(done.simulated.worst_sigma / spec.noise_accept,
                                                 done.simulated.worst_decision / spec.decision_accept))
        raise OptimiseError(
            f"no extracted table met {spec.source} in {runs} ngspice runs: the closest, round {worst.number}, "
            f"has {worst.simulated.worst_sigma * 1e3:.4g} mV against {spec.noise_accept * 1e3:.4g} mV and "
            f"{worst.simulated.worst_decision * 1e9:.4g} ns against {spec.decision_accept * 1e9:.4g} ns")
    banded = [done for done in met if verdict(spec, done.simulated)[1]]
    chosen = min(banded or met, key=lambda done: done.simulated.corners[spec.energy_corner].energy)
    return Result(chosen.sizes, first, rounds, chosen, bool(banded), problem.evaluations, problem.corner_runs, runs,
                  before)


# COMMAND

@dataclass(frozen=True)
class Sized:
    spec: object
    result: Result
    start: dict
    fast: model.FastModel  # with the present layout's wiring
    capacitance: object  # model.InputCapacitance of the chosen table at the energy corner
    measured_capacitance: tuple  # ngspice (common source, F) with CLK low and while evaluating, or None
    input_wiring: float  # F, extracted on INP, or None


def device_models(corner_names, jobs):
    """The device table of every corner, built with at most jobs ngspice processes at once."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(devices.build, name) for name in corner_names}
        return {name: future.result() for name, future in futures.items()}


def fast_model(corners, jobs):
    return model.FastModel(device_models(list(corners), jobs), corners)


def size(spec_path, start_path, limits_path, folder, jobs, equations_only=False, origin=None):
    """Reads the spec and the starting table, optimises and simulates, and returns what the report needs."""
    corners = spice.corners()
    spec = specs.read(spec_path, corners)
    limits = cells.read_limits(limits_path)
    start = cells.read_sizes(start_path, limits_path)
    corner_names = list(corners)
    fast = fast_model(corners, jobs)
    folder = Path(folder)

    def run_table(sizes, number):
        return simulate.run_table(sizes, folder / (f"round_{number}" if number else "start"),
                                  [corners[name] for name in corner_names], jobs, limits_path, origin)
    present = fast.wiring
    result = optimise(spec, fast, corner_names, limits, start, None if equations_only else run_table)
    if result.chosen is not None:
        fast.wiring = result.chosen.simulated.wiring
    capacitance = fast.input_capacitance(result.sizes, spec.energy_corner, spec.common_modes)
    measured = wiring = None
    if result.chosen is not None:
        netlist = result.chosen.simulated.netlist
        wiring = simulate.input_wiring(netlist.read_text(), str(netlist))
        vmid = float(fast.preamp(result.sizes, spec.energy_corner, [spec.energy_cm]).vmid[0])
        measured = simulate.input_capacitance(netlist, corners[spec.energy_corner], spec.energy_cm, vmid,
                                              folder / "capacitance")
    fast.wiring = present
    return Sized(spec, result, start, fast, capacitance, measured, wiring)
