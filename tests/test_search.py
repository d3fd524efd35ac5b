import math

import pytest

from lsp.search import count_from_frequency, sar, secant

A = 46.5e-15
K = 11.5
T_FIX = 1.5e-9


def law(x):
    return 1 / (8 * (A / (K * x) + T_FIX))


def inverse(f):
    return A / (K * (1 / (8 * f) - T_FIX))


@pytest.mark.parametrize("target", [50e3, 1e6, 5e6])
@pytest.mark.parametrize("side", [0.2, 5.0])
def test_secant_reaches_target(target, side):
    x0 = inverse(target) * side
    result = secant(law, target, x0, x0 * (1.3 if side < 1 else 1 / 1.3), iterations=10)
    assert result.converged
    assert abs(result.f / target - 1) <= 0.03
    assert result.x == pytest.approx(inverse(target), rel=0.04)
    assert len(result.trials) <= 6


def test_secant_reports_unreachable_target():
    result = secant(law, 100e6, 100e-9, 130e-9, iterations=8)
    assert not result.converged
    assert len(result.trials) == 8
    assert result.f < 100e6 * 0.97


def test_secant_steps_back_after_a_dead_run():
    target = 1e6
    dead = {"left": 1}

    def measure(x):
        if x > 0.9 * inverse(target) and dead["left"]:
            dead["left"] -= 1
            return None
        return law(x)

    result = secant(measure, target, 2e-9, 3e-9, iterations=10)
    assert result.converged
    assert any(f is None for _, f in result.trials)
    failed = next(index for index, (_, f) in enumerate(result.trials) if f is None)
    assert result.trials[failed + 1][0] < result.trials[failed][0]


@pytest.mark.parametrize("sequence", [[0.9, 0.5, 0.6], [0.5, 0.6, 0.9]])
def test_secant_keeps_the_closest_run(sequence):
    values = iter(sequence)
    result = secant(lambda x: next(values) * 1e6, 1e6, 10e-9, 20e-9, iterations=3)
    assert not result.converged
    assert result.f == pytest.approx(0.9e6)


def test_secant_without_any_run():
    result = secant(lambda x: None, 1e6, 10e-9, 20e-9, iterations=4)
    assert not result.converged
    assert result.f is None
    assert len(result.trials) == 4


@pytest.mark.parametrize("arguments", [(0, 1e-9, 2e-9), (1e6, -1e-9, 2e-9), (1e6, 1e-9, 1e-9),
                                       (1e6, 1e-9, math.nan)])
def test_secant_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        secant(law, *arguments)


def trim_law(f32, msb_error=0):
    def frequency(code):
        steps = code + (msb_error if code >= 32 else 0)
        return f32 * (0.616 + 0.012 * steps) / (0.616 + 0.012 * 32)
    return frequency


@pytest.mark.parametrize("f32", [0.73e6, 1.0e6, 1.58e6])
@pytest.mark.parametrize("msb_error", [0, 1, -2])
def test_sar_picks_the_nearest_code(f32, msb_error):
    frequency = trim_law(f32, msb_error)
    code, trials = sar(lambda trial: count_from_frequency(frequency(trial)))
    nearest = min(range(64), key=lambda trial: abs(frequency(trial) - 1e6))
    assert abs(frequency(code) - 1e6) == pytest.approx(abs(frequency(nearest) - 1e6), abs=1e-6)
    assert [trial for trial, _, _ in trials][0] == 32
    assert len(trials) == 6


def test_sar_keeps_a_bit_up_to_the_limit():
    assert sar(lambda code: 515)[0] == 63
    assert sar(lambda code: 516)[0] == 0
    code, trials = sar(lambda trial: 515 if trial <= 40 else 520)
    assert code == 40
    assert [trial for trial, _, _ in trials] == [32, 48, 40, 44, 42, 41]


@pytest.mark.parametrize("count", [None, -1, 2.5, True])
def test_sar_rejects_a_missing_count(count):
    with pytest.raises(ValueError):
        sar(lambda code: count)


def test_count_from_frequency():
    assert count_from_frequency(1e6) == 512
    assert count_from_frequency(2e6) == 1024
    assert count_from_frequency(1.0078e6) == 515
    assert count_from_frequency(1.00782e6) == 516
    assert count_from_frequency(0.0) == 0
    for bad in (None, -1.0, math.inf, math.nan):
        with pytest.raises(ValueError):
            count_from_frequency(bad)
