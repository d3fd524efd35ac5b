import numpy as np
import pytest

from lsp.kick import kick_mv, line_capacitance, ripple_mv
from lsp.wave import WaveError

T = np.linspace(0, 4e-6, 4001)
WINDOW = (1e-6, 3e-6)


def test_ripple_known_answer():
    line = 0.25 + 0.002 * np.sin(2 * np.pi * 1e6 * T)
    line[T < 1e-6] += 0.05
    assert ripple_mv(T, line, WINDOW) == pytest.approx(4.0, rel=1e-3)


def test_kick_known_answer():
    c_gs = np.where(T % 1e-6 < 0.5e-6, 40e-15, 10e-15)
    node = np.where(T % 1e-6 < 0.5e-6, 0.0, 0.6)
    assert kick_mv(T, c_gs, node, 2e-12, WINDOW) == pytest.approx(40e-15 * 0.6 / 2e-12 * 1e3, rel=1e-9)


def test_line_capacitance_sums_gates_and_fixed():
    gates = [np.full(T.size, 100e-15), np.full(T.size, 50e-15)]
    assert line_capacitance(T, gates, 5e-15, WINDOW) == pytest.approx(155e-15)


def test_garbled_inputs_fail():
    with pytest.raises(WaveError):
        ripple_mv(T, np.ones(10), WINDOW)
    with pytest.raises(WaveError):
        ripple_mv(T, np.ones_like(T), (5e-6, 6e-6))
    with pytest.raises(WaveError):
        kick_mv(T, -np.ones_like(T), np.ones_like(T), 1e-12, WINDOW)
    with pytest.raises(WaveError):
        kick_mv(T, np.ones_like(T), np.ones_like(T), 0.0, WINDOW)
    with pytest.raises(WaveError):
        line_capacitance(T, [], 5e-15, WINDOW)
    bad = np.ones_like(T)
    bad[2000] = np.nan
    with pytest.raises(WaveError):
        ripple_mv(T, bad, WINDOW)
