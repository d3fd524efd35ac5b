import numpy as np
import pytest

from lsp import measure
from lsp.measure import (asymmetry_pct, crowbar_pct, energy_per_period, frequency, gap_ns, order_errors,
                         order_problems, overlaps, periods, power_uw, start_periods, steady_periods)
from lsp.wave import WaveError

US = 1e-6
NS = 1e-9
VDD = 1.2
SLOT = 125 * NS


def steady(ring, draw, start=0.5 * US, count=4, t_end=None, edit=None):
    pulses, clk = ring(count, start=start)
    if edit:
        edit(pulses, clk)
    return draw(pulses, clk, t_end or start + (count + 0.5) * US)


def find(pulses, phase, near):
    return next(p for p in pulses if p[0] == phase and abs(p[1] - near) < SLOT / 2)


# overlaps

def test_clean_ring(ring, draw):
    t, phases, clk = steady(ring, draw)
    assert overlaps(t, phases, VDD) == []
    assert order_errors(t, phases, clk, VDD, [(0.6 * US, 4.4 * US)]) == 0
    assert gap_ns(t, phases, VDD, None) == pytest.approx(17.5, abs=1e-6)
    assert asymmetry_pct(t, phases, VDD, None) == pytest.approx(0, abs=1e-6)


def test_overlap_is_found_and_timed(ring, draw):
    def early(pulses, clk):
        find(pulses, 1, 2.5 * US + 0.14 * SLOT)[1] = 2.5 * US - 5 * NS

    t, phases, clk = steady(ring, draw, edit=early)
    (start, end), = overlaps(t, phases, VDD)
    assert start == pytest.approx(2.495 * US, abs=1e-12)
    assert end - start == pytest.approx(5 * NS, abs=1e-12)
    assert gap_ns(t, phases, VDD, None) == pytest.approx(-5, abs=1e-6)
    assert order_errors(t, phases, clk, VDD, []) == 1
    assert order_errors(t, phases, clk, VDD, [(0.6 * US, 4.4 * US)]) == 1


def test_three_phases_at_once_count_once(draw):
    t, phases, _ = draw([[0, 0, 100 * NS], [1, 50 * NS, 150 * NS], [2, 60 * NS, 70 * NS]], [], 300 * NS)
    found = overlaps(t, phases, VDD)
    assert np.array(found) == pytest.approx(np.array([[50 * NS, 100 * NS]]), abs=1e-12)


def test_overlap_cut_by_record_start_counts(draw):
    t, phases, _ = draw([[0, -50 * NS, 40 * NS], [3, -20 * NS, 10 * NS], [1, 60 * NS, 90 * NS]], [], 200 * NS)
    assert np.array(overlaps(t, phases, VDD)) == pytest.approx(np.array([[0, 10 * NS]]), abs=1e-12)


def test_small_gap_is_not_an_overlap(draw):
    t, phases, _ = draw([[0, 10 * NS, 100 * NS], [1, 100.1 * NS, 150 * NS]], [], 200 * NS)
    assert overlaps(t, phases, VDD) == []
    assert gap_ns(t, phases, VDD, None) == pytest.approx(0.1, abs=1e-6)


# periods and start-up

def test_periods_use_rising_edges(ring, draw):
    t, _, clk = steady(ring, draw)
    edges, lengths = periods(t, clk, VDD)
    assert edges == pytest.approx(np.arange(5) * US + 0.5 * US)
    assert lengths == pytest.approx([US] * 4)


@pytest.mark.parametrize("start", [3.1, 3.9])
def test_start_is_not_rounded(ring, draw, start):
    t, phases, clk = steady(ring, draw, start=start * US, count=5)
    assert start_periods(t, phases, clk, VDD, 0.0, t[-1]) == pytest.approx(start, abs=0.05)


