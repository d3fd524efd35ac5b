import math
from dataclasses import dataclass

import numpy as np

from .search import count_from_frequency, sar

CODES = 64
BITS = 6
POINTS = (16, 32, 48)
DAC_SETTLED = 1e-3
TARGET = 1e6

# codes held to read the DAC: zero, each bit alone, the top code for the compression, and
# two codes across carries that check the result
BIT_CODES = (0,) + tuple(1 << bit for bit in range(BITS))
TOP = 63
CHECK_CODES = (31, 47)
ADDITIVITY = 3e-3


def _positive(value, what):
    if isinstance(value, bool):
        raise ValueError(f"{what} is {value!r}, not a number")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is {value!r}, not a number") from error
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{what} is {value!r}, not a positive number")
    return number


def hold_means(t, current, starts, hold, share=0.25):
    """Mean of a current over the last share of each hold window, and its drift.

    The drift is the change against the share before it, relative to the mean, so a
    window that has not settled shows up in it.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise ValueError("time and current must be one-dimensional and of equal length")
    if not np.all(np.isfinite(current)):
        raise ValueError("the current holds a value that is not finite")
    means, drifts = [], []
    for start in starts:
        end = start + hold
        last = (t >= end - share * hold) & (t < end)
        before = (t >= end - 2 * share * hold) & (t < end - share * hold)
        if last.sum() < 2 or before.sum() < 2 or end > t[-1]:
            raise ValueError(f"too few points in the hold window from {start:.4g} s")
        mean = np.trapezoid(current[last], t[last]) / (t[last][-1] - t[last][0])
        previous = np.trapezoid(current[before], t[before]) / (t[before][-1] - t[before][0])
        means.append(mean)
        drifts.append(abs(mean - previous) / abs(mean) if mean else math.inf)
    return np.array(means), np.array(drifts)


def gains_from_bits(held):
    """G at every code from G(0), each bit alone and G(63).

    The array gives a little less than the sum of its bits, so G is taken as a linear sum
    u of the bits less a square term k u^2. k and each bit's u are solved so that the
    held codes come out exact.
    """
    missing = [code for code in BIT_CODES + (TOP,) if code not in held]
    if missing:
        raise ValueError("no gain held at code " + ", ".join(str(code) for code in missing))
    base = _positive(held[0], "G(0)")
    steps = [_positive(held[1 << bit], f"G({1 << bit})") - base for bit in range(BITS)]
    top = _positive(held[TOP], f"G({TOP})") - base
    if min(steps) <= 0 or top <= 0:
        raise ValueError("a bit or the top code adds no gain over G(0)")

    k = 0.0
    for _ in range(100):
        units = [step if k == 0 else (1 - math.sqrt(1 - 4 * k * step)) / (2 * k) for step in steps]
        total = sum(units)
        updated = (total - top) / total ** 2
        if abs(updated - k) * total ** 2 < 1e-12 * top:
            break
        if 4 * updated * max(steps) >= 1:
            raise ValueError(f"G({TOP}) is too far below the sum of the bits to be a compression")
        k = updated
    else:
        raise ValueError("the compression of the DAC gain did not converge")
    sums = [sum(unit for bit, unit in enumerate(units) if code >> bit & 1) for code in range(CODES)]
    return [base + u - k * u * u for u in sums]


def additivity_error(table, held):
    """Largest relative difference between a summed gain and the gain held at the same code."""
    checked = [code for code in held if code not in BIT_CODES + (TOP,)]
    if not checked:
        raise ValueError("no held code beyond zero and the single bits to check the sums against")
    worst = 0.0
    for code in checked:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise ValueError(f"code {code!r} is not a trim code")
        worst = max(worst, abs(table[code] / _positive(held[code], f"G({code})") - 1))
    return worst


@dataclass
class Characterisation:
    """DAC gain at every code and the ring's frequency at a few codes, from one mismatch draw."""

    gains: tuple
    frequencies: dict

    def __post_init__(self):
        if len(self.gains) != CODES:
            raise ValueError(f"{len(self.gains)} gains, one for each of the {CODES} codes needed")
        self.gains = tuple(_positive(g, f"G({code})") for code, g in enumerate(self.gains))
        if len(self.frequencies) < 2:
            raise ValueError("at least two measured frequencies are needed")
        frequencies = {}
        for code, f in self.frequencies.items():
            if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
                raise ValueError(f"code {code!r} is not a trim code")
            frequencies[code] = _positive(f, f"f at code {code}")
        self.frequencies = frequencies
        points = sorted(frequencies, key=lambda code: self.gains[code])
        gains = [self.gains[code] for code in points]
        if any(b <= a for a, b in zip(gains, gains[1:])):
            raise ValueError("the measured codes must have distinct gains")
        self._log_g = np.log(gains)
        self._log_f = np.log([frequencies[code] for code in points])

    def frequency(self, code):
        """f at a code, as a power law in G between the two nearest measured codes.

        Outside the measured codes the end segment's exponent carries on, because the
        law's local slope differs from 1 and keeps its sign over the trim range.
        """
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise ValueError(f"code {code!r} is not a trim code")
        x = math.log(self.gains[code])
        segment = int(np.clip(np.searchsorted(self._log_g, x) - 1, 0, len(self._log_g) - 2))
        x0, x1 = self._log_g[segment], self._log_g[segment + 1]
        y0, y1 = self._log_f[segment], self._log_f[segment + 1]
        return float(math.exp(y0 + (y1 - y0) * (x - x0) / (x1 - x0)))

    def scaled(self, factor):
        """The same law with every frequency multiplied by factor, as at another supply."""
        factor = _positive(factor, "scale factor")
        return Characterisation(self.gains, {code: f * factor for code, f in self.frequencies.items()})

    def exponents(self):
        """The law's exponent d log f / d log G on each segment."""
        return [float(v) for v in np.diff(self._log_f) / np.diff(self._log_g)]


