import math
from collections import namedtuple

import numpy as np

from .wave import WaveError, check_signal, check_supply, check_time, crossings, high_intervals, pulses

GAP_MIN = 2e-9
PERIOD_TOLERANCE = 0.03
SLOT_TOLERANCE = 0.1

Pulse = namedtuple("Pulse", "start end phase")
Period = namedtuple("Period", "start end problem")


def _signals(t, signals, vdd, label):
    t = check_time(t)
    signals = [check_signal(t, y, f"{label}{index}") for index, y in enumerate(signals)]
    return t, signals, check_supply(vdd)


def _phases(t, phases, vdd):
    if len(phases) < 2:
        raise WaveError(f"{len(phases)} phase given, at least two are needed")
    return _signals(t, phases, vdd, "PH")


def _window(t, window):
    if window is None:
        return float(t[0]), float(t[-1])
    start, end = (float(value) for value in window)
    if not (math.isfinite(start) and math.isfinite(end) and start < end):
        raise WaveError(f"window {window} is not an increasing pair of times")
    return start, end


def _table(t, phases, vdd):
    rows = [Pulse(start, end, index)
            for index, y in enumerate(phases)
            for start, end in pulses(t, y, vdd)]
    return sorted(rows)


def _inside(rows, window):
    start, end = window
    return [row for row in rows if row.start >= start and row.end <= end]


def _rising_in(t, clk, vdd, window):
    rising, _ = crossings(t, clk, vdd / 2)
    return rising[(rising >= window[0]) & (rising <= window[1])]


def _integral(t, y, start, end):
    inner = (t > start) & (t < end)
    x = np.concatenate(([start], t[inner], [end]))
    v = np.concatenate(([np.interp(start, t, y)], y[inner], [np.interp(end, t, y)]))
    return float(np.trapezoid(v, x))


def overlaps(t, phases, vdd):
    """Every interval in which two or more phases are above vdd/2."""
    t, phases, vdd = _phases(t, phases, vdd)
    events = []
    for y in phases:
        for start, end in high_intervals(t, y, vdd / 2):
            events.append((start, 1))
            events.append((end, -1))

    # an end sorts ahead of a start at the same instant to keep touching pulses apart
    events.sort()
    found = []
    level = 0
    opened = None
    for time, step in events:
        level += step
        if level >= 2 and opened is None:
            opened = time
        elif level < 2 and opened is not None:
            if time > opened:
                found.append((opened, time))
            opened = None
    return found


def periods(t, clk, vdd):
    """CLK rising-edge times and the period lengths between them."""
    t = check_time(t)
    rising, _ = crossings(t, clk, check_supply(vdd) / 2)
    return rising, np.diff(rising)


def _period_problem(rows, ends, reach, start, end, falling, final, count):
    length = end - start
    if abs(length / final - 1) > PERIOD_TOLERANCE:
        return f"length {length * 1e9:.2f} ns, final period {final * 1e9:.2f} ns"
    middle = falling[(falling > start) & (falling < end)]
    if middle.size != 1:
        return f"{middle.size} CLK falling edges"

    # a pulse belongs to the period in which it ends, give or take a quarter slot at the CLK edges
    edge = final / (2 * count) / 4
    members = np.flatnonzero((ends > start + edge) & (ends <= end + edge))
    if len(members) != 2 * count:
        return f"{len(members)} pulses, {2 * count} expected"
    sequence = [rows[index].phase for index in members]
    for before, after in zip(sequence, sequence[1:]):
        if after != (before + 1) % count:
            return f"PH{after} follows PH{before}"
    # halves and gaps
    first_half = sum(1 for index in members if rows[index].end <= middle[0] + edge)
    if first_half != count:
        return f"{first_half} pulses before the CLK falling edge, {count} expected"

    for index in members:
        if index == 0:
            continue
        gap = rows[index].start - reach[index - 1]
        if gap < GAP_MIN:
            return f"gap {gap * 1e9:.3f} ns before PH{rows[index].phase} at {rows[index].start * 1e6:.4f} us"
    return ""


def steady_periods(t, phases, clk, vdd, window=None):
    """CLK periods in the window, each with an empty problem when steady."""
    t, phases, vdd = _phases(t, phases, vdd)
    clk = check_signal(t, clk, "CLK")
    window = _window(t, window)
    rising, falling = crossings(t, clk, vdd / 2)
    edges = rising[(rising >= window[0]) & (rising <= window[1])]
    if edges.size < 2:
        return []

    rows = _table(t, phases, vdd)
    ends = np.array([row.end for row in rows])
    reach = np.maximum.accumulate(ends) if rows else ends
    final = edges[-1] - edges[-2]
    return [Period(float(start), float(end),
                   _period_problem(rows, ends, reach, start, end, falling, final, len(phases)))
            for start, end in zip(edges[:-1], edges[1:])]


