import dataclasses

import numpy
import pytest
from optimise_cases import CASES, CORNERS, StandIn, optimum, start_table, simulated

from segment_sizer import comparator as cells
from segment_sizer import kit
from segment_sizer.cli import main
from segment_sizer.optimise import comparator as optimiser
from segment_sizer.optimise import model
from segment_sizer.optimise import simulate
from segment_sizer.optimise import spec as specs

LIMITS = cells.read_limits()


def read_spec(name="small", **changes):
    spec = specs.read(CASES / f"{name}.spec", dict.fromkeys(CORNERS))
    return dataclasses.replace(spec, **changes)


def on_grid(value):
    return abs(value / kit.GRID - round(value / kit.GRID)) < 1e-6


class Recording(StandIn):
    """The stand-in that keeps every table it was asked about."""

    def __init__(self, **kwargs):
        super().__init__(**kwargs)
        self.tables = []

    def corner(self, sizes, corner_name, noise_cm=(), decision_cm=()):
        self.tables.append(dict(sizes))
        return super().corner(sizes, corner_name, noise_cm, decision_cm)


# KNOWN OPTIMUM

@pytest.mark.parametrize("start", [(0.42, 8, 0.42), (5.0, 4, 3.0), (5.0, 16, 5.0)])
def test_reaches_the_known_optimum(start):
    spec = read_spec()
    result = optimiser.optimise(spec, StandIn(), list(CORNERS), LIMITS, start_table(*start))
    pair_w, tail_w = optimum(spec)
    assert (result.sizes["input"].w, result.sizes["input"].nf) == (pytest.approx(pair_w), 4)
    assert result.sizes["tail"].w == pytest.approx(tail_w)
    assert result.accepted and result.ngspice_runs == 0
    assert 0 < result.model_evaluations <= spec.model_count


def test_optimum_sits_on_the_aim():
    spec = read_spec()
    result = optimiser.optimise(spec, StandIn(), list(CORNERS), LIMITS, start_table())
    sigma, sigma_corner = result.equations.assessment.worst_sigma()
    decision, decision_corner = result.equations.assessment.worst_decision()
    assert (sigma_corner, decision_corner) == ("hot", "cold")
    # one grid step less of either width misses the aim
    assert spec.noise_target * 0.995 < sigma <= spec.noise_target
    assert spec.decision_target * 0.99 < decision <= spec.decision_target


def test_every_table_respects_the_bounds():
    # twice the hot noise needs more than 5 um on each of four fingers
    stand_in = Recording(noise={"tt": 1.0e-3, "hot": 4.8e-3, "cold": 0.8e-3})
    spec = read_spec()
    result = optimiser.optimise(spec, stand_in, list(CORNERS), LIMITS, start_table())
    assert result.sizes["input"].nf == 8 and result.sizes["input"].w <= LIMITS["input"].w_max
    for table in stand_in.tables:
        for group, size in table.items():
            limit = LIMITS[group]
            assert limit.w_min <= size.w <= limit.w_max, group
            assert limit.l_min <= size.l <= limit.l_max, group
            assert 1 <= size.nf <= limit.nf_max, group
        assert table["input"].nf % 4 == 0
    for group, size in result.sizes.items():
        assert on_grid(size.w) and on_grid(size.l), group
    assert {group for group in cells.GROUPS if result.sizes[group] != start_table()[group]} <= {"input", "tail"}


def test_stops_at_the_model_count():
    spec = read_spec(model_count=5)
    with pytest.raises(optimiser.Infeasible, match="after [0-9]+ model evaluations"):
        optimiser.optimise(spec, StandIn(), list(CORNERS), LIMITS, start_table(0.42, 4, 0.42))


def test_start_outside_the_fingers_step_fails():
    with pytest.raises(optimiser.OptimiseError, match="6 fingers, not a multiple of 4"):
        optimiser.optimise(read_spec(), StandIn(), list(CORNERS), LIMITS, start_table(1.0, 6, 1.0))


# INFEASIBLE SPECS

@pytest.mark.parametrize("name, message", [
    ("infeasible_noise", r"reaches [0-9.]+ mV at hot against 0.009 mV"),
    ("infeasible_decision", r"[0-9.]+ ns at cold against 0.009 ns"),
])
def test_infeasible_specs_fail(name, message):
    with pytest.raises(optimiser.Infeasible, match=message):
        optimiser.optimise(read_spec(name), StandIn(), list(CORNERS), LIMITS, start_table())


