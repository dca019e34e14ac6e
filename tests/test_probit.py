import math
import random

import pytest
from scipy import stats

from segment_sizer.analysis import probit


def exact(mu, sigma, levels, trials):
    ones = [round(trials * stats.norm.cdf((x - mu) / sigma)) for x in levels]
    return levels, ones, [trials] * len(levels)


LEVELS = [k * 0.5e-3 for k in range(-4, 5)]


def test_fit_recovers_sigma_and_offset():
    fit = probit.fit(*exact(0.2e-3, 0.8e-3, LEVELS, 100000))
    assert fit.sigma == pytest.approx(0.8e-3, rel=0.01)
    assert fit.mu == pytest.approx(0.2e-3, abs=0.01e-3)
    assert fit.covers(0.8e-3)
    assert fit.levels == 9 and fit.trials == 900000


def test_interval_narrows_with_trials():
    few = probit.fit(*exact(0.0, 1e-3, LEVELS, 100))
    many = probit.fit(*exact(0.0, 1e-3, LEVELS, 1600))
    assert (many.sigma_high - many.sigma_low) < 0.5 * (few.sigma_high - few.sigma_low)
    assert few.sigma_low < few.sigma < few.sigma_high


def test_interval_holds_the_truth_on_a_simulated_run():
    # 1440 decisions of a comparator with sigma 0.6 mV, as the characterise runs make them
    draw = random.Random(7)
    levels = [k * 0.36e-3 for k in range(-4, 5)]
    pairs = []
    for k in range(1440):
        level = levels[k % 9]
        pairs.append((level, 1 if level + draw.gauss(0.0, 0.6e-3) > 0.1e-3 else 0))
    fit = probit.fit(*probit.tally(pairs))
    assert fit.covers(0.6e-3)
    assert 0.07 < (fit.sigma_high - fit.sigma_low) / fit.sigma < 0.3


def test_tally_counts_each_level():
    levels, ones, trials = probit.tally([(1.0, 1), (0.5, 0), (1.0, 0), (0.5, 0), (1.0, 1)])
    assert levels == [0.5, 1.0]
    assert ones == [0, 2]
    assert trials == [2, 3]


def test_tally_refuses_other_decisions():
    with pytest.raises(probit.FitError, match="not 0 or 1"):
        probit.tally([(1.0, 2)])


def test_seven_levels_are_enough_and_six_are_not():
    seven = exact(0.0, 1e-3, LEVELS[1:8], 400)
    assert probit.fit(*seven).levels == 7
    with pytest.raises(probit.FitError, match="at least 7"):
        probit.fit(*exact(0.0, 1e-3, LEVELS[1:7], 400))


def test_levels_in_either_order_give_one_fit():
    levels, ones, trials = exact(0.1e-3, 0.7e-3, LEVELS, 500)
    forward = probit.fit(levels, ones, trials)
    backward = probit.fit(levels[::-1], ones[::-1], trials[::-1])
    assert backward.sigma == pytest.approx(forward.sigma, rel=1e-6)
    assert backward.mu == pytest.approx(forward.mu, abs=1e-9)


def test_clean_switch_holds_no_noise():
    levels = LEVELS
    ones = [0] * 4 + [50] * 5
    with pytest.raises(probit.FitError, match="switch cleanly"):
        probit.fit(levels, ones, [50] * 9)


def test_one_overlap_is_enough():
    # all-or-nothing levels that cross once still bound sigma
    ones = [0, 0, 0, 50, 0, 50, 50, 50, 50]
    fit = probit.fit(LEVELS, ones, [50] * 9)
    assert 0 < fit.sigma < 2e-3


@pytest.mark.parametrize(
    "levels, ones, trials, message",
    [
        (LEVELS, [0] * 8, [10] * 9, "differ in length"),
        (LEVELS[:8] + [math.nan], [0] * 9, [10] * 9, "not finite"),
        (LEVELS[:8] + [LEVELS[0]], [0] * 9, [10] * 9, "listed twice"),
        (LEVELS, [0] * 8 + [11], [10] * 9, "whole number"),
        (LEVELS, [0] * 8 + [-1], [10] * 9, "whole number"),
        (LEVELS, [0] * 8 + [0.5], [10] * 9, "whole number"),
        (LEVELS, [0] * 9, [10] * 8 + [0], "whole number"),
    ],
)
def test_bad_tallies_fail(levels, ones, trials, message):
    with pytest.raises(probit.FitError, match=message):
        probit.fit(levels, ones, trials)


def test_flat_response_gives_no_bounded_interval():
    # every level near one half: sigma could be anything much larger than the span
    with pytest.raises(probit.FitError, match="not bounded"):
        probit.fit(LEVELS, [5, 5, 5, 5, 5, 5, 5, 5, 5], [10] * 9)
