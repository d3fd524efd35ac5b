import numpy as np
import pytest

from lsp.measure import pulses
from lsp.ring import phases_from_taps, ring_figures
from lsp.wave import Waves, WaveError

VDD = 1.2
SLOT = 125e-9
READY = 2e-6
TIME = np.arange(0, 14e-6, 1e-9)


def square(edges, rise=0.5e-9):
    """A wave that toggles at each of edges, starting low, with linear edges."""
    y = np.zeros(TIME.size)
    level = 0.0
    for edge in edges:
        level = VDD - level
        ramp = np.clip((TIME - edge) / rise + 0.5, 0, 1)
        y = np.where(TIME >= edge - rise / 2, (VDD - level) + (2 * level - VDD) * ramp, y)
    return y


def ring_waves(width=0.8 * SLOT, slot=SLOT, order=(0, 1, 2, 3)):
    """Cell k's tap moves at slot k of each wave and its regenerated output width later."""
    columns = {}
    waves = int((TIME[-1] - READY) / (4 * slot)) - 1
    for position, cell in enumerate(order):
        taps = [READY + (4 * wave + position) * slot for wave in range(waves)]
        columns[f"v(a{cell})"] = square(taps)
        columns[f"v(r{cell})"] = square([edge + width for edge in taps])
    names = ["time"] + [f"v(a{cell})" for cell in range(4)] + [f"v(r{cell})" for cell in range(4)]
    return Waves(names, np.column_stack([TIME] + [columns[name] for name in names[1:]]))


def test_phases_start_at_the_tap_and_end_at_the_regenerated_edge():
    waves = ring_waves()
    taps = [waves[f"a{cell}"] for cell in range(4)]
    regenerated = [waves[f"r{cell}"] for cell in range(4)]
    t, phases = phases_from_taps(waves.time, taps, regenerated, VDD)
    found = pulses(t, phases[2], VDD)
    assert found[0][0] == pytest.approx(READY + 2 * SLOT, abs=1e-12)
    assert found[0][1] - found[0][0] == pytest.approx(0.8 * SLOT, abs=1e-12)
    # one pulse on each wave, two a period
    assert found[1][0] - found[0][0] == pytest.approx(4 * SLOT, abs=1e-12)


def test_clean_ring_has_no_errors_and_its_frequency():
    result = ring_figures(ring_waves(), VDD, READY)
    assert result["order_errors"] == 0
    assert result["f_mhz"] == pytest.approx(1e-6 / (8 * SLOT), rel=1e-3)


def test_half_slot_ring_reads_twice_the_frequency():
    result = ring_figures(ring_waves(width=0.4 * SLOT, slot=SLOT / 2), VDD, READY)
    assert result["f_mhz"] == pytest.approx(2.0, rel=1e-3)


def test_late_regenerated_edge_overlaps_the_next_phase():
    assert ring_figures(ring_waves(width=1.2 * SLOT), VDD, READY)["order_errors"] > 0


def test_swapped_cells_are_out_of_order():
    assert ring_figures(ring_waves(order=(0, 2, 1, 3)), VDD, READY)["order_errors"] > 0


def test_no_pulse_after_release_gives_no_figure():
    flat = Waves(["time"] + [f"v({name}{cell})" for name in "ar" for cell in range(4)],
                 np.column_stack([TIME] + [np.zeros(TIME.size)] * 8))
    assert ring_figures(flat, VDD, READY) == {}


def test_garbled_inputs_fail():
    waves = ring_waves()
    taps = [waves[f"a{cell}"] for cell in range(4)]
    regenerated = [waves[f"r{cell}"] for cell in range(3)]
    with pytest.raises(WaveError):
        phases_from_taps(waves.time, taps, regenerated, VDD)
    with pytest.raises(WaveError):
        phases_from_taps(waves.time, taps, [y[:-1] for y in taps], VDD)
    with pytest.raises(WaveError):
        phases_from_taps(waves.time, taps, taps, -1.0)
    missing = Waves(["time", "v(a0)"], np.column_stack([TIME, taps[0]]))
    with pytest.raises(WaveError):
        ring_figures(missing, VDD, READY)


def test_run_too_short_for_its_window_fails():
    with pytest.raises(WaveError):
        ring_figures(ring_waves(), VDD, READY, settle_periods=20)
