import numpy as np

from . import measure
from .wave import WaveError, check_signal, check_supply, check_time, crossings

# a phase edge sits this far either side of the crossing that makes it
EDGE = 1e-13


def _level_after(t, y, level, times):
    """1 where y is above level just after each of times, else 0, from its crossings."""
    rising, falling = crossings(t, y, level)
    edges = np.concatenate((rising, falling))
    signs = np.concatenate((np.ones(rising.size), -np.ones(falling.size)))
    order = np.argsort(edges, kind="stable")
    edges, signs = edges[order], signs[order]
    start = 1 if y[0] > level else 0
    count = np.searchsorted(edges, times, side="right")
    flips = np.concatenate(([0], np.cumsum(signs != 0)))[count]
    return (start + flips) % 2


def phases_from_taps(t, taps, regenerated, vdd):
    """PH_k = A_k xor R_k as ideal gates, with each edge at the crossing of the input that makes it.

    Returns a time axis with every edge inserted and the phases on it, swinging 0 to vdd.
    """
    t = check_time(t)
    vdd = check_supply(vdd)
    if len(taps) != len(regenerated) or len(taps) < 2:
        raise WaveError(f"{len(taps)} taps and {len(regenerated)} regenerated outputs do not form phases")
    taps = [check_signal(t, y, f"A{index}") for index, y in enumerate(taps)]
    regenerated = [check_signal(t, y, f"R{index}") for index, y in enumerate(regenerated)]
    level = vdd / 2

    edges = np.concatenate([np.concatenate(crossings(t, y, level)) for y in taps + regenerated])
    edges = edges[(edges - EDGE > t[0]) & (edges + EDGE < t[-1])]
    axis = np.unique(np.concatenate((t, edges - EDGE, edges + EDGE)))
    phases = [vdd * (_level_after(t, a, level, axis) ^ _level_after(t, r, level, axis))
              for a, r in zip(taps, regenerated)]
    return axis, [phase.astype(float) for phase in phases]


def ring_figures(waves, vdd, ready, settle_periods=4):
    """Order errors of the phases formed from A_k and R_k after the ring is released, and its frequency.

    The steady window starts settle_periods after ready and ends at the last CLK rising edge,
    with CLK taken as R_0.
    """
    taps = [waves[f"a{index}"] for index in range(4)]
    regenerated = [waves[f"r{index}"] for index in range(4)]
    t, phases = phases_from_taps(waves.time, taps, regenerated, vdd)
    clk = np.interp(t, waves.time, waves["r0"])
    rising, _ = measure.periods(t, clk, vdd)
    rising = rising[rising > ready]
    if rising.size < 3:
        return {}
    period = float(np.median(np.diff(rising)))
    start = ready + settle_periods * period
    if start >= rising[-1]:
        raise WaveError(f"the run ends {(rising[-1] - ready) / period:.2f} periods after the release, "
                        f"before its steady window")
    window = (start, float(rising[-1]))
    errors = measure.order_errors(t, phases, clk, vdd, [window])
    if errors is None:
        return {}
    result = {"order_errors": errors}
    f = measure.frequency(t, clk, vdd, window)
    if f is not None:
        result["f_mhz"] = f * 1e-6
    return result
