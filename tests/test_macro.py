import numpy as np
import pytest

from lsp.macro import Timeline, figures
from lsp.wave import Waves, WaveError

VDD = 1.2
PERIOD = 1e-6
SLOT = PERIOD / 8
TIMELINE = Timeline(supply_ready=0.9e-6, stops=(7.31e-6, 15.87e-6), restart=9.31e-6,
                    pulse=18.0e-6, end=20.5e-6)
TIME = np.arange(0, 20.5e-6, 1e-9)


def synthetic(runs, extra=(), width=0.8 * SLOT):
    """Ideal phases for runs of (first edge, whole periods), with extra (phase, start, end) pulses."""
    phases = np.zeros((4, TIME.size))
    clk = np.zeros(TIME.size)
    for first, count in runs:
        for wave in range(2 * count):
            for cell in range(4):
                start = first + (4 * wave + cell) * SLOT
                phases[cell][(TIME >= start) & (TIME < start + width)] = VDD
            edge = first + 4 * wave * SLOT + width
            if wave % 2 == 0:
                clk[(TIME >= edge) & (TIME < edge + PERIOD / 2)] = VDD
    for phase, start, end in extra:
        phases[phase][(TIME >= start) & (TIME < end)] = VDD
    supply = -np.full(TIME.size, 1e-6)
    names = ["time", "v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(clk)", "i(vdd)"]
    return Waves(names, np.column_stack([TIME, *phases, clk, supply]))


CLEAN = [(1.2e-6, 6), (9.36e-6, 7), (18.05e-6, 1)]