def test_start_skips_a_long_first_period(ring, draw):
    pulses, clk = ring(4, start=1.8 * US)
    clk = [[0.5 * US, 1], [1.1 * US, 0]] + clk
    pulses += [[1, 0.7 * US, 0.8 * US], [2, 0.9 * US, 1.0 * US]]
    t, phases, clk = draw(pulses, clk, 6 * US)
    found = steady_periods(t, phases, clk, VDD, (0.0, t[-1]))
    assert "length" in found[0].problem
    assert start_periods(t, phases, clk, VDD, 0.0, t[-1]) == pytest.approx(1.8, abs=1e-6)


def test_start_follows_a_late_fault(ring, draw):
    def drop(pulses, clk):
        pulses.remove(find(pulses, 2, 2.2 * US + SLOT * 1.14))

    t, phases, clk = steady(ring, draw, start=0.2 * US, count=6, edit=drop)
    assert start_periods(t, phases, clk, VDD, 0.0, t[-1]) == pytest.approx(3.2, abs=1e-6)


@pytest.mark.parametrize("stretch, expected", [(1.05, 2.05), (1.02, 0.0)])
def test_period_length_tolerance(ring, draw, stretch, expected):
    pulses, clk = ring([US, stretch * US, US, US, US])
    t, phases, clk = draw(pulses, clk, 5.5 * US)
    assert start_periods(t, phases, clk, VDD, 0.0, t[-1]) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("gap, expected", [(1.5 * NS, None), (2.5 * NS, 0.3)])
def test_steady_needs_two_ns_gap(ring, draw, gap, expected):
    pulses, clk = ring(4, start=0.3 * US, gap_fraction=gap / SLOT)
    t, phases, clk = draw(pulses, clk, 4.5 * US)
    assert start_periods(t, phases, clk, VDD, 0.0, t[-1]) == pytest.approx(expected, abs=1e-6)


def test_clock_lagging_phase_zero_is_steady(ring, draw):
    pulses, clk = ring(4, start=0.3 * US)
    clk = [[time + 3 * NS, level] for time, level in clk]
    t, phases, clk = draw(pulses, clk, 4.5 * US)
    assert start_periods(t, phases, clk, VDD, 0.0, t[-1]) == pytest.approx(0.303, abs=1e-6)
    assert order_errors(t, phases, clk, VDD, [(0.4 * US, 4.2 * US)]) == 0


def test_no_steady_period_gives_none(ring, draw):
    t = np.linspace(0, 5 * US, 11)
    flat = [np.zeros_like(t)] * 4
    assert start_periods(t, flat, np.zeros_like(t), VDD, 0.0, 5 * US) is None

    def swap_last(pulses, clk):
        first, second = find(pulses, 1, 3.5 * US + 0.14 * SLOT), find(pulses, 2, 3.5 * US + 1.14 * SLOT)
        first[0], second[0] = 2, 1

    t, phases, clk = steady(ring, draw, edit=swap_last)
    assert "follows" in steady_periods(t, phases, clk, VDD)[-1].problem
    assert start_periods(t, phases, clk, VDD, 0.0, t[-1]) is None


# order errors

WINDOW = [(0.6 * US, 4.4 * US)]


def test_missing_pulse_is_one_error(ring, draw):
    t, phases, clk = steady(ring, draw, edit=lambda p, c: p.remove(find(p, 2, 2.5 * US + 1.14 * SLOT)))
    assert order_errors(t, phases, clk, VDD, WINDOW) == 1


def test_missing_phase_zero_also_strands_clk(ring, draw):
    t, phases, clk = steady(ring, draw, edit=lambda p, c: p.remove(find(p, 0, 2.5 * US + 3.14 * SLOT)))
    problems = order_problems(t, phases, clk, VDD, WINDOW)
    assert len(problems) == 2
    assert any("without a PH0 pulse end" in problem for problem in problems)