class Failing(StandIn):
    """The stand-in whose typical corner cannot be evaluated with a wide tail, as the equations
    cannot when the latch never regenerates."""

    def corner(self, sizes, corner_name, noise_cm=(), decision_cm=()):
        if corner_name == "tt" and sizes["tail"].w > 2.0:
            raise model.ModelError("tt: the balanced latch does not regenerate within 10 ns")
        return super().corner(sizes, corner_name, noise_cm, decision_cm)


def test_infeasible_spec_that_the_equations_cannot_evaluate_fails():
    with pytest.raises(optimiser.Infeasible, match="no size within the limits meets .*infeasible_decision.spec"):
        optimiser.optimise(read_spec("infeasible_decision"), Failing(), list(CORNERS), LIMITS, start_table())


def test_starting_table_that_the_equations_cannot_evaluate_fails():
    with pytest.raises(optimiser.OptimiseError, match="cannot evaluate the starting table: tt: the balanced latch"):
        optimiser.optimise(read_spec(), Failing(), list(CORNERS), LIMITS, start_table(tail_w=3.0))


def fixed_fingers(tmp_path, noise_mv, decision_ns):
    """small.spec with the pair's fingers held at 4 and the given limits."""
    text = (CASES / "small.spec").read_text()
    text = text.replace('input = ["w", "nf"]', 'input = ["w"]').replace("limit_mv = 1.0", f"limit_mv = {noise_mv!r}")
    text = text.replace("limit_ns = 5.0", f"limit_ns = {decision_ns!r}")
    path = tmp_path / "fixed.spec"
    path.write_text(text)
    return specs.read(path, dict.fromkeys(CORNERS))


# the least noise and decision time within the limits, pair 5 x 4 and tail 5
LEAST_SIGMA = 2.4e-3 * (1 + 0.1 * (0.925 - 0.6525)) / 20 ** 0.5
LEAST_DECISION = 3.5e-9 * (1 + (0.925 - 0.6525)) / 5.0


@pytest.mark.parametrize("scale, feasible", [(1.01, True), (0.99, False)])
def test_noise_just_past_the_limit(tmp_path, scale, feasible):
    spec = fixed_fingers(tmp_path, LEAST_SIGMA * scale / 0.9 * 1e3, 5.0)
    run = lambda: optimiser.optimise(spec, StandIn(), list(CORNERS), LIMITS, start_table())
    if feasible:
        assert run().sizes["input"].w == pytest.approx(5.0)
    else:
        with pytest.raises(optimiser.Infeasible, match="at hot"):
            run()


@pytest.mark.parametrize("scale, feasible", [(1.01, True), (0.99, False)])
def test_decision_just_past_the_limit(tmp_path, scale, feasible):
    spec = fixed_fingers(tmp_path, 1.0, LEAST_DECISION * scale / 0.9 * 1e9)
    run = lambda: optimiser.optimise(spec, StandIn(), list(CORNERS), LIMITS, start_table())
    if feasible:
        assert run().sizes["tail"].w == pytest.approx(5.0)
    else:
        with pytest.raises(optimiser.Infeasible, match="at cold"):
            run()


# SIMULATED TABLES

@pytest.mark.parametrize("sigma, decision, meets, banded", [
    (0.8999e-3, 4.0e-9, True, True),
    (0.9001e-3, 4.0e-9, False, False),
    (0.85e-3, 4.5001e-9, False, False),
    (0.85e-3, 4.4999e-9, True, True),
    (0.7999e-3, 4.0e-9, True, False),
])
def test_verdict_just_past_the_limits(sigma, decision, meets, banded):
    spec = read_spec()
    for order in (1, -1):
        # the worst corner first, then last
        found = simulated([sigma, 0.5e-3, 0.4e-3][::order], [decision, 1e-9, 2e-9][::order])
        assert optimiser.verdict(spec, found) == (meets, banded)
        assert found.worst_sigma == sigma and found.worst_decision == decision


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(order):
    names = list(CORNERS)[::order]
    values = [numpy.array([0.3e-3, 0.7e-3]), numpy.array([0.5e-3, 0.2e-3]), numpy.array([0.1e-3, 0.4e-3])][::order]
    times = [numpy.array([2e-9, 1e-9]), numpy.array([1e-9, 3e-9]), numpy.array([2.5e-9, 0.5e-9])][::order]
    found = optimiser.Assessment(1e-13, dict(zip(names, values)), dict(zip(names, times)))
    assert found.worst_sigma() == (0.7e-3, "tt")
    assert found.worst_decision() == (3e-9, "hot")


