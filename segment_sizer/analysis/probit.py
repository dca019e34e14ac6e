import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, stats

MIN_LEVELS = 7
CONFIDENCE = 0.95
SPAN = 100.0  # the interval is searched within sigma / SPAN to sigma * SPAN


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    mu: float
    sigma: float
    sigma_low: float
    sigma_high: float
    levels: int
    trials: int

    def covers(self, value):
        return self.sigma_low <= value <= self.sigma_high


def tally(decisions):
    """Levels, ones and trials from (level, decision) pairs."""
    counts = {}
    for level, decision in decisions:
        if decision not in (0, 1, True, False):
            raise FitError(f"decision {decision!r} at {level!r} is not 0 or 1")
        ones, trials = counts.get(level, (0, 0))
        counts[level] = (ones + int(decision), trials + 1)
    levels = sorted(counts)
    return levels, [counts[v][0] for v in levels], [counts[v][1] for v in levels]


def _check(levels, ones, trials):
    if not (len(levels) == len(ones) == len(trials)):
        raise FitError("levels, ones and trials differ in length")
    x = np.asarray(levels, dtype=float)
    k = np.asarray(ones, dtype=float)
    n = np.asarray(trials, dtype=float)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(k)) and np.all(np.isfinite(n))):
        raise FitError("a level or count is not finite")
    if len(set(x.tolist())) != len(x):
        raise FitError("a level is listed twice")
    if len(x) < MIN_LEVELS:
        raise FitError(f"{len(x)} input levels, at least {MIN_LEVELS} are needed")
    if np.any(n < 1) or np.any(k < 0) or np.any(k > n) or np.any(k != np.round(k)) or np.any(n != np.round(n)):
        raise FitError("every level needs a whole number of trials and ones between none and all")
    order = np.argsort(x)
    x, k, n = x[order], k[order], n[order]

    # Without a level that gives both answers, and without a one below a zero, the
    # likelihood keeps rising as sigma falls to zero.
    mixed = np.any((k > 0) & (k < n))
    crossed = any(k[i] > 0 and np.any(k[i + 1:] < n[i + 1:]) for i in range(len(x)))
    if not (mixed or crossed):
        raise FitError("the decisions switch cleanly between two levels, so they hold no noise")
    return x, k, n


def _nll(x, k, n, mu, sigma):
    z = (x - mu) / sigma
    return -float(np.sum(k * stats.norm.logcdf(z) + (n - k) * stats.norm.logsf(z)))


def fit(levels, ones, trials, confidence=CONFIDENCE):
    """Probit fit of P(one) = Phi((level - mu) / sigma), with a profile-likelihood interval on sigma."""
    x, k, n = _check(levels, ones, trials)
    spread = float(x[-1] - x[0])
    if spread <= 0:
        raise FitError("the levels do not spread")

    def objective(p):
        return _nll(x, k, n, p[0], math.exp(p[1]))

    p = k / n
    start = [float(np.sum(x * n) / np.sum(n)) if not np.any((p > 0) & (p < 1)) else float(np.interp(0.5, p, x)),
             math.log(spread / 4)]
    best = optimize.minimize(objective, start, method="Nelder-Mead",
                             options={"xatol": 1e-10, "fatol": 1e-10, "maxiter": 20000})
    mu, sigma = float(best.x[0]), math.exp(best.x[1])
    floor = best.fun
    limit = stats.chi2.ppf(confidence, 1) / 2

    # the probit likelihood is log-concave in mu, so a bounded search finds the profile
    bounds = (float(x[0]) - spread, float(x[-1]) + spread)

    def excess(s):
        profile = optimize.minimize_scalar(lambda m: _nll(x, k, n, m, s), bounds=bounds, method="bounded",
                                           options={"xatol": spread * 1e-9})
        return min(profile.fun, _nll(x, k, n, mu, s)) - floor - limit

    low_end, high_end = sigma / SPAN, sigma * SPAN
    if excess(low_end) <= 0 or excess(high_end) <= 0:
        raise FitError(f"the {confidence:.0%} interval on sigma is not bounded within a factor {SPAN:g}")
    low = optimize.brentq(excess, low_end, sigma, xtol=sigma * 1e-6)
    high = optimize.brentq(excess, sigma, high_end, xtol=sigma * 1e-6)
    return Fit(mu, sigma, low, high, len(x), int(n.sum()))
