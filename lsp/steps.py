from dataclasses import dataclass

import numpy as np

from . import measure
from .wave import WaveError, check_supply, check_time, crossings, pulses

PHASES = ("ph0", "ph1", "ph2", "ph3")


@dataclass
class Timeline:
    supply_ready: float
    changes: tuple
    stop: float
    start: float
    end: float
    settle: float = 3.5

    def segments(self):
        """(label, start, end) of every stretch in which the ring runs at fixed IREF and TRIM."""
        bounds = [("power_up", self.supply_ready)] + list(self.changes)
        segments = [(label, begin, end)
                    for (label, begin), (_, end) in zip(bounds, bounds[1:] + [("stop", self.stop)])]
        return segments + [("restart", self.start, self.end)]


def _final_period(t, clk, vdd, begin, end):
    rising, _ = crossings(t, clk, vdd / 2)
    inside = rising[(rising > begin) & (rising <= end)]
    if inside.size < 2:
        return None
    return float(inside[-1] - inside[-2])


def _sequence_breaks(t, phases, vdd, begin, end):
    """Pulses in the window that do not follow the previous one in phase order."""
    rows = sorted((start, index) for index, y in enumerate(phases)
                  for start, _ in pulses(t, y, vdd) if begin <= start < end)
    count = len(phases)
    return [f"PH{after} follows PH{before} at {time * 1e6:.4f} us"
            for (_, before), (time, after) in zip(rows, rows[1:]) if after != (before + 1) % count]


def problems(waves, vdd, timeline):
    """Order problems over the run, one line each, and the steady window of every segment.

    Overlaps count anywhere. Missing, extra or misordered pulses count in the steady part
    of each segment, which starts settle periods after the change that opened it. Across
    the changes the phases must keep their order, and while EN is low no pulse may start
    once the wave in flight has ended."""
    t = check_time(waves.time)
    vdd = check_supply(vdd)
    if t[-1] < timeline.end - 1e-9:
        raise WaveError(f"the record ends at {t[-1] * 1e6:.3f} us, before {timeline.end * 1e6:.3f} us")
    phases = [waves[name] for name in PHASES]
    clk = waves["clk"]

    found, windows = [], {}
    for label, begin, end in timeline.segments():
        period = _final_period(t, clk, vdd, begin, end)
        if period is None or begin + timeline.settle * period >= end - period:
            found.append(f"{label}: fewer than {timeline.settle + 1:g} periods between "
                         f"{begin * 1e6:.3f} and {end * 1e6:.3f} us")
            continue
        windows[label] = (begin + timeline.settle * period, end, period)

    listed = measure.order_problems(t, phases, clk, vdd, [window[:2] for window in windows.values()])
    if listed is None:
        raise WaveError("no complete pulse in the run")
    found += listed

    # order across the changes, from the first steady window of each run
    stop_period = windows.get(timeline.segments()[-2][0], (0, 0, None))[2]
    if stop_period is None:
        stop_period = _final_period(t, clk, vdd, timeline.supply_ready, timeline.stop)
    if stop_period is None:
        found.append("no CLK period before EN falls")
        stop_period = 0.0
    quiet = timeline.stop + 1.25 * stop_period
    first = windows.get("power_up", (timeline.supply_ready, None, None))[0]
    found += _sequence_breaks(t, phases, vdd, first, quiet)
    restart = windows.get("restart", (timeline.start, None, None))[0]
    found += _sequence_breaks(t, phases, vdd, restart, timeline.end)

    # quiet with EN low
    found += [f"PH{index} starts at {start * 1e6:.4f} us with EN low"
              for index, y in enumerate(phases) for start, _ in pulses(t, y, vdd)
              if quiet <= start < timeline.start]
    return found, windows


def figures(waves, vdd, timeline):
    """order_errors, start_periods from the EN rise, and the frequency of each segment."""
    found, windows = problems(waves, vdd, timeline)
    result = {"order_errors": len(found)}
    start = measure.start_periods(waves.time, [waves[name] for name in PHASES], waves["clk"], vdd,
                                  timeline.start, timeline.end)
    if start is not None:
        result["start_periods"] = start
    t = waves.time
    for label, (begin, end, period) in windows.items():
        result[f"f_{label}_khz"] = 1e-3 / period

        # largest time step in the window against T/200 of its period
        inside = (t >= begin) & (t <= end)
        if inside.sum() > 1:
            result[f"step_{label}_t200"] = float(np.max(np.diff(t[inside]))) * 200 / period
    return result, found


CHANGES = (("low", "t_low"), ("high", "t_high"), ("back", "t_back"), ("run", "t_run"),
           ("trim0", "t_trim0"), ("trim32", "t_trim32"))


def deck_parameters(text):
    """Plain numbers of the .param lines of a deck; expressions are left out."""
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for pair in line.split()[1:]:
            name, _, value = pair.partition("=")
            try:
                values[name.lower()] = float(value)
            except ValueError:
                continue
    return values


def timeline_from_deck(text, supply_ready=0.9e-6):
    """The steps timeline from the deck's times in us and the stop time of its tran line."""
    values = deck_parameters(text)
    names = [name for _, name in CHANGES] + ["t_stop", "t_start"]
    missing = [name for name in names if name not in values]
    if missing:
        raise WaveError("the deck has no number for " + ", ".join(missing))
    tran = [line.split() for line in text.splitlines() if line.strip().lower().startswith("tran ")]
    if len(tran) != 1 or len(tran[0]) < 3:
        raise WaveError("the deck has no single tran line with a stop time")
    end = float(tran[0][2].lower().rstrip("u"))
    times = [values[name] for name in names] + [end]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveError(f"the deck's times do not rise: {times}")
    return Timeline(supply_ready=supply_ready,
                    changes=tuple((label, values[name] * 1e-6) for label, name in CHANGES),
                    stop=values["t_stop"] * 1e-6, start=values["t_start"] * 1e-6, end=end * 1e-6)
