from dataclasses import dataclass, field

import numpy as np

from . import measure
from .ring import phases_from_taps
from .wave import WaveError, check_supply, check_time, pulses

PHASES = ("ph0", "ph1", "ph2", "ph3")

# a pulse may still start this many periods after EN falls, while the wave in flight ends
IN_FLIGHT = 1.25


@dataclass
class Timeline:
    """What the steps run did and when.

    steady holds (label, begin, end) windows in which the bench saw the periods agree,
    enables the (rise, fall) times of EN with None for a fall after the end, start the EN
    rise from which the start is counted, and unsettled the labels of runs whose periods
    never agreed.
    """

    steady: tuple
    enables: tuple
    start: float
    end: float
    unsettled: tuple = field(default_factory=tuple)

    def __post_init__(self):
        for label, begin, end in self.steady:
            if not begin < end:
                raise WaveError(f"steady window {label} does not run forward")
        for rise, fall in self.enables:
            if fall is not None and not rise < fall:
                raise WaveError(f"EN falls at {fall} s, before it rose at {rise} s")
        if not any(abs(rise - self.start) < 1e-12 for rise, _ in self.enables):
            raise WaveError(f"the start at {self.start} s is not an EN rise")
        if not self.start < self.end:
            raise WaveError("the run ends before the start that it measures")

    def quiet(self, period):
        """Stretches with EN low, once the wave in flight has had time to end.

        period gives the running period at a time, for the wave in flight at each fall of EN.
        """
        stretches, before = [], 0.0
        for rise, fall in sorted(self.enables):
            if rise > before:
                stretches.append((before, rise))
            before = None if fall is None else fall + IN_FLIGHT * period(fall)
            if before is None:
                break
        if before is not None and before < self.end:
            stretches.append((before, self.end))
        return stretches


def _sequence_breaks(rows, count):
    """Pulses over the whole run that do not follow the previous one in phase order."""
    return [f"PH{row.phase} follows PH{before.phase} at {row.start * 1e6:.4f} us"
            for before, row in zip(rows, rows[1:]) if row.phase != (before.phase + 1) % count]


def problems(t, phases, clk, vdd, timeline):
    """Order problems of the run, one line each.

    Overlaps count anywhere, and so does a pulse out of phase order, since the ring stops at
    rest and starts again with PH0. Missing or extra pulses count in the steady windows, and
    no pulse may start while EN is low once the wave in flight has ended.
    """
    t = check_time(t)
    vdd = check_supply(vdd)
    if t[-1] < timeline.end - 1e-12:
        raise WaveError(f"the record ends at {t[-1] * 1e6:.3f} us, before {timeline.end * 1e6:.3f} us")
    listed = measure.order_problems(t, phases, clk, vdd, [window[1:] for window in timeline.steady])
    if listed is None:
        raise WaveError("no complete pulse in the run")
    found = list(listed)

    rows = sorted(measure.Pulse(start, end, index) for index, y in enumerate(phases)
                  for start, end in pulses(t, y, vdd))
    found += _sequence_breaks(rows, len(phases))

    rising, lengths = measure.periods(t, clk, vdd)

    def period(time):
        before = np.flatnonzero(rising[1:] <= time)
        return float(lengths[before[-1]]) if before.size else 0.0

    for begin, end in timeline.quiet(period):
        found += [f"PH{row.phase} starts at {row.start * 1e6:.4f} us with EN low"
                  for row in rows if begin <= row.start < end]
    found += [f"{label}: the periods never agreed" for label in timeline.unsettled]
    return found


def figures(t, phases, clk, vdd, timeline):
    """order_errors, start_periods from the start's EN rise, and the frequency of each steady window."""
    found = problems(t, phases, clk, vdd, timeline)
    result = {"order_errors": len(found)}
    start = measure.start_periods(t, phases, clk, vdd, timeline.start, timeline.end)
    if start is not None:
        result["start_periods"] = start
    for label, begin, end in timeline.steady:
        rising, lengths = measure.periods(t, clk, vdd)
        inside = lengths[(rising[:-1] >= begin - 1e-12) & (rising[1:] <= end + 1e-12)]
        if inside.size:
            result[f"f_{label}_khz"] = 1e-3 / float(np.mean(inside))
    return result, found


def figures_from_taps(waves, vdd, timeline):
    """figures with PH_k formed from A_k and R_k, and CLK taken as R_0."""
    taps = [waves[f"a{index}"] for index in range(4)]
    regenerated = [waves[f"r{index}"] for index in range(4)]
    t, phases = phases_from_taps(waves.time, taps, regenerated, vdd)
    clk = np.interp(t, waves.time, waves["r0"])
    return figures(t, phases, clk, vdd, timeline)
