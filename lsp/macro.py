from dataclasses import dataclass

from . import measure
from .gating import gating_errors
from .wave import WaveError, crossings, pulses

PHASES = ("ph0", "ph1", "ph2", "ph3")


@dataclass
class Timeline:
    supply_ready: float
    stops: tuple
    restart: float
    pulse: float
    end: float
    period: float = 1e-6
    late_pulse: float = None


def _starts_between(t, phases, vdd, start, end):
    return sum(1 for y in phases for rise, _ in pulses(t, y, vdd) if start <= rise < end)


def _runts(t, phases, vdd, start, end, width):
    """Pulses in the window narrower than half the steady width, that is cut pulses."""
    return sum(1 for y in phases for rise, fall in pulses(t, y, vdd)
               if start <= rise < end and fall - rise < 0.5 * width)


def figures(waves, vdd, timeline, stages=()):
    t = waves.time
    phases = [waves[name] for name in PHASES]
    clk = waves["clk"]
    first_stop, second_stop = timeline.stops
    settle = 3.5 * timeline.period

    # steady windows after power-up and after the restart
    steady = [(timeline.supply_ready + settle, first_stop),
              (timeline.restart + settle, second_stop)]
    errors = measure.order_errors(t, phases, clk, vdd, steady)
    if errors is None:
        return {}

    # The stopped ring stays quiet, and the enable pulse gives one period. A pulse after the
    # re-arm gives none, because it ends before the release, so it lies in the last quiet window.
    quiet = [(first_stop + 1.25 * timeline.period, timeline.restart),
             (second_stop + 1.25 * timeline.period, timeline.pulse),
             (timeline.pulse + 2 * timeline.period, timeline.end)]
    errors += sum(_starts_between(t, phases, vdd, start, end) for start, end in quiet)
    single = _starts_between(t, phases, vdd, timeline.pulse, timeline.pulse + 2 * timeline.period)
    errors += abs(single - 2 * len(phases))

    # no pulse cut by a stop
    widths = [end - start for y in phases for start, end in pulses(t, y, vdd)
              if steady[1][0] <= start and end <= steady[1][1]]
    if not widths:
        raise WaveError("no pulse in the second steady window")
    width = min(widths)
    edges = [first_stop, second_stop, timeline.pulse]
    if timeline.late_pulse is not None:
        edges.append(timeline.late_pulse)
    for stop in edges:
        errors += _runts(t, phases, vdd, stop - timeline.period, stop + 3 * timeline.period, width)

    result = {"order_errors": errors}
    power = measure.power_uw(t, [waves["i(vdd)"]], vdd, clk, steady[1])
    if power is not None:
        result["power_uw"] = power
    frequency = measure.frequency(t, clk, vdd, steady[1])
    if frequency is not None:
        result["f_mhz"] = frequency * 1e-6
    start = measure.start_periods(t, phases, clk, vdd, timeline.supply_ready, first_stop)
    if start is not None:
        result["start_pu_periods"] = start
    start = measure.start_periods(t, phases, clk, vdd, timeline.restart, second_stop)
    if start is not None:
        result["start_en_periods"] = start
    if stages:
        result["gating_errors"] = gating_errors(
            t, [(waves[gate_input], waves[gate]) for gate_input, gate in stages], vdd,
            start=timeline.supply_ready)
    return result


def ramp_figures(waves, vdd, supply_ready, end):
    """Overlaps over a power-up run and the start from the supply's 90% point, in periods.

    The start is None when the run holds no steady period followed only by steady ones."""
    t = waves.time
    phases = [waves[name] for name in PHASES]
    overlaps = len(measure.overlaps(t, phases, vdd))
    start = measure.start_periods(t, phases, waves["clk"], vdd, supply_ready, end)
    return overlaps, start


def worst_start(*starts):
    """The longest of the starts, or None when any of them is missing."""
    if not starts or any(start is None for start in starts):
        return None
    return max(starts)


def event_time(waves, name, vdd, after, rising=True):
    """First crossing of vdd/2 by the named signal after a time, or None."""
    up, down = crossings(waves.time, waves[name], vdd / 2)
    edges = up if rising else down
    later = edges[edges > after]
    return float(later[0]) if later.size else None


def ring_stages(top="xdut"):
    """(input, gate) of every gated stage, as the macro names its nets."""
    def port(name):
        return f"v({top}.{name})"

    def inner(name):
        return f"v({top}.xring.{name})"

    def phase_input(cell):
        return inner("a4") if cell == 4 else port(f"a{cell}")

    stages = []
    for cell in range(4):
        c2_gate = inner("s0c") if cell == 0 else inner(f"y{cell - 1}")
        regen_gate = inner("s0r") if cell == 0 else port(f"r{cell - 1}")
        stages += [(inner(f"xcell{cell}.x"), c2_gate),
                   (inner(f"xcell{cell}.z"), regen_gate),
                   (inner(f"y{cell}"), c2_gate),
                   (port(f"r{cell}"), regen_gate),
                   (inner(f"xcell{cell}.xdel.d"), inner(f"y{cell}")),
                   (phase_input(cell + 1), port(f"r{cell}"))]
    return stages


def stage_vectors(stages):
    return sorted({name for stage in stages for name in stage})


def quiet_pulses(waves, vdd, stop, settle, names=PHASES + ("clk",)):
    """Pulses that start more than settle after the stop, or None if the ring never ran before it."""
    t = waves.time
    before = sum(1 for name in PHASES for start, _ in pulses(t, waves[name], vdd) if start < stop)
    if before == 0:
        return None
    return sum(1 for name in names for start, _ in pulses(t, waves[name], vdd) if start > stop + settle)


def order_at_end(waves, vdd, periods=2):
    """Order errors over the last whole periods and the frequency there, or (None, None) if the ring did not run."""
    t = waves.time
    rising, _ = measure.periods(t, waves["clk"], vdd)
    if len(rising) < periods + 1:
        return None, None
    window = (float(rising[-(periods + 1)]), float(rising[-1]))
    f = measure.frequency(t, waves["clk"], vdd, window)
    errors = measure.order_errors(t, [waves[name] for name in PHASES], waves["clk"], vdd, [window])
    return errors, f
