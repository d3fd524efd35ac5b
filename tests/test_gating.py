import numpy as np
import pytest

from lsp.gating import gating_errors

VDD = 1.2
TIME = np.linspace(0, 1e-6, 2001)


def ramp(start, stop, rising):
    wave = np.clip((TIME - start) / (stop - start), 0, 1) * VDD
    return wave if rising else VDD - wave


def test_leading_gate_same_way_is_clean():
    gate = ramp(100e-9, 101e-9, True)
    slow_input = ramp(200e-9, 400e-9, True)
    assert gating_errors(TIME, [(slow_input, gate)], VDD) == 0


def test_late_gate_counts_once():
    gate = ramp(500e-9, 501e-9, True)
    slow_input = ramp(200e-9, 400e-9, True)
    assert gating_errors(TIME, [(slow_input, gate)], VDD) == 1


def test_opposite_polarity_counts():
    gate = ramp(100e-9, 101e-9, False)
    slow_input = ramp(200e-9, 400e-9, True)
    assert gating_errors(TIME, [(slow_input, gate)], VDD) == 1


def test_errors_add_over_stages_in_either_order():
    good = (ramp(200e-9, 400e-9, True), ramp(100e-9, 101e-9, True))
    bad = (ramp(200e-9, 400e-9, True), ramp(100e-9, 101e-9, False))
    assert gating_errors(TIME, [good, bad], VDD) == 1
    assert gating_errors(TIME, [bad, good], VDD) == 1
    assert gating_errors(TIME, [bad, bad], VDD) == 2


def test_garbled_inputs_fail():
    wave = ramp(200e-9, 400e-9, True)
    with pytest.raises(ValueError):
        gating_errors(TIME[::-1], [(wave, wave)], VDD)
    with pytest.raises(ValueError):
        gating_errors(TIME, [(wave[:-1], wave)], VDD)
    broken = wave.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError):
        gating_errors(TIME, [(broken, wave)], VDD)


def test_edges_before_start_are_not_judged():
    gate = ramp(500e-9, 501e-9, True)
    slow_input = ramp(200e-9, 400e-9, True)
    assert gating_errors(TIME, [(slow_input, gate)], VDD, start=450e-9) == 0
    assert gating_errors(TIME, [(slow_input, gate)], VDD, start=250e-9) == 1
