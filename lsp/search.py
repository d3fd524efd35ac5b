import math
import numbers
from collections import namedtuple

TESTER_HZ = 10e6
COUNT_CYCLES = 5120
COUNT_LIMIT = 515
MAX_STEP = math.log(20)

SecantResult = namedtuple("SecantResult", "x f converged trials")


def _next_guess(x, valid, good, x0):
    if not valid:
        anchor = good[-1][0] if good else math.log(x0)
        return math.exp((math.log(x) + anchor) / 2)

    # slope 1 stands in for a poor secant, because the ring runs close to f proportional to IREF
    slope = 1.0
    if len(good) >= 2:
        (u0, v0), (u1, v1) = good[-2], good[-1]
        if u1 != u0:
            estimate = (v1 - v0) / (u1 - u0)
            if math.isfinite(estimate) and estimate > 0.05:
                slope = estimate
    u, v = good[-1]
    step = max(-MAX_STEP, min(MAX_STEP, -v / slope))
    return math.exp(u + step)


def secant(measure, target, x0, x1, iterations=10, tolerance=0.03):
    """Find x where measure(x) meets target, by a secant on log f against log x.

    measure returns None for a run without pulses, and the next guess then
    steps halfway back towards the last point that ran.
    """
    for name, value in (("target", target), ("x0", x0), ("x1", x1)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value} must be a positive number")
    if x0 == x1:
        raise ValueError("x0 and x1 must differ")
    if iterations < 2:
        raise ValueError("at least two iterations are needed")

    trials = []
    good = []
    x = x0
    for iteration in range(iterations):
        f = measure(x)
        trials.append((x, f))
        valid = f is not None and math.isfinite(f) and f > 0
        if valid:
            if abs(f / target - 1) <= tolerance:
                return SecantResult(x, f, True, trials)
            good.append((math.log(x), math.log(f / target)))
        x = x1 if iteration == 0 else _next_guess(x, valid, good, x0)

    ran = [(x, f) for x, f in trials if f is not None and math.isfinite(f) and f > 0]
    if not ran:
        return SecantResult(trials[-1][0], None, False, trials)
    x, f = min(ran, key=lambda trial: abs(math.log(trial[1] / target)))
    return SecantResult(x, f, False, trials)


def count_from_frequency(f):
    """Ring rising edges a 5120-cycle count at 10 MHz would see at frequency f."""
    if f is None or not math.isfinite(f) or f < 0:
        raise ValueError(f"no count for frequency {f}")
    return math.floor(f * COUNT_CYCLES / TESTER_HZ)


def sar(count_at, bits=6, limit=COUNT_LIMIT):
    """Successive approximation of the trim word, most significant bit first.

    A bit is kept when the count at the trial code is at most limit. Returns the
    code and the trials as (code, count, kept).
    """
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        count = count_at(trial)
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 0:
            raise ValueError(f"count at code {trial} is {count!r}, not a whole number of edges")
        kept = count <= limit
        trials.append((trial, int(count), kept))
        if kept:
            code = trial
    return code, trials
