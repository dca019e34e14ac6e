import math
from pathlib import Path

import pytest

from segment_sizer.analysis import decision, noise

CASES = Path(__file__).parent / "cases" / "decision"
FIXTURES = Path(__file__).parent / "fixtures"


def good():
    return decision.parse((CASES / "good.txt").read_text())


# HAND VALUE

def test_hand_value_by_hand():
    # tau = 1/(2 pi 1.29154 GHz) = 123.2 ps, imbalance 2.42827 x 103.78 mV = 252.0 mV,
    # ln(0.9/0.2520) = 1.273, so 115.25 + 156.9 ps to the latch half point
    step, latch = good()
    assert latch.tau == pytest.approx(123.23e-12, rel=1e-3)
    assert decision.starting_imbalance(step, latch) == pytest.approx(0.25201, rel=1e-3)
    assert decision.hand_latch(step, latch) == pytest.approx(272.1e-12, rel=2e-3)
    assert decision.hand_decision(step, latch) == pytest.approx(484.7e-12, rel=2e-3)


def test_split_sense_does_not_matter():
    step, latch = good()
    turned = decision.Step(**{**step.__dict__, "split": -step.split})
    assert decision.hand_latch(turned, latch) == decision.hand_latch(step, latch)


def test_larger_split_regenerates_sooner():
    step, latch = good()
    larger = decision.Step(**{**step.__dict__, "split": 2 * step.split})
    assert decision.regeneration(larger, latch) == pytest.approx(
        decision.regeneration(step, latch) - latch.tau * math.log(2))


def test_split_beyond_half_supply_needs_no_regeneration():
    step, latch = good()
    huge = decision.Step(**{**step.__dict__, "split": 1.0})
    assert decision.regeneration(huge, latch) == 0.0


# TOLERANCE

@pytest.mark.parametrize("ratio, expected", [(1.0, True), (1.249, True), (1.251, False), (0.751, True), (0.749, False),
                                             (2.0, False), (0.5, False)])
def test_tolerance_edges(ratio, expected):
    assert decision.within(ratio * 1e-9, 1e-9) == expected


def test_tolerance_refuses_a_time_that_is_not_positive():
    with pytest.raises(decision.DecisionError, match="positive"):
        decision.within(-1e-9, 1e-9)


# BAD RUN LOGS

@pytest.mark.parametrize(
    "case, message",
    [
        ("no_latch", "no decision_latch"),
        ("no_step", "no decision_step"),
        ("garbled", "not a number"),
        ("missing_field", "expected the fields"),
        ("twice", "second decision_step"),
        ("not_finite", "not finite"),
        ("late_latch", "before Q"),
        ("zero_cut", "nonzero"),
    ],
)
def test_bad_logs_fail(case, message):
    with pytest.raises(decision.DecisionError, match=message):
        decision.parse((CASES / f"{case}.txt").read_text())


# RECORDED RUNS

def recorded():
    return decision.parse((FIXTURES / "decision_tt" / "run_log.txt").read_text())


def test_hand_latch_against_the_timed_step():
    # Ta plus tau ln(VDD/2 over the imbalance), from the small-signal latch, against
    # the same run's latch output crossing VDD/2
    step, latch = recorded()
    assert decision.within(step.latch_half, decision.hand_latch(step, latch))


def test_bench_decision_time_against_hand_value():
    # The sign-off noise bench's decision time at 0.9 V on the recorded tt run, against
    # the hand value with the output inverter and set-reset latch delay added; a factor
    # of 2 or a time taken from the wrong edge lies far outside the tolerance.
    step, latch = recorded()
    points = noise.parse_points((FIXTURES / "noise_tt" / "run_log.txt").read_text())
    sampled = next(p for p in points if p.cm == noise.SAMPLED_CM)
    assert decision.within(sampled.tdec, decision.hand_decision(step, latch))
