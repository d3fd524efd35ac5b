import numpy as np
import pytest

from lsp.crowbar import worst_crowbar_pct
from lsp.wave import WaveError

VDD = 1.2
PERIOD = 1e-6
TIME = np.linspace(0, 4 * PERIOD, 40001)
CLK = np.where(((TIME % PERIOD) >= 0.3e-6) & ((TIME % PERIOD) < 0.8e-6), VDD, 0.0)
WINDOW = (0.2 * PERIOD, 3.4 * PERIOD)


def halves(shoot):
    """Each half carries 1 uA for 40 ns of its own edge, and shoot uA for 4 ns of the other's."""
    phase = TIME % PERIOD
    i_p = np.where((phase >= 0.1e-6) & (phase < 0.14e-6), 1e-6, 0.0)
    i_n = np.where((phase >= 0.6e-6) & (phase < 0.64e-6), 1e-6, 0.0)
    i_n = i_n + np.where((phase >= 0.1e-6) & (phase < 0.104e-6), shoot * 1e-6, 0.0)
    i_p = i_p + np.where((phase >= 0.6e-6) & (phase < 0.604e-6), shoot * 1e-6, 0.0)
    return i_p, i_n


def test_known_crowbar():
    # 4 fC of crowbar per edge against 40 fC switched (plus the crowbar itself)
    value = worst_crowbar_pct(TIME, [halves(1.0)], VDD, CLK, WINDOW)
    assert value == pytest.approx(100 * 4 / 44, rel=0.02)


def test_no_crowbar():
    assert worst_crowbar_pct(TIME, [halves(0.0)], VDD, CLK, WINDOW) == pytest.approx(0, abs=1e-9)


def test_worst_in_either_order():
    low, high = halves(0.5), halves(1.0)
    first = worst_crowbar_pct(TIME, [high, low], VDD, CLK, WINDOW)
    last = worst_crowbar_pct(TIME, [low, high], VDD, CLK, WINDOW)
    assert first == pytest.approx(last)
    assert first == pytest.approx(100 * 4 / 44, rel=0.02)


def test_dead_inverter_fails():
    zero = np.zeros_like(TIME)
    with pytest.raises(WaveError):
        worst_crowbar_pct(TIME, [(zero, zero)], VDD, CLK, WINDOW)