def test_clean_run():
    result = figures(synthetic(CLEAN), VDD, TIMELINE)
    assert result["order_errors"] == 0
    assert result["power_uw"] == pytest.approx(1.2, rel=1e-3)
    assert result["f_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert result["start_pu_periods"] == pytest.approx((1.2e-6 + 0.8 * SLOT - 0.9e-6) / PERIOD, abs=0.01)
    assert result["start_en_periods"] == pytest.approx((9.36e-6 + 0.8 * SLOT - 9.31e-6) / PERIOD, abs=0.01)


def test_late_start_reads_unrounded():
    late = [(1.2e-6, 6), (12.46e-6, 4), (18.05e-6, 1)]
    result = figures(synthetic(late), VDD, TIMELINE)
    assert result["start_en_periods"] == pytest.approx(3.25, abs=0.01)


def test_pulse_while_stopped_counts():
    result = figures(synthetic(CLEAN, extra=[(2, 8.8e-6, 8.85e-6)]), VDD, TIMELINE)
    assert result["order_errors"] == 1


def test_enable_pulse_must_give_one_period():
    twice = [(1.2e-6, 6), (9.36e-6, 7), (18.05e-6, 2)]
    assert figures(synthetic(twice), VDD, TIMELINE)["order_errors"] == 8
    none = [(1.2e-6, 6), (9.36e-6, 7)]
    assert figures(synthetic(none), VDD, TIMELINE)["order_errors"] == 8


def test_cut_pulse_at_stop_counts():
    cut = synthetic(CLEAN, extra=[(1, 7.4e-6, 7.41e-6)])
    assert figures(cut, VDD, TIMELINE)["order_errors"] >= 1


def test_no_pulses_gives_no_figures():
    assert figures(synthetic([]), VDD, TIMELINE) == {}


def test_missing_vector_fails():
    waves = synthetic(CLEAN)
    broken = Waves(["time", "v(ph0)", "v(ph1)", "v(ph2)", "v(clk)", "i(vdd)"],
                   np.column_stack([waves.time, waves["ph0"], waves["ph1"], waves["ph2"],
                                    waves["clk"], waves["i(vdd)"]]))
    with pytest.raises(KeyError):
        figures(broken, VDD, TIMELINE)


def test_quiet_after_stop():
    from lsp.macro import quiet_pulses
    waves = synthetic([(1.2e-6, 3)])
    assert quiet_pulses(waves, VDD, stop=4.31e-6, settle=2e-6) == 0
    noisy = synthetic([(1.2e-6, 3)], extra=[(1, 12e-6, 12.05e-6), (3, 15e-6, 15.05e-6)])
    assert quiet_pulses(noisy, VDD, stop=4.31e-6, settle=2e-6) == 2


def test_quiet_needs_a_run_before_the_stop():
    from lsp.macro import quiet_pulses
    assert quiet_pulses(synthetic([(9.0e-6, 2)]), VDD, stop=4.31e-6, settle=2e-6) is None


def test_order_at_end_at_any_frequency():
    from lsp.macro import order_at_end
    errors, f = order_at_end(synthetic([(1.2e-6, 8)]), VDD)
    assert errors == 0
    assert f == pytest.approx(1e6, rel=1e-3)


def test_order_at_end_counts_an_overlap_in_the_last_periods():
    from lsp.macro import order_at_end
    overlap = (2, 1.2e-6 + 14 * PERIOD / 8 * 4 + 1.5 * SLOT, 1.2e-6 + 14 * PERIOD / 8 * 4 + 1.7 * SLOT)
    clean, _ = order_at_end(synthetic([(1.2e-6, 8)]), VDD)
    errors, _ = order_at_end(synthetic([(1.2e-6, 8)], extra=[overlap]), VDD)
    assert clean == 0
    assert errors >= 1


def test_order_at_end_with_too_few_edges():
    from lsp.macro import order_at_end
    assert order_at_end(synthetic([(1.2e-6, 1)]), VDD) == (None, None)


REARM = Timeline(supply_ready=0.9e-6, stops=(7.31e-6, 15.87e-6), restart=9.31e-6,
                 pulse=16.6e-6, end=20.5e-6, late_pulse=19.5e-6)
REARM_CLEAN = [(1.2e-6, 6), (9.36e-6, 7), (16.65e-6, 1)]


def test_rearmed_timeline_clean():
    result = figures(synthetic(REARM_CLEAN), VDD, REARM)
    assert result["order_errors"] == 0


def test_pulse_after_rearm_counts():
    stray = synthetic(REARM_CLEAN, extra=[(0, 19.6e-6, 19.7e-6), (1, 19.75e-6, 19.85e-6)])
    assert figures(stray, VDD, REARM)["order_errors"] == 2


def test_ramp_start_known_answer():
    from lsp.macro import ramp_figures
    overlaps, start = ramp_figures(synthetic([(2.45e-6, 12)]), VDD, supply_ready=1.2e-6, end=15e-6)
    assert overlaps == 0
    assert start == pytest.approx((2.45e-6 + 0.8 * SLOT - 1.2e-6) / PERIOD, abs=0.01)


def test_ramp_overlap_counts():
    from lsp.macro import ramp_figures
    overlap = (1, 3.0e-6 + 0.1 * SLOT, 3.0e-6 + 0.6 * SLOT)
    overlaps, _ = ramp_figures(synthetic([(3.0e-6, 10)], extra=[overlap]), VDD, 1.2e-6, 15e-6)
    assert overlaps == 1


def test_ramp_without_steady_period():
    from lsp.macro import ramp_figures
    _, start = ramp_figures(synthetic([]), VDD, 1.2e-6, 15e-6)
    assert start is None


def test_worst_start_either_order():
    from lsp.macro import worst_start
    assert worst_start(1.4, 2.6) == 2.6
    assert worst_start(2.6, 1.4) == 2.6
    assert worst_start(1.4, None) is None
    assert worst_start(None, 1.4) is None
    assert worst_start() is None


def test_event_time_known_answer():
    from lsp.macro import event_time
    waves = synthetic(CLEAN)
    assert event_time(waves, "ph1", VDD, 1.0e-6) == pytest.approx(1.2e-6 + SLOT, abs=2e-9)
    assert event_time(waves, "ph1", VDD, 1.0e-6, rising=False) == pytest.approx(1.2e-6 + 1.8 * SLOT, abs=2e-9)
    assert event_time(waves, "ph1", VDD, 25e-6) is None


def test_event_time_missing_vector_fails():
    from lsp.macro import event_time
    with pytest.raises(KeyError):
        event_time(synthetic(CLEAN), "xdut.run", VDD, 0.0)