def test_extra_pulse_in_a_gap_is_one_error(ring, draw):
    t, phases, clk = steady(ring, draw, edit=lambda p, c: p.append([3, 2.5 * US + 2 * SLOT + 5 * NS,
                                                                     2.5 * US + 2 * SLOT + 12 * NS]))
    problems = order_problems(t, phases, clk, VDD, WINDOW)
    assert len(problems) == 1
    assert "extra PH3" in problems[0]


def test_swapped_pair_is_two_errors(ring, draw):
    def swap(pulses, clk):
        first, second = find(pulses, 1, 2.5 * US + 0.14 * SLOT), find(pulses, 2, 2.5 * US + 1.14 * SLOT)
        first[0], second[0] = 2, 1

    t, phases, clk = steady(ring, draw, edit=swap)
    assert order_errors(t, phases, clk, VDD, WINDOW) == 2


def test_stopped_ring_counts_every_missing_slot(ring, draw):
    t, phases, clk = steady(ring, draw, t_end=8 * US)
    assert order_errors(t, phases, clk, VDD, [(0.6 * US, 4.5 * US + 16.5 * SLOT)]) == 16


def test_dead_clock_fails_every_phase_zero(ring, draw):
    pulses, _ = ring(4, start=0.5 * US)
    t, phases, clk = draw(pulses, [], 5 * US)
    assert order_errors(t, phases, clk, VDD, WINDOW) == 7


def test_windows_add_up(ring, draw):
    def faults(pulses, clk):
        pulses.remove(find(pulses, 2, 1.5 * US + 1.14 * SLOT))
        pulses.remove(find(pulses, 3, 3.5 * US + 2.14 * SLOT))
        find(pulses, 1, 4.5 * US - 7.86 * SLOT)[1] = 3.5 * US - 2 * NS

    t, phases, clk = steady(ring, draw, edit=faults)
    assert order_errors(t, phases, clk, VDD, [(0.6 * US, 2.4 * US)]) == 2
    assert order_errors(t, phases, clk, VDD, [(2.6 * US, 4.4 * US)]) == 2
    assert order_errors(t, phases, clk, VDD, [(0.6 * US, 2.4 * US), (2.6 * US, 4.4 * US)]) == 3


def test_no_pulses_gives_none():
    t = np.linspace(0, 5 * US, 11)
    assert order_errors(t, [np.zeros_like(t)] * 4, np.zeros_like(t), VDD, WINDOW) is None


# asymmetry and gap

def widths_run(pairs):
    pulses, origin = [], 100 * NS
    for phase, widths in pairs:
        for width in widths:
            pulses.append([phase, origin, origin + width])
            origin += 200 * NS
    return pulses, origin + 100 * NS


def test_asymmetry_known_answer(draw):
    for widths in ([100 * NS, 90 * NS], [90 * NS, 100 * NS]):
        pulses, end = widths_run([(1, widths)])
        t, phases, _ = draw(pulses, [], end)
        assert asymmetry_pct(t, phases, VDD, None) == pytest.approx(10, abs=1e-6)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_asymmetry_takes_the_worst(draw, order):
    runs = [(0, [100 * NS, 90 * NS, 90 * NS]), (2, [100 * NS, 96 * NS]), (3, [50 * NS, 49 * NS])]
    if order == "worst last":
        runs = [(3 - phase, widths[::-1]) for phase, widths in runs[::-1]]
    pulses, end = widths_run(runs)
    t, phases, _ = draw(pulses, [], end)
    assert asymmetry_pct(t, phases, VDD, None) == pytest.approx(10, abs=1e-6)


def test_asymmetry_respects_window(draw):
    pulses, end = widths_run([(1, [100 * NS, 90 * NS, 90 * NS])])
    t, phases, _ = draw(pulses, [], end)
    assert asymmetry_pct(t, phases, VDD, (250 * NS, end)) == pytest.approx(0, abs=1e-6)
    assert asymmetry_pct(t, phases, VDD, (450 * NS, end)) is None