def test_refinement_chooses_the_least_energy_that_meets():
    spec = read_spec(ngspice_count=24)
    figures = iter([
        simulated([0.5e-3] * 3, [2e-9] * 3, energy=300e-15),  # the starting table
        simulated([0.95e-3, 0.6e-3, 0.5e-3], [3e-9] * 3, energy=150e-15),  # misses the noise
        simulated([0.85e-3, 0.6e-3, 0.5e-3], [3e-9] * 3, energy=170e-15),
    ])
    numbers = []

    def run_table(sizes, number):
        numbers.append(number)
        return next(figures)
    result = optimiser.optimise(spec, StandIn(), list(CORNERS), LIMITS, start_table(), run_table)
    assert numbers == [0, 1, 2]
    assert result.chosen.number == 2 and result.accepted
    assert result.ngspice_runs == 18 and result.start.worst_sigma == 0.5e-3
    # the miss at hot raised the correction there, so the second table has a wider pair
    assert result.rounds[1].sizes["input"].w * result.rounds[1].sizes["input"].nf > \
        result.rounds[0].sizes["input"].w * result.rounds[0].sizes["input"].nf


@pytest.mark.parametrize("energies, chosen", [((170e-15, 150e-15), 2), ((150e-15, 170e-15), 1)])
def test_refinement_takes_the_least_energy_in_both_orders(energies, chosen):
    # both rounds meet below the band, so the refinement runs on to the count
    spec = read_spec(ngspice_count=18)
    figures = iter([simulated([0.5e-3] * 3, [2e-9] * 3, energy=300e-15)]
                   + [simulated([0.7e-3, 0.6e-3, 0.5e-3], [3e-9] * 3, energy=energy) for energy in energies])
    result = optimiser.optimise(spec, StandIn(), list(CORNERS), LIMITS, start_table(),
                                lambda sizes, number: next(figures))
    assert len(result.rounds) == 2 and not result.accepted
    assert result.chosen.number == chosen


def test_refinement_that_never_meets_fails():
    spec = read_spec(ngspice_count=12)

    def run_table(sizes, number):
        return simulated([0.95e-3] * 3, [3e-9] * 3)
    with pytest.raises(optimiser.OptimiseError, match="no extracted table met .* in 12 ngspice runs"):
        optimiser.optimise(spec, StandIn(), list(CORNERS), LIMITS, start_table(), run_table)


def test_ngspice_count_without_a_round_fails():
    spec = read_spec(ngspice_count=8)
    with pytest.raises(optimiser.OptimiseError, match="leaves no round after the 6 runs"):
        optimiser.optimise(spec, StandIn(), list(CORNERS), LIMITS, start_table(),
                           lambda sizes, number: simulated([0.5e-3] * 3, [2e-9] * 3))


# SPEC FILE

def test_spec_reads_the_project_spec():
    spec = specs.read(CASES.parent.parent.parent / "cells" / "comparator.spec", {"tt": None, "ss_n40_1v62": None})
    assert spec.noise_accept == pytest.approx(0.9e-3) and spec.noise_floor == pytest.approx(0.8e-3)
    assert spec.decision_accept == pytest.approx(4.5e-9)
    assert spec.common_modes[0] == 0.6525 and spec.common_modes[-1] == 0.925
    assert spec.fingers == {"input": 4}


@pytest.mark.parametrize("name, message", [
    ("garbled", r"garbled.spec: .*line 2"),
    ("no_count", r"has no \[count\] section"),
    ("unknown_key", r"unknown key 'limit' in \[noise\]"),
    ("text_limit", r"noise.limit_mv must be a number, not '1.0'"),
    ("reversed_margin", r"noise.margin must rise"),
    ("aim_outside", r"noise.aim = 0.25 must lie within the margin"),
    ("falling_modes", r"common_modes_v must rise"),
    ("unknown_corner", r"energy.corner 'nokit_tt' is not a corner"),
    ("unknown_group", r"unknown group 'pair' in \[variables\]"),
    ("unknown_field", r"variables.tail must list some of w, l, nf"),
    ("zero_count", r"count.model must be a whole number of at least 1, not 0"),
])
def test_bad_specs_fail(name, message):
    with pytest.raises(specs.SpecError, match=message):
        specs.read(CASES / f"{name}.spec", dict.fromkeys(CORNERS))


