import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

VDD = 1.2
EDGE = 0.4e-9


def make_ring(periods=4, period=1e-6, start=0.0, gap_fraction=0.14):
    """Ideal steady ring: pulses as [phase, start, end] and CLK edges as [time, level].

    periods is a count of equal periods or a list of period lengths. Every half
    period holds PH1, PH2, PH3, PH0, and CLK toggles at the end of each PH0 pulse.
    """
    lengths = [period] * periods if isinstance(periods, int) else list(periods)
    pulses = []
    clk = [[start, 1]]
    origin = start
    for length in lengths:
        slot = length / 8
        for index in range(8):
            begin = origin + index * slot
            pulses.append([(index + 1) % 4, begin + gap_fraction * slot, begin + slot])
        clk.append([origin + length / 2, 0])
        clk.append([origin + length, 1])
        origin += length
    return pulses, clk


def _breakpoints(intervals, vdd, edge):
    times, values = [], []
    for begin, end in sorted(intervals):
        times += [begin - edge / 2, begin + edge / 2, end - edge / 2, end + edge / 2]
        values += [0.0, vdd, vdd, 0.0]
    return times, values


def _clock_breakpoints(clk, vdd, edge):
    times, values = [], []
    level = 0
    for time, new in sorted(clk):
        times += [time - edge / 2, time + edge / 2]
        values += [level * vdd, new * vdd]
        level = new
    return times, values


def render(pulses, clk, t_end, vdd=VDD, edge=EDGE, phases=4):
    """Sample trapezoid traces that cross vdd/2 exactly at the given times."""
    shapes = [_breakpoints([(p[1], p[2]) for p in pulses if p[0] == k], vdd, edge) for k in range(phases)]
    shapes.append(_clock_breakpoints(clk, vdd, edge))
    grid = sorted({0.0, t_end}.union(*[times for times, _ in shapes]))
    t = np.array([time for time in grid if 0.0 <= time <= t_end])
    traces = [np.interp(t, times, values) if times else np.zeros_like(t) for times, values in shapes]
    return t, traces[:phases], traces[phases]


@pytest.fixture
def ring():
    return make_ring


@pytest.fixture
def draw():
    return render