@pytest.mark.parametrize("gaps", [[5, 8, 9], [9, 8, 5]])
def test_gap_takes_the_least(draw, gaps):
    pulses, origin = [], 50 * NS
    for index, gap in enumerate(gaps + [10]):
        pulses.append([index % 4, origin, origin + 40 * NS])
        origin += 40 * NS + gap * NS
    t, phases, _ = draw(pulses, [], origin + 50 * NS)
    assert gap_ns(t, phases, VDD, None) == pytest.approx(5, abs=1e-6)


def test_gap_needs_two_pulses(draw):
    t, phases, _ = draw([[0, 10 * NS, 20 * NS]], [], 50 * NS)
    assert gap_ns(t, phases, VDD, None) is None


# energy and power

def supply_run(ring, draw, current, spike=0.0):
    pulses, clk = ring(4, start=0.5 * US)
    spikes = [[4, 0.5 * US + k * US + 300 * NS, 0.5 * US + k * US + 310 * NS] for k in range(4)]
    t, traces, clk = draw(pulses + spikes, clk, 5 * US, phases=5)
    i = np.full_like(t, current) + spike / (10 * NS) * traces[4] / VDD
    return t, clk, i


def test_energy_per_period_known_answer(ring, draw):
    t, clk, i_vdd = supply_run(ring, draw, -1e-6)
    assert energy_per_period(t, [i_vdd], VDD, clk, None) == pytest.approx(1.2e-12, rel=1e-9)
    assert power_uw(t, [i_vdd], VDD, clk, None) == pytest.approx(1.2, rel=1e-9)


def test_energy_sign_convention(ring, draw):
    t, clk, drawn = supply_run(ring, draw, 1e-6)
    assert energy_per_period(t, [drawn], VDD, clk, None, sign=1) == pytest.approx(1.2e-12, rel=1e-9)
    with pytest.raises(WaveError, match="sign"):
        energy_per_period(t, [drawn], VDD, clk, None)


def test_energy_adds_sources_with_own_signs(ring, draw):
    t, clk, i_vdd = supply_run(ring, draw, -1e-6)
    i_ref = np.full_like(t, 0.1e-6)
    energy = energy_per_period(t, [i_vdd, i_ref], VDD, clk, None, sign=[-1, 1])
    assert energy == pytest.approx(1.32e-12, rel=1e-9)


def test_energy_uses_whole_periods_only(ring, draw):
    t, clk, i_vdd = supply_run(ring, draw, 0.0, spike=-50e-15)
    window = (0.9 * US, 4.2 * US)
    assert energy_per_period(t, [i_vdd], VDD, clk, window) == pytest.approx(60e-15, rel=1e-6)
    assert power_uw(t, [i_vdd], VDD, clk, window) == pytest.approx(0.06, rel=1e-6)
    assert energy_per_period(t, [i_vdd], VDD, clk, (0.9 * US, 1.6 * US)) is None


# crowbar

def crowbar_run(ring, draw, overlap=1e-6):
    _, clk = ring(4, start=0.5 * US)
    starts = [0.5 * US + k * US for k in range(4)]
    charge = [[0, s + 100 * NS, s + 120 * NS] for s in starts]
    discharge = [[1, s + 600 * NS, s + 620 * NS] for s in starts]
    crowbar = [[2, s + 102 * NS, s + 118 * NS] for s in starts]
    t, (i_p, i_n, inner), clk = draw(charge + discharge + crowbar, clk, 5 * US, vdd=10e-6, phases=3)
    return t, clk * VDD / 10e-6, i_p, i_n + inner * overlap / 10e-6


def test_crowbar_known_answer(ring, draw):
    t, clk, i_p, i_n = crowbar_run(ring, draw)
    c_t = 200e-15 / VDD
    assert crowbar_pct(t, i_p, i_n, VDD, c_t, clk, None) == pytest.approx(4.0, rel=1e-6)
    assert crowbar_pct(t, i_p, i_n, VDD, c_t, clk, (0.4 * US, 4.6 * US)) == pytest.approx(4.0, rel=1e-6)