def start_periods(t, phases, clk, vdd, t_ref, t_end):
    """Periods from t_ref to the first steady period that only steady periods follow."""
    found = steady_periods(t, phases, clk, vdd, (t_ref, t_end))
    if not found or found[-1].problem:
        return None
    first = len(found) - 1
    while first > 0 and not found[first - 1].problem:
        first -= 1
    final = found[-1].end - found[-1].start
    return (found[first].start - t_ref) / final


def _slot(t, clk, vdd, window, rows, count):
    for span in (window, (t[0], t[-1])):
        edges = _rising_in(t, clk, vdd, span)
        if edges.size >= 2:
            return (edges[-1] - edges[-2]) / (2 * count)
    if len(rows) >= 2:
        return float(np.median(np.diff([row.start for row in rows])))
    return None


def _window_problems(rows, window, slot, count):
    label = f"window {window[0] * 1e6:.4f} to {window[1] * 1e6:.4f} us"
    if slot is None:
        return [f"{label}: no CLK period or pulse train gives the slot length"]
    inside = _inside(rows, window)
    if not inside:
        missing = max(1, math.floor((window[1] - window[0]) / slot - SLOT_TOLERANCE))
        return [f"{label}: pulse missing near {(window[0] + (step + 0.5) * slot) * 1e6:.4f} us"
                for step in range(missing)]

    # leading slots
    problems = []
    lead = math.floor((inside[0].start - window[0]) / slot - SLOT_TOLERANCE)
    for step in range(lead, 0, -1):
        problems.append(f"{label}: pulse missing near {(inside[0].start - step * slot) * 1e6:.4f} us")

    # expected phase by slot count
    previous = inside[0]
    expected = previous.phase
    misplaced = None
    for row in inside[1:]:
        steps = round((row.start - previous.start) / slot)
        if steps == 0:
            # the right phase arriving in a misplaced pulse's slot takes the slot, and the other pulse is extra
            if misplaced is not None and row.phase == expected:
                extra = f"extra PH{previous.phase} pulse at {previous.start * 1e6:.4f} us"
                problems[misplaced] = f"{label}: {extra}"
                previous, misplaced = row, None
            else:
                problems.append(f"{label}: extra PH{row.phase} pulse at {row.start * 1e6:.4f} us")
            continue
        for step in range(1, steps):
            problems.append(f"{label}: pulse missing near {(previous.start + step * slot) * 1e6:.4f} us")
        expected = (expected + steps) % count
        misplaced = None
        if row.phase != expected:
            misplaced = len(problems)
            problems.append(f"{label}: PH{row.phase} at {row.start * 1e6:.4f} us where PH{expected} was due")
        previous = row

    # trailing slots
    trail = math.floor((window[1] - previous.end) / slot - SLOT_TOLERANCE)
    for step in range(1, trail + 1):
        problems.append(f"{label}: pulse missing near {(previous.start + step * slot) * 1e6:.4f} us")
    return problems


def _clock_problems(rows, window, slot, clk_edges, clk_phase):
    label = f"window {window[0] * 1e6:.4f} to {window[1] * 1e6:.4f} us"
    edge = slot / 4
    ends = np.array([row.end for row in rows if row.phase == clk_phase])
    problems = []
    for row in _inside(rows, window):
        if row.phase == clk_phase and not (np.abs(clk_edges - row.end) <= edge).any():
            problems.append(f"{label}: no CLK edge at the end of PH{clk_phase} at {row.end * 1e6:.4f} us")
    for time in clk_edges[(clk_edges >= window[0]) & (clk_edges <= window[1])]:
        if not (np.abs(ends - time) <= edge).any():
            problems.append(f"{label}: CLK edge at {time * 1e6:.4f} us without a PH{clk_phase} pulse end")
    return problems


def order_problems(t, phases, clk, vdd, windows, clk_phase=0):
    """Overlaps in the run and sequence faults in the steady windows, one line each.

    None when no phase has a complete pulse anywhere in the run.
    """
    t, phases, vdd = _phases(t, phases, vdd)
    clk = check_signal(t, clk, "CLK")
    rows = _table(t, phases, vdd)
    if not rows:
        return None

    problems = [f"overlap from {start * 1e6:.4f} to {end * 1e6:.4f} us"
                for start, end in overlaps(t, phases, vdd)]
    rising, falling = crossings(t, clk, vdd / 2)
    clk_edges = np.sort(np.concatenate((rising, falling)))
    for window in windows:
        window = _window(t, window)
        slot = _slot(t, clk, vdd, window, rows, len(phases))
        problems += _window_problems(rows, window, slot, len(phases))
        if slot is not None:
            problems += _clock_problems(rows, window, slot, clk_edges, clk_phase)
    return problems


def order_errors(t, phases, clk, vdd, windows, clk_phase=0):
    problems = order_problems(t, phases, clk, vdd, windows, clk_phase)
    return None if problems is None else len(problems)