def test_missing_spec_fails():
    with pytest.raises(specs.SpecError, match="absent.spec is missing"):
        specs.read(CASES / "absent.spec", dict.fromkeys(CORNERS))


# COMMAND

@pytest.fixture
def outputs(tmp_path, monkeypatch):
    monkeypatch.setattr(optimiser, "fast_model", lambda corners, jobs: StandIn())
    sizes, netlist = tmp_path / "out.sizes", tmp_path / "out.spice"
    sizes.write_text("kept\n")
    netlist.write_text("kept\n")
    return sizes, netlist, tmp_path


def size_command(outputs, spec, *extra):
    sizes, netlist, folder = outputs
    return main(["size", "comparator", "--spec", str(spec), "--sizes", str(sizes), "--out", str(netlist),
                 "--folder", str(folder / "optimise"), *extra])


@pytest.mark.parametrize("name, message", [
    ("absent", "absent.spec is missing"),
    ("garbled", "garbled.spec"),
    ("infeasible_noise", "no size within the limits meets"),
    ("infeasible_decision", "no size within the limits meets"),
])
def test_command_fails_and_overwrites_nothing(outputs, capsys, name, message):
    assert size_command(outputs, CASES / f"{name}.spec", "--equations-only") == 1
    assert message in capsys.readouterr().err
    sizes, netlist, folder = outputs
    assert sizes.read_text() == netlist.read_text() == "kept\n"
    assert not (folder / "optimise" / "report.md").exists()


def test_command_writes_the_table_and_its_netlist(outputs, capsys):
    sizes, netlist, folder = outputs
    assert size_command(outputs, CASES / "small.spec", "--equations-only") == 0
    first = f"# generated by segment-sizer size comparator --spec {CASES / 'small.spec'}"
    assert sizes.read_text().splitlines()[0] == first
    table = cells.read_sizes(sizes)
    assert table.origin == first[len("# generated by "):]
    # the specification's corners take the stand-in's typical figures, which the narrowest pair and tail meet
    assert (table["input"].w, table["input"].nf, table["tail"].w) == (0.42, 4, 0.42)
    # the netlister writes the same netlist from the written table
    assert netlist.read_text() == cells.netlist(table, sizes.as_posix())
    assert netlist.read_text().splitlines()[0].startswith(f"* generated by {table.origin}, netlisted by")
    assert "model evaluations" in (folder / "optimise" / "report.md").read_text()


def test_table_text_reads_back():
    table = start_table(1.645, 8, 0.625)
    text = cells.table_text(table, "segment-sizer size comparator --spec nokit.spec")
    again = cells.parse_sizes(text, LIMITS)
    assert dict(again) == table and again.origin == "segment-sizer size comparator --spec nokit.spec"
    assert "input        nfet    1.645 0.15  8" in text


# NGSPICE READERS

def test_capacitance_log_reads():
    assert simulate.parse_capacitance((CASES / "capacitance_good.txt").read_text()) == (0.180819, 7.41e-15)


@pytest.mark.parametrize("name, message", [
    ("missing", "holds no input_capacitance line"),
    ("garbled", "a field is not a number"),
    ("negative", "the capacitance must be positive"),
    ("short", "expected tail and cin"),
])
def test_bad_capacitance_logs_fail(name, message):
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.parse_capacitance((CASES / f"capacitance_{name}.txt").read_text())


def test_input_wiring_counts_the_coupling_twice():
    found = simulate.input_wiring((CASES / "wiring_good.spice").read_text())
    assert found == pytest.approx(0.30e-15 + 2 * 0.05e-15 + 0.02e-15)


@pytest.mark.parametrize("name, message", [
    ("garbled", r"wiring_garbled.spice:4: '5.0e-1x' is not a number"),
    ("none", "holds no wiring on INP"),
])
def test_bad_wiring_fails(name, message):
    path = CASES / f"wiring_{name}.spice"
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.input_wiring(path.read_text(), str(path))