def second_code(gains, f32, exponent=0.9, target=TARGET):
    """The code that a law of the given exponent in G predicts for target from f at code 32.

    It is never 32 itself, so the two codes give the law's local slope.
    """
    if len(gains) != CODES:
        raise ValueError(f"{len(gains)} gains, one for each of the {CODES} codes needed")
    wanted = _positive(gains[32], "G(32)") * (_positive(target, "target") / _positive(f32, "f at code 32")) ** (
        1 / _positive(exponent, "exponent"))
    distance = [abs(math.log(_positive(g, f"G({code})") / wanted)) for code, g in enumerate(gains)]
    code = int(np.argmin(distance))
    if code == 32:
        code = 33 if f32 < target else 31
    return code


def nominal_ends(characterisation, code, readings, nominal=1.2):
    """The code that the search picks at the nominal supply, and its frequency at the other supplies.

    readings holds f at code at each supply, one of them nominal. The law at the nominal supply
    is the characterisation scaled to the reading there, and f at the nominal code at a supply
    is the reading at that supply times the law's ratio between the two codes, so it is the
    reading itself where the two codes agree.
    """
    readings = {float(supply): _positive(f, f"f at {supply} V") for supply, f in readings.items()}
    if nominal not in readings or len(readings) < 2:
        raise ValueError(f"readings at {nominal} V and at least one other supply are needed")
    predicted = characterisation.frequency(code)
    law = characterisation.scaled(readings[nominal] / predicted)
    chosen, _ = search(law)
    ratio = characterisation.frequency(chosen) / predicted
    return chosen, {supply: f * ratio for supply, f in readings.items() if supply != nominal}


def search(characterisation, bits=6):
    """The trim search's rule on predicted frequencies, so every code it can end on is known."""
    code, trials = sar(lambda trial: count_from_frequency(characterisation.frequency(trial)), bits=bits)
    return code, trials


def error_pct(f, target=TARGET):
    """Distance of f from the target, in percent of the target."""
    return 100 * abs(_positive(f, "frequency") / _positive(target, "target") - 1)


def supply_residual_pct(frequencies, target=TARGET):
    """Worst error over the frequencies that one code gives at the supply ends."""
    if isinstance(frequencies, dict):
        frequencies = list(frequencies.values())
    if not frequencies:
        raise ValueError("no frequency at any supply")
    return max(error_pct(f, target) for f in frequencies)