def test_crowbar_wrong_sign_raises(ring, draw):
    t, clk, i_p, i_n = crowbar_run(ring, draw)
    with pytest.raises(WaveError, match="i_n"):
        crowbar_pct(t, i_p, -i_n, VDD, 200e-15 / VDD, clk, None)
    with pytest.raises(WaveError):
        crowbar_pct(t, i_p, i_n, VDD, 0.0, clk, None)


def test_garbled_currents_raise(ring, draw):
    t, clk, i_p, i_n = crowbar_run(ring, draw)
    broken = i_n.copy()
    broken[10] = np.inf
    for check in (
        lambda: crowbar_pct(t, i_p, i_n[:-1], VDD, 200e-15 / VDD, clk, None),
        lambda: crowbar_pct(t, i_p, broken, VDD, 200e-15 / VDD, clk, None),
        lambda: energy_per_period(t, [], VDD, clk, None),
        lambda: energy_per_period(t, [-i_p[::2]], VDD, clk, None),
        lambda: power_uw(t, [-broken], VDD, clk, None),
    ):
        with pytest.raises(WaveError):
            check()


# frequency

@pytest.mark.parametrize("period", [1 * US, 0.2 * US, 20 * US])
def test_frequency(ring, draw, period):
    pulses, clk = ring(4, period=period)
    t, _, clk = draw(pulses, clk, 4.5 * period)
    assert frequency(t, clk, VDD, None) == pytest.approx(1 / period, rel=1e-9)
    assert frequency(t, clk, VDD, (0, 1.5 * period)) is None


# garbled inputs

FAULTS = ["short phase", "nan", "one phase", "reversed window", "no supply", "short clk"]


@pytest.mark.parametrize("fault", FAULTS)
def test_garbled_input_raises(ring, draw, fault):
    t, phases, clk = steady(ring, draw)
    window = (0.6 * US, 4.4 * US)
    vdd = VDD
    if fault == "short phase":
        phases[2] = phases[2][:-1]
    elif fault == "nan":
        phases[1] = phases[1].copy()
        phases[1][40] = np.nan
    elif fault == "one phase":
        phases = phases[:1]
    elif fault == "reversed window":
        window = window[::-1]
    elif fault == "no supply":
        vdd = 0.0
    elif fault == "short clk":
        clk = clk[:-1]
    checks = [
        lambda: order_errors(t, phases, clk, vdd, [window]),
        lambda: start_periods(t, phases, clk, vdd, *window),
        lambda: asymmetry_pct(t, phases, vdd, window),
        lambda: gap_ns(t, phases, vdd, window),
        lambda: frequency(t, clk, vdd, window),
        lambda: power_uw(t, [phases[0]], vdd, clk, window),
    ]
    if fault in ("one phase", "short phase", "nan"):
        checks = checks[:4]
    if fault == "short clk":
        checks = checks[:2] + checks[4:]
    for check in checks:
        with pytest.raises(WaveError):
            check()


@pytest.mark.parametrize("first, second", [(3.0, 7.5), (7.5, 3.0)])
def test_keep_worst_in_either_order(first, second):
    figures = {}
    measure.keep_worst(figures, "asym_pct", first)
    measure.keep_worst(figures, "asym_pct", second)
    assert figures["asym_pct"] == 7.5
    measure.keep_worst(figures, "gap_ns", first, lowest=True)
    measure.keep_worst(figures, "gap_ns", second, lowest=True)
    assert figures["gap_ns"] == 3.0


def test_keep_worst_takes_a_negative_gap():
    figures = {"gap_ns": 12.0}
    assert measure.keep_worst(figures, "gap_ns", -0.4, lowest=True) == -0.4


@pytest.mark.parametrize("bad", [None, float("nan"), True])
def test_keep_worst_rejects_a_missing_figure(bad):
    with pytest.raises(WaveError):
        measure.keep_worst({}, "asym_pct", bad)
