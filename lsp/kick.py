import math

import numpy as np

from .measure import _window
from .wave import WaveError, check_signal, check_time


def _inside(t, y, window, name):
    t = check_time(t)
    y = check_signal(t, y, name)
    start, end = _window(t, window)
    inside = (t >= start) & (t <= end)
    if inside.sum() < 2:
        raise WaveError(f"fewer than two points of {name} in the window {start:.4g} s to {end:.4g} s")
    return y[inside]


def ripple_mv(t, y, window):
    """Peak-to-peak of a bias line over the window, in mV."""
    y = _inside(t, y, window, "bias line")
    return float(y.max() - y.min()) * 1e3


def swing(t, y, window):
    """Peak-to-peak of a switch node over the window, in volts."""
    y = _inside(t, y, window, "switch node")
    return float(y.max() - y.min())


def line_capacitance(t, gate_capacitances, fixed, window):
    """Mean over the window of the summed gate capacitance on a line, plus its fixed capacitance."""
    if not gate_capacitances:
        raise WaveError("no gate on the line")
    total = sum(_inside(t, c, window, "gate capacitance").mean() for c in gate_capacitances)
    total += float(fixed)
    if not (math.isfinite(total) and total > 0):
        raise WaveError(f"line capacitance {total} F is not positive")
    return float(total)


def kick_mv(t, c_gs, node, c_line, window):
    """Step on a bias line when a source's switch node swings, C_gs dV / C_line, in mV.

    C_gs is its largest value in the window, which is its value while the source conducts.
    """
    c_gs = _inside(t, c_gs, window, "C_gs")
    if not np.all(c_gs >= 0) or c_gs.max() <= 0:
        raise WaveError("C_gs must be positive")
    if not (math.isfinite(c_line) and c_line > 0):
        raise WaveError(f"line capacitance {c_line} F is not positive")
    return float(c_gs.max()) * swing(t, node, window) / c_line * 1e3
