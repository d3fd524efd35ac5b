import numpy as np

from .wave import crossings


def _crossings(time, wave, level):
    rising, falling = crossings(time, wave, level)
    times = np.concatenate((rising, falling))
    signs = np.concatenate((np.ones(rising.size, dtype=int), -np.ones(falling.size, dtype=int)))
    order = np.argsort(times, kind="stable")
    return times[order], signs[order]


def gating_errors(time, stages, vdd, start=None):
    """Count input edges of gated stages that their gating signal did not lead.

    Each stage is (input, gate). Before every crossing of the input through vdd/2
    after start, the gate's last crossing must exist and go the same way.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    errors = 0
    for input_wave, gate_wave in stages:
        input_wave = np.asarray(input_wave, dtype=float)
        gate_wave = np.asarray(gate_wave, dtype=float)
        if input_wave.shape != time.shape or gate_wave.shape != time.shape:
            raise ValueError("waves and time differ in length")
        if not (np.all(np.isfinite(input_wave)) and np.all(np.isfinite(gate_wave))):
            raise ValueError("wave holds a non-number")
        input_times, input_signs = _crossings(time, input_wave, vdd / 2)
        gate_times, gate_signs = _crossings(time, gate_wave, vdd / 2)
        for when, sign in zip(input_times, input_signs):
            if start is not None and when < start:
                continue
            earlier = np.flatnonzero(gate_times < when)
            if earlier.size == 0 or gate_signs[earlier[-1]] != sign:
                errors += 1
    return errors
