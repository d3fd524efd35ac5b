from . import measure
from .wave import WaveError


def worst_crowbar_pct(t, halves, vdd, clk, window):
    """Worst crowbar over controlled inverters, each given as (i_p, i_n).

    The switched charge of an inverter is the mean charge its two halves carry in a
    period, so no capacitance has to be assumed.
    """
    whole = measure._whole_periods(t, clk, vdd, window)
    if whole is None:
        return None
    start, end, count = whole
    worst = None
    for i_p, i_n in halves:
        delivered = measure._integral(t, (i_p.clip(0) + i_n.clip(0)) / 2, start, end)
        switched = delivered / count / vdd
        if switched <= 0:
            raise WaveError("an inverter carries no charge in the window")
        value = measure.crowbar_pct(t, i_p, i_n, vdd, switched, clk, window)
        worst = value if worst is None else max(worst, value)
    return worst
