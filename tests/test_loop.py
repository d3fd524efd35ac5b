import math

import numpy as np
import pytest

from lsp.loop import LoopError, double_injection, phase_margin, read_injection


def two_pole(frequency, dc_gain, first, second):
    s = 2j * math.pi * np.asarray(frequency)
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def write_injection(path, frequency, tv, ti):
    lines = [" frequency         tv                tv                ti                ti"]
    for f, v, i in zip(frequency, tv, ti):
        lines.append(f" {f:.10e} {v.real:.10e} {v.imag:.10e} {i.real:.10e} {i.imag:.10e}")
    path.write_text("\n".join(lines) + "\n")


FREQUENCY = np.logspace(0, 9, 361)


def test_two_pole_margin_matches_closed_form():
    gain = two_pole(FREQUENCY, 1000, 10.0, 1e4)
    margin, crossover = phase_margin(FREQUENCY, gain)
    # closed form: |T| = 1 where w^2 (1 + (w / p2)^2) = (A p1)^2
    p1, p2 = 2 * math.pi * 10.0, 2 * math.pi * 1e4
    w = math.sqrt((-1 + math.sqrt(1 + 4 * (1000 * p1 / p2) ** 2)) / 2) * p2
    expected = 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(w / (2 * math.pi), rel=0.02)
    assert 45 < margin < 60


def test_double_injection_recovers_the_loop_with_loading():
    gain = two_pole(FREQUENCY, 300, 100.0, 1e6)
    ratio = 0.3 + 0.2j
    tv = gain * (1 + ratio) + ratio
    ti = gain * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(double_injection(tv, ti), gain)
    # the voltage ratio alone is off by the loading, so the combination matters
    assert not np.allclose(tv, gain, rtol=0.1)


def test_worst_crossing_is_picked_in_either_order():
    # gain dips below 1, rises and falls again: two crossings with different phase
    frequency = np.logspace(0, 6, 601)
    bump = two_pole(frequency, 5, 100.0, 1e9) * (1 + 1j * frequency / 2e3) / (1 + 1j * frequency / 2e5)
    low_margin, _ = phase_margin(frequency, bump * np.exp(-1j * frequency / 1e5))
    high_margin, _ = phase_margin(frequency, bump)
    assert low_margin < high_margin


def test_write_and_read_round_trip(tmp_path):
    gain = two_pole(FREQUENCY, 100, 1e3, 1e6)
    path = tmp_path / "loop.txt"
    write_injection(path, FREQUENCY, gain, gain)
    frequency, tv, ti = read_injection(path)
    assert frequency.size == FREQUENCY.size
    assert np.allclose(tv, gain, rtol=1e-8)


def test_positive_feedback_fails():
    with pytest.raises(LoopError, match="negative feedback"):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY, 100, 10.0, 1e4))


def test_gain_below_one_fails():
    with pytest.raises(LoopError, match="below 1"):
        phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 10.0, 1e4))


def test_no_crossing_fails():
    with pytest.raises(LoopError, match="stays above 1"):
        phase_margin(FREQUENCY[:50], two_pole(FREQUENCY[:50], 1e6, 1e6, 1e8))


def test_missing_file_fails(tmp_path):
    with pytest.raises(LoopError, match="no such file"):
        read_injection(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency tv tv ti ti\n 1.0 2.0 x 3.0 4.0\n")
    with pytest.raises(LoopError):
        read_injection(path)
    path.write_text(" time v(a)\n 1.0 2.0\n")
    with pytest.raises(LoopError, match="columns"):
        read_injection(path)


from lsp.loop import settling_time  # noqa: E402


def test_first_order_settling_is_3_5_time_constants():
    time = np.linspace(0, 20e-6, 20001)
    value = 1e-7 * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / 1e-6))
    assert settling_time(time, value, 2e-6) == pytest.approx(math.log(1 / 0.03) * 1e-6, rel=0.01)


def test_falling_step_and_start_are_respected():
    time = np.linspace(0, 20e-6, 20001)
    value = 1e-8 + 9e-8 * np.exp(-np.clip(time - 5e-6, 0, None) / 0.5e-6)
    # from 5 us the decay to 3% of 10 nA takes ln(9 / 0.03) time constants
    assert settling_time(time, value, 5e-6) == pytest.approx(math.log(9 / 0.03) * 0.5e-6, rel=0.01)
    assert settling_time(time, value, 4e-6) == pytest.approx(math.log(9 / 0.03) * 0.5e-6 + 1e-6, rel=0.01)


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(LoopError):
        settling_time(time, 1 - np.exp(-time / 1e-6), 0)


def test_short_record_fails():
    with pytest.raises(LoopError):
        settling_time([0, 1e-6], [0, 1], 0)


from lsp.loop import loop_figures  # noqa: E402


def write_point(folder, name, gain, ratio=0.3 + 0.2j):
    # injection ratios of a loop with this gain and a source to load impedance ratio
    write_injection(folder / name, FREQUENCY, gain * (1 + ratio) + ratio, gain * (1 + 1 / ratio) + 1 / ratio)


def test_loop_figures_pick_the_worst_code_in_either_order(tmp_path):
    poor = two_pole(FREQUENCY, 1000, 10.0, 1e4)
    good = two_pole(FREQUENCY, 1000, 10.0, 1e6)
    poor_margin, _ = phase_margin(FREQUENCY, poor)
    for first, second in ((poor, good), (good, poor)):
        write_point(tmp_path, "loop_low_0.txt", first)
        write_point(tmp_path, "loop_low_1.txt", second)
        write_point(tmp_path, "loop_high_0.txt", good)
        write_point(tmp_path, "loop_high_1.txt", good)
        figures, failures = loop_figures(tmp_path, ("low", "high"), (0, 1), ("",))
        assert failures == []
        assert figures["pm_low_deg"] == pytest.approx(poor_margin)
        assert figures["phase_margin_deg"] == pytest.approx(poor_margin)
        assert figures["pm_high_deg"] > figures["pm_low_deg"] + 20


def test_loop_figures_withhold_the_worst_when_a_point_fails(tmp_path):
    good = two_pole(FREQUENCY, 1000, 10.0, 1e6)
    write_point(tmp_path, "loop_low_0.txt", good)
    write_point(tmp_path, "loop_high_0.txt", -good)
    figures, failures = loop_figures(tmp_path, ("low", "high"), (0,), ("",))
    assert "phase_margin_deg" not in figures
    assert "pm_low_deg" in figures and "pm_high_deg" not in figures
    assert len(failures) == 1 and "negative feedback" in failures[0]


def test_loop_figures_fail_on_a_missing_file(tmp_path):
    write_point(tmp_path, "loop_low_0.txt", two_pole(FREQUENCY, 1000, 10.0, 1e6))
    figures, failures = loop_figures(tmp_path, ("low",), (0, 1), ("",))
    assert "phase_margin_deg" not in figures and "pm_low_deg" not in figures
    assert "no such file" in failures[0]
