import math
from pathlib import Path

import numpy as np


class LoopError(ValueError):
    pass


def read_injection(path):
    """Frequency and the two injection ratios from a wrdata file of complex tv and ti."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "tv", "tv", "ti", "ti"]:
        raise LoopError(f"{path}: expected the columns frequency, tv and ti")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise LoopError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != 5:
        raise LoopError(f"{path}: too few rows or a short row")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies do not rise")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def double_injection(tv, ti):
    """Middlebrook's loop gain from the voltage and current injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Worst phase margin over the unity-gain crossings of a negative-feedback loop gain.

    Returns (margin in degrees, crossover frequency in Hz). The gain must start above 1 with
    a positive real part and fall below 1 within the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size != gain.size or frequency.size < 2:
        raise LoopError("frequency and gain differ in length or are too short")
    if gain[0].real <= 0:
        raise LoopError(f"loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}, not negative feedback")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, below 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log(magnitude)
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if falls.size == 0:
        raise LoopError(f"loop gain stays above 1 up to {frequency[-1]:g} Hz")
    worst = None
    for index in falls:
        share = level[index] / (level[index] - level[index + 1])
        log_f = math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index]))
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[0]:
            worst = (margin, math.exp(log_f))
    return worst


def loop_figures(folder, points, codes, sources):
    """Phase margin of every point, code and source, and the worst of each point.

    Reads loop_{source}{point}_{code}.txt from folder. Returns the figures as a dict and the
    list of failures; phase_margin_deg is present only when every file gave a margin."""
    folder = Path(folder)
    figures, failures, worst = {}, [], []
    for point in points:
        results = []
        for source in sources:
            for code in codes:
                try:
                    frequency, tv, ti = read_injection(folder / f"loop_{source}{point}_{code}.txt")
                    margin, crossover = phase_margin(frequency, double_injection(tv, ti))
                except LoopError as error:
                    failures.append(f"{point}, TRIM = {code}, {source or 'mirror_'}source: {error}")
                    continue
                figures[f"pm_{source}{point}_code{code}_deg"] = margin
                results.append((margin, crossover))
        if len(results) == len(sources) * len(codes):
            margin, crossover = min(results)
            figures[f"pm_{point}_deg"] = margin
            figures[f"fc_{point}_khz"] = crossover * 1e-3
            worst.append(margin)
    if not failures and len(worst) == len(points):
        figures["phase_margin_deg"] = min(worst)
    return figures, failures


def settling_time(time, value, start, tolerance=0.03):
    """Time from start until value stays within tolerance of its final value.

    The final value is the mean over the last 5% of the record after start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 20:
        raise LoopError("time and value differ in length or are too short")
    after = time >= start
    if after.sum() < 20:
        raise LoopError(f"fewer than 20 points after {start:g} s")
    window = time[after]
    tail = window >= window[-1] - 0.05 * (window[-1] - window[0])
    final = value[after][tail].mean()
    if final == 0 or not np.isfinite(final):
        raise LoopError("final value is zero or not finite")
    if np.ptp(value[after][tail]) > 0.5 * tolerance * abs(final):
        raise LoopError("value still moves at the end of the record")
    outside = np.abs(value[after] - final) > tolerance * abs(final)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= window.size:
        raise LoopError("value has not settled by the end of the record")
    if window[last + 1] >= window[-1] - 0.05 * (window[-1] - window[0]):
        raise LoopError("value settles only inside the averaging window")
    return window[last + 1] - start
