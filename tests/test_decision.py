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
    # tau = 1/(2 pi 2.83266 GHz) = 56.19 ps, the released latch has 96.7 uS against 5.43 fF,
    # ln(0.9/0.031686) = 3.3465, so 174.28 + 188.0 ps to the latch half point
    step, latch = good()
    assert latch.tau == pytest.approx(56.186e-12, rel=1e-3)
    assert latch.gm == pytest.approx(96.72e-6, rel=1e-3)
    assert latch.capacitance == pytest.approx(5.434e-15, rel=2e-3)
    assert decision.regeneration(step, latch) == pytest.approx(188.03e-12, rel=2e-3)
    assert decision.hand_latch(step, latch) == pytest.approx(362.3e-12, rel=2e-3)
    assert decision.hand_decision(step, latch) == pytest.approx(564.6e-12, rel=2e-3)


def test_imbalance_sense_does_not_matter():
    step, latch = good()
    turned = decision.Step(**{**step.__dict__, "imbalance": -step.imbalance})
    assert decision.hand_latch(turned, latch) == decision.hand_latch(step, latch)


def test_larger_imbalance_regenerates_sooner():
    step, latch = good()
    larger = decision.Step(**{**step.__dict__, "imbalance": 2 * step.imbalance})
    assert decision.regeneration(larger, latch) == pytest.approx(
        decision.regeneration(step, latch) - latch.tau * math.log(2))


def test_imbalance_beyond_half_supply_needs_no_regeneration():
    step, latch = good()
    huge = decision.Step(**{**step.__dict__, "imbalance": 1.0})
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
