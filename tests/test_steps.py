from pathlib import Path

import numpy as np
import pytest

from lsp.steps import Timeline, figures, problems, timeline_from_deck
from lsp.wave import Waves, WaveError

VDD = 1.2
TIME = np.arange(0, 78e-6 + 1e-9, 2e-9)
TIMELINE = Timeline(supply_ready=0.9e-6,
                    changes=(("low", 8e-6), ("high", 20e-6), ("back", 26e-6), ("run", 38e-6),
                             ("trim0", 44e-6), ("trim32", 54e-6)),
                    stop=60e-6, start=70e-6, end=78e-6)

# running period from each time on
PERIODS = ((0, 1e-6), (8e-6, 2e-6), (20e-6, 0.5e-6), (26e-6, 2e-6), (38e-6, 1e-6),
           (44e-6, 1.6e-6), (54e-6, 1e-6), (70e-6, 1e-6))


def period_at(time):
    return [period for start, period in PERIODS if start <= time][-1]


def ring(spans, swap_at=None, drop_at=None):
    """(phase, start, end) of ideal pulses over each (first, last) span, slots of period / 8."""
    rows = []
    for first, last in spans:
        time, phase = first, 1
        while time < last:
            slot = period_at(time) / 8
            if drop_at is None or not time <= drop_at < time + slot:
                rows.append([phase, time + 0.14 * slot, time + slot])
            time += slot
            phase = (phase + 1) % 4
    if swap_at is not None:
        index = min(range(len(rows)), key=lambda row: abs(rows[row][1] - swap_at))
        rows[index][0], rows[index + 1][0] = rows[index + 1][0], rows[index][0]
    return rows


def waves(rows, spans, extra=()):
    phases = np.zeros((4, TIME.size))
    clk = np.zeros(TIME.size)
    for phase, start, end in list(rows) + list(extra):
        phases[phase][(TIME >= start) & (TIME < end)] = VDD

    # clk starts low in each span and toggles at every ph0 end
    for first, last in spans:
        toggles = sorted(end for phase, start, end in rows if phase == 0 and first <= start < last)
        for index, time in enumerate(toggles):
            clk[TIME >= time] = VDD if index % 2 == 0 else 0.0
        if last < TIME[-1]:
            clk[TIME >= last] = 0.0
    names = ["time", "v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(clk)"]
    return Waves(names, np.column_stack([TIME, *phases, clk]))


CLEAN = [(1.1e-6, 60e-6), (71e-6, 78e-6)]


def test_clean_run_has_no_errors_and_reads_each_frequency():
    result, found = figures(waves(ring(CLEAN), CLEAN), VDD, TIMELINE)
    assert found == []
    assert result["order_errors"] == 0
    assert result["f_power_up_khz"] == pytest.approx(1000, rel=1e-3)
    assert result["f_low_khz"] == pytest.approx(500, rel=1e-3)
    assert result["f_high_khz"] == pytest.approx(2000, rel=1e-3)
    assert result["f_trim0_khz"] == pytest.approx(625, rel=1e-3)


def test_start_from_enable_is_read_unrounded():
    result, _ = figures(waves(ring(CLEAN), CLEAN), VDD, TIMELINE)
    # the run opens with ph1, so clk first rises at the end of the fourth slot
    first = 71e-6 + 4 * 1e-6 / 8
    assert result["start_periods"] == pytest.approx((first - 70e-6) / 1e-6, abs=0.01)
    late = [(1.1e-6, 60e-6), (72.25e-6, 78e-6)]
    result, _ = figures(waves(ring(late), late), VDD, TIMELINE)
    assert result["start_periods"] == pytest.approx(2.25 + 0.5, abs=0.01)


def test_no_restart_gives_no_start_and_counts_errors():
    result, found = figures(waves(ring([(1.1e-6, 60e-6)]), [(1.1e-6, 60e-6)]), VDD, TIMELINE)
    assert "start_periods" not in result
    assert result["order_errors"] >= 1
    assert any("restart" in line for line in found)


def test_missing_pulse_in_a_steady_window_counts():
    found, _ = problems(waves(ring(CLEAN, drop_at=24.1e-6), CLEAN), VDD, TIMELINE)
    assert len(found) >= 1


def test_swapped_phases_across_a_change_count():
    # just after IREF falls back, before the steady window of that segment
    found, _ = problems(waves(ring(CLEAN, swap_at=26.3e-6), CLEAN), VDD, TIMELINE)
    assert any("follows" in line for line in found)


def test_overlap_at_a_change_counts():
    extra = [(2, 20.05e-6, 20.3e-6)]
    found, _ = problems(waves(ring(CLEAN), CLEAN, extra), VDD, TIMELINE)
    assert any("overlap" in line for line in found)


def test_pulse_with_enable_low_counts():
    extra = [(1, 65e-6, 65.05e-6)]
    found, _ = problems(waves(ring(CLEAN), CLEAN, extra), VDD, TIMELINE)
    assert any("EN low" in line for line in found)


def test_missing_clock_fails():
    clean = waves(ring(CLEAN), CLEAN)
    names = [name for name in clean.names if name != "v(clk)"]
    broken = Waves(names, np.column_stack([clean[name] for name in names]))
    with pytest.raises(WaveError):
        figures(broken, VDD, TIMELINE)


def test_record_cut_short_fails():
    clean = waves(ring(CLEAN), CLEAN)
    keep = clean.time < 70e-6
    short = Waves(clean.names, np.column_stack([clean[name][keep] for name in clean.names]))
    with pytest.raises(WaveError, match="ends"):
        figures(short, VDD, TIMELINE)


DECK = Path(__file__).resolve().parents[1] / "benches" / "steps.sp"


def test_timeline_is_read_from_the_deck():
    timeline = timeline_from_deck(DECK.read_text())
    assert dict(timeline.changes)["high"] == pytest.approx(108e-6)
    assert timeline.stop == pytest.approx(229e-6)
    assert timeline.start == pytest.approx(251e-6)
    assert timeline.end == pytest.approx(259e-6)


def test_deck_without_a_time_or_out_of_order_fails():
    text = DECK.read_text()
    with pytest.raises(WaveError, match="t_stop"):
        timeline_from_deck(text.replace("t_stop=", "t_halt="))
    with pytest.raises(WaveError, match="rise"):
        timeline_from_deck(text.replace("t_start=251", "t_start=201"))