def asymmetry_pct(t, phases, vdd, window):
    """Worst 100 (max - min) / max over consecutive pulses of one phase."""
    t, phases, vdd = _phases(t, phases, vdd)
    window = _window(t, window)
    worst = None
    for y in phases:
        widths = [end - start for start, end in pulses(t, y, vdd)
                  if start >= window[0] and end <= window[1]]
        for first, second in zip(widths, widths[1:]):
            value = 100 * abs(first - second) / max(first, second)
            worst = value if worst is None else max(worst, value)
    return worst


def gap_ns(t, phases, vdd, window):
    """Least time from the end of any pulse to the start of the next, negative on overlap."""
    t, phases, vdd = _phases(t, phases, vdd)
    rows = _inside(_table(t, phases, vdd), _window(t, window))
    if len(rows) < 2:
        return None
    reach = np.maximum.accumulate([row.end for row in rows])
    starts = np.array([row.start for row in rows])
    return float(np.min(starts[1:] - reach[:-1])) * 1e9


def _whole_periods(t, clk, vdd, window):
    edges = _rising_in(t, clk, vdd, _window(t, window))
    if edges.size < 2:
        return None
    return float(edges[0]), float(edges[-1]), edges.size - 1


def _supply(t, supply_currents, vdd, clk, window, sign):
    t, currents, vdd = _signals(t, supply_currents, vdd, "current")
    clk = check_signal(t, clk, "CLK")
    if not currents:
        raise WaveError("no supply current given")
    signs = np.broadcast_to(np.asarray(sign, dtype=float), (len(currents),))
    whole = _whole_periods(t, clk, vdd, window)
    if whole is None:
        return None
    start, end, count = whole
    charge = sum(factor * _integral(t, current, start, end) for factor, current in zip(signs, currents))
    energy = charge * vdd / count

    # a wrong sign turns the supply into a sink and would pass any power limit
    if energy <= 0:
        raise WaveError(f"supply energy {energy:.3e} J is not positive, check the current sign")
    return energy, (end - start) / count


def energy_per_period(t, supply_currents, vdd, clk, window, sign=-1.0):
    """Supply energy per whole CLK period in the window, in joules.

    The current drawn is sign times each given current. ngspice reports a source's
    current flowing into its + node, so -1 suits i(vdd) as ngspice writes it.
    """
    result = _supply(t, supply_currents, vdd, clk, window, sign)
    return None if result is None else result[0]


def power_uw(t, supply_currents, vdd, clk, window, sign=-1.0):
    result = _supply(t, supply_currents, vdd, clk, window, sign)
    return None if result is None else result[0] / result[1] * 1e6


def crowbar_pct(t, i_p, i_n, vdd, c_t, clk, window):
    """Crowbar charge per output edge of one controlled inverter, in percent of c_t vdd.

    i_p flows from VDD into the P half and i_n from the N half into VSS, both
    positive while the half conducts its own edge.
    """
    t = check_time(t)
    i_p, i_n, clk = (check_signal(t, y, name) for y, name in ((i_p, "i_p"), (i_n, "i_n"), (clk, "CLK")))
    vdd = check_supply(vdd)
    c_t = float(c_t)
    if not math.isfinite(c_t) or c_t <= 0:
        raise WaveError(f"switched capacitance {c_t} F is not a positive number")
    whole = _whole_periods(t, clk, vdd, window)
    if whole is None:
        return None
    start, end, count = whole
    switched = c_t * vdd

    # each half must carry about c_t vdd per period, otherwise a current has the wrong sign
    for name, current in (("i_p", i_p), ("i_n", i_n)):
        delivered = _integral(t, np.maximum(current, 0), start, end)
        if delivered < 0.25 * count * switched:
            raise WaveError(f"{name} carries {delivered:.3e} C over {count} periods, "
                            f"far below c_t vdd per period; check its sign and c_t")

    crowbar = _integral(t, np.minimum(np.maximum(i_p, 0), np.maximum(i_n, 0)), start, end)
    return 100 * crowbar / (2 * count) / switched


def frequency(t, clk, vdd, window):
    """Mean CLK frequency from the rising edges in the window."""
    t = check_time(t)
    clk = check_signal(t, clk, "CLK")
    edges = _rising_in(t, clk, check_supply(vdd), _window(t, window))
    if edges.size < 3:
        return None
    return (edges.size - 1) / (edges[-1] - edges[0])


def keep_worst(figures, name, value, lowest=False):
    """Keep in figures the worse of its value under name and value: the larger, or the smaller if lowest."""
    if value is None or isinstance(value, bool) or not math.isfinite(float(value)):
        raise WaveError(f"{name} is {value!r}, not a figure")
    value = float(value)
    if name in figures:
        value = min(figures[name], value) if lowest else max(figures[name], value)
    figures[name] = value
    return value
