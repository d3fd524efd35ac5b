import numpy as np
import pytest

from lsp.steps import Timeline, figures, problems
from lsp.wave import WaveError

VDD = 1.2
TIME = np.arange(0, 32e-6 + 1e-9, 2e-9)


def ring(spans):
    """(phase, start, end) of ideal pulses, PH0 first in every span, over whole periods.

    Each span is (first, periods, period); a pulse takes 86% of its slot of period / 8.
    """
    rows = []
    for first, count, period in spans:
        slot = period / 8
        for index in range(8 * count):
            begin = first + index * slot
            rows.append([index % 4, begin + 0.14 * slot, begin + slot])
    return rows


def waves(rows, spans):
    phases = np.zeros((4, TIME.size))
    for phase, start, end in rows:
        phases[phase][(TIME >= start) & (TIME < end)] = VDD

    # clk starts low in each span and toggles at every ph0 end
    clk = np.zeros(TIME.size)
    for first, count, period in spans:
        last = first + count * period
        ends = sorted(end for phase, start, end in rows if phase == 0 and first <= start < last)
        for index, time in enumerate(ends):
            clk[(TIME >= time) & (TIME < last + period)] = VDD if index % 2 == 0 else 0.0
    return TIME, list(phases), clk


# 1 MHz from EN at 1 us, 2 MHz after a step at 6 us, stopped at 10 us, started again at 20 us
SPANS = [(1e-6, 5, 1e-6), (6e-6, 8, 0.5e-6), (20e-6, 10, 1e-6)]
TIMELINE = Timeline(steady=(("before", 2.125e-6, 5.125e-6), ("restart", 26.125e-6, 29.125e-6)),
                    enables=((1e-6, 10e-6), (20e-6, None)), start=20e-6, end=30e-6)


def test_clean_run_has_no_errors_and_reads_each_window():
    result, found = figures(*waves(ring(SPANS), SPANS), VDD, TIMELINE)
    assert found == []
    assert result["order_errors"] == 0
    assert result["f_before_khz"] == pytest.approx(1000, rel=1e-3)
    assert result["f_restart_khz"] == pytest.approx(1000, rel=1e-3)


def test_window_frequency_is_not_off_by_two():
    spans = [(1e-6, 5, 2e-6), (20e-6, 6, 2e-6)]
    timeline = Timeline(steady=(("before", 3.25e-6, 9.25e-6),), enables=((1e-6, 11e-6), (20e-6, None)),
                        start=20e-6, end=32e-6)
    result, _ = figures(*waves(ring(spans), spans), VDD, timeline)
    assert result["f_before_khz"] == pytest.approx(500, rel=1e-3)


def test_start_is_read_from_the_en_rise_unrounded():
    result, _ = figures(*waves(ring(SPANS), SPANS), VDD, TIMELINE)
    # clk first rises at the end of PH0, one slot after the run starts
    assert result["start_periods"] == pytest.approx(0.125, abs=0.005)
    late = SPANS[:2] + [(22e-6, 8, 1e-6)]
    result, _ = figures(*waves(ring(late), late), VDD, TIMELINE)
    assert result["start_periods"] == pytest.approx(2.125, abs=0.005)


def test_no_restart_gives_no_start_and_counts_errors():
    spans = SPANS[:2]
    result, found = figures(*waves(ring(spans), spans), VDD, TIMELINE)
    assert "start_periods" not in result
    assert result["order_errors"] >= 1


def test_overlap_across_a_step_counts():
    rows = ring(SPANS) + [[2, 6.02e-6, 6.2e-6]]
    found = problems(*waves(rows, SPANS), VDD, TIMELINE)
    assert any("overlap" in line for line in found)


def test_swapped_phases_count_anywhere():
    rows = ring(SPANS)
    index = next(i for i, row in enumerate(rows) if row[1] > 7e-6)
    rows[index][0], rows[index + 1][0] = rows[index + 1][0], rows[index][0]
    found = problems(*waves(rows, SPANS), VDD, TIMELINE)
    assert sum("follows" in line for line in found) >= 2


def test_missing_pulse_in_a_steady_window_counts():
    rows = [row for row in ring(SPANS) if not 3.0e-6 <= row[1] < 3.125e-6]
    found = problems(*waves(rows, SPANS), VDD, TIMELINE)
    assert any("missing" in line for line in found)


def test_pulse_with_enable_low_counts_after_the_wave_in_flight():
    rows = ring(SPANS) + [[0, 15e-6, 15.05e-6]]
    found = problems(*waves(rows, SPANS), VDD, TIMELINE)
    assert any("EN low" in line for line in found)
    late = Timeline(steady=TIMELINE.steady, enables=((1e-6, 9.5e-6), (20e-6, None)), start=20e-6, end=30e-6)
    found = problems(*waves(ring(SPANS), SPANS), VDD, late)
    assert not any("EN low" in line for line in found)


def test_a_run_that_never_settled_counts():
    timeline = Timeline(steady=TIMELINE.steady, enables=TIMELINE.enables, start=20e-6, end=30e-6,
                        unsettled=("restart",))
    found = problems(*waves(ring(SPANS), SPANS), VDD, timeline)
    assert found == ["restart: the periods never agreed"]


def test_record_cut_short_or_garbled_fails():
    t, phases, clk = waves(ring(SPANS), SPANS)
    keep = t < 25e-6
    with pytest.raises(WaveError, match="ends"):
        figures(t[keep], [y[keep] for y in phases], clk[keep], VDD, TIMELINE)
    bad = clk.copy()
    bad[100] = np.nan
    with pytest.raises(WaveError):
        figures(t, phases, bad, VDD, TIMELINE)
    with pytest.raises(WaveError):
        figures(t, [np.zeros_like(t)] * 4, clk, VDD, TIMELINE)


@pytest.mark.parametrize("bad", [
    dict(steady=(("before", 5e-6, 2e-6),), enables=((1e-6, 10e-6), (20e-6, None)), start=20e-6, end=30e-6),
    dict(steady=(), enables=((10e-6, 1e-6), (20e-6, None)), start=20e-6, end=30e-6),
    dict(steady=(), enables=((1e-6, 10e-6), (20e-6, None)), start=21e-6, end=30e-6),
    dict(steady=(), enables=((1e-6, 10e-6), (20e-6, None)), start=20e-6, end=19e-6),
])
def test_garbled_timeline_fails(bad):
    with pytest.raises(WaveError):
        Timeline(**bad)
