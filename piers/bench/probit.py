"""Probit fit of comparator decisions: P(high) = Phi((v - mu) / sigma), by maximum likelihood."""

import math
from dataclasses import dataclass

import numpy as np

ITERATIONS = 100
TOLERANCE = 1e-10


class FitError(ValueError):
    """The decisions do not determine a noise figure."""


@dataclass(frozen=True)
class Fit:
    mu: float
    sigma: float
    sigma_low: float
    sigma_high: float
    decisions: int
    confidence: float

    def holds(self, value):
        return self.sigma_low <= value <= self.sigma_high


def _phi(values):
    return np.array([0.5 * math.erfc(-value / math.sqrt(2)) for value in values])


def _density(values):
    return np.exp(-0.5 * values ** 2) / math.sqrt(2 * math.pi)


def _quantile(confidence):
    """Two-sided normal quantile by bisection, to keep the module on numpy alone."""
    if not 0.5 <= confidence < 1:
        raise FitError(f"confidence {confidence} is outside 0.5 to 1")
    low, high = 0.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if math.erf(middle / math.sqrt(2)) < confidence:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit(levels, decisions, confidence=0.99, minimum=1000):
    """Fit mu and sigma to input levels (V) and decisions (True for a high output)."""
    levels = np.asarray(levels, dtype=float)
    outcomes = np.asarray(decisions, dtype=float)
    if levels.shape != outcomes.shape or levels.ndim != 1:
        raise FitError(f"{levels.size} levels against {outcomes.size} decisions")
    if levels.size < minimum:
        raise FitError(f"{levels.size} decisions, at least {minimum} are needed")
    if not np.all(np.isfinite(levels)) or not np.all((outcomes == 0) | (outcomes == 1)):
        raise FitError("a level is not finite or a decision is not 0 or 1")
    high, low = levels[outcomes == 1], levels[outcomes == 0]
    if high.size == 0 or low.size == 0:
        raise FitError("every decision is the same, so the curve has no width")
    if low.max() < high.min():
        raise FitError("the decisions are separated without overlap, so sigma is not bounded")

    # Newton steps on P = Phi(a + b x), with x scaled to unit spread
    centre, scale = levels.mean(), levels.std()
    x = (levels - centre) / scale
    design = np.column_stack([np.ones_like(x), x])
    coefficients = np.zeros(2)
    for _ in range(ITERATIONS):
        eta = design @ coefficients
        p = np.clip(_phi(eta), 1e-15, 1 - 1e-15)
        density = np.maximum(_density(eta), 1e-300)
        weight = density ** 2 / (p * (1 - p))
        working = eta + (outcomes - p) / density
        information = design.T @ (design * weight[:, None])
        updated = np.linalg.solve(information, design.T @ (weight * working))
        step = np.max(np.abs(updated - coefficients))
        coefficients = updated
        if step < TOLERANCE:
            break
    else:
        raise FitError(f"the fit did not converge in {ITERATIONS} steps")

    offset, slope = coefficients
    if slope <= 0:
        raise FitError("the output falls as the input rises, so the decisions are inverted")
    covariance = np.linalg.inv(information)
    spread = _quantile(confidence) * math.sqrt(covariance[1, 1])
    if slope - spread <= 0:
        raise FitError("the confidence interval of sigma is unbounded")
    sigma = scale / slope
    mu = centre - offset * scale / slope
    return Fit(mu, sigma, scale / (slope + spread), scale / (slope - spread), int(levels.size), confidence)
