import numpy as np
import pytest

from piers.bench import probit


def synthetic(sigma=200e-6, mu=30e-6, count=1000, seed=3):
    generator = np.random.default_rng(seed)
    levels = np.repeat(np.linspace(-3, 3, 25) * sigma, count // 25)
    decisions = levels + generator.normal(0, sigma, levels.size) > mu
    return levels, decisions


def test_recovers_known_curve():
    fits = [probit.fit(*synthetic(seed=seed)) for seed in range(200)]
    sigmas = np.array([result.sigma for result in fits])
    assert sigmas.mean() == pytest.approx(200e-6, rel=0.02)
    assert np.mean([result.mu for result in fits]) == pytest.approx(30e-6, abs=3e-6)
    assert np.mean([result.holds(200e-6) for result in fits]) >= 0.97
    assert all(result.sigma_low < result.sigma < result.sigma_high for result in fits)


@pytest.mark.xfail(strict=True, reason="seed 3 draws a sample whose sigma lies 2.8 standard errors high (231 uV "
                                       "against 200 uV); the 99 % interval misses about one draw in a hundred")
def test_single_draw_holds_known_sigma():
    assert probit.fit(*synthetic(seed=3)).holds(200e-6)


def test_interval_shrinks_with_more_decisions():
    small = probit.fit(*synthetic(count=1000))
    large = probit.fit(*synthetic(count=4000), minimum=4000)
    assert large.sigma_high - large.sigma_low < small.sigma_high - small.sigma_low


def test_half_and_double_sigma_are_outside():
    result = probit.fit(*synthetic())
    assert not result.holds(100e-6)
    assert not result.holds(400e-6)


def test_inverted_curve_is_refused():
    levels, decisions = synthetic()
    with pytest.raises(probit.FitError, match="inverted"):
        probit.fit(levels, ~decisions)


def test_separated_decisions_are_refused():
    levels = np.linspace(-1e-3, 1e-3, 1000)
    with pytest.raises(probit.FitError, match="not bounded"):
        probit.fit(levels, levels > 0)


def test_one_sided_decisions_are_refused():
    levels = np.linspace(-1e-3, 1e-3, 1000)
    with pytest.raises(probit.FitError, match="same"):
        probit.fit(levels, np.ones(1000, dtype=bool))


def test_too_few_and_garbled_inputs_fail():
    levels, decisions = synthetic()
    with pytest.raises(probit.FitError, match="at least 1000"):
        probit.fit(levels[:999], decisions[:999])
    with pytest.raises(probit.FitError, match="against"):
        probit.fit(levels, decisions[:-1])
    garbled = levels.copy()
    garbled[5] = np.nan
    with pytest.raises(probit.FitError, match="not finite"):
        probit.fit(garbled, decisions)
    with pytest.raises(probit.FitError, match="0 or 1"):
        probit.fit(levels, np.where(decisions, 2, 0))
