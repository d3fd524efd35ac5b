import re
import warnings
from collections.abc import Mapping
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


class MissingVector(WaveError, KeyError):
    def __str__(self):
        return str(self.args[0]) if self.args else ""


WRAPPED = re.compile(r"^[vi]\((.+)\)$", re.IGNORECASE)


def bare_name(name):
    match = WRAPPED.match(name)
    return match.group(1) if match else name


class Waves(Mapping):
    """Columns of one wrdata file, keyed by the names ngspice wrote."""

    def __init__(self, names, data, source=""):
        self.names = list(names)
        self.source = str(source)
        self._columns = {name: data[:, index] for index, name in enumerate(self.names)}

    def resolve(self, name):
        if name in self._columns:
            return name
        wanted = name.lower()
        for candidate in self.names:
            if candidate.lower() == wanted:
                return candidate

        # bare name lookup
        matches = [candidate for candidate in self.names if bare_name(candidate).lower() == wanted]
        if len(matches) == 1:
            return matches[0]
        if matches:
            raise WaveError(f"{self.source}: '{name}' is ambiguous between {', '.join(matches)}")
        raise MissingVector(f"{self.source}: no vector '{name}' among {', '.join(self.names)}")

    def __getitem__(self, name):
        return self._columns[self.resolve(name)]

    def __contains__(self, name):
        try:
            self.resolve(name)
        except MissingVector:
            return False
        return True

    def __iter__(self):
        return iter(self.names)

    def __len__(self):
        return len(self.names)

    @property
    def time(self):
        return self._columns[self.names[0]]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _first_bad_row(path, body, width):
    for offset, line in enumerate(body):
        cells = line.split()
        if not cells:
            continue
        number = offset + 2
        if len(cells) != width:
            raise WaveError(f"{path}:{number}: {len(cells)} columns, the header names {width}")
        for cell in cells:
            if not _is_number(cell):
                raise WaveError(f"{path}:{number}: '{cell}' is not a number")
    return None


def read_wrdata(path, repeated_times=False):
    """Read ngspice wrdata output written with wr_singlescale and wr_vecnames.

    With repeated_times, a row whose printed time equals the row before replaces it. A run
    that was paused and resumed can hold two time points closer than the printed digits."""
    path = Path(path)
    text = path.read_text()
    lines = text.splitlines()
    if not text.strip():
        raise WaveError(f"{path}: empty file")

    # header
    names = lines[0].split()
    if not names:
        raise WaveError(f"{path}: first line is blank, expected vector names")
    if _is_number(names[0]):
        raise WaveError(f"{path}: first line holds numbers, expected vector names (set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveError(f"{path}: repeated column {', '.join(repeated)} (set wr_singlescale)")

    # data rows
    body = lines[1:]
    if not any(line.strip() for line in body):
        raise WaveError(f"{path}: header only, no data rows")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(body, ndmin=2, comments=None)
    except ValueError as error:
        _first_bad_row(path, body, len(names))
        raise WaveError(f"{path}: {error}") from error
    if data.shape[1] != len(names):
        _first_bad_row(path, body, len(names))
        raise WaveError(f"{path}: {data.shape[1]} data columns under {len(names)} names")

    # values and time order
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        row = int(np.flatnonzero(~finite)[0])
        raise WaveError(f"{path}: data row {row + 1} holds a value that is not finite")
    if repeated_times:
        later = np.append(np.diff(data[:, 0]) != 0, True)
        data = data[later]
    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise WaveError(f"{path}: {names[0]} does not increase at data row {row + 1}")
    return Waves(names, data, path)


def check_time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise WaveError("time must be a 1-D array of at least two points")
    if not np.isfinite(t).all():
        raise WaveError("time holds values that are not finite")
    if (np.diff(t) <= 0).any():
        raise WaveError("time does not increase strictly")
    return t


def check_signal(t, y, name="signal"):
    y = np.asarray(y, dtype=float)
    if y.shape != t.shape:
        raise WaveError(f"{name} has {y.size} points, time has {t.size}")
    if not np.isfinite(y).all():
        raise WaveError(f"{name} holds values that are not finite")
    return y


def crossings(t, y, level):
    """Rising and falling times of y through level, linearly interpolated."""
    t = check_time(t)
    y = check_signal(t, y)
    high = y > level
    change = np.flatnonzero(high[1:] != high[:-1])
    before, after = change, change + 1
    times = t[before] + (level - y[before]) * (t[after] - t[before]) / (y[after] - y[before])
    rising = high[after]
    return times[rising], times[~rising]


def high_intervals(t, y, level):
    """Intervals where y is above level, with the record's ends closing cut intervals."""
    t = np.asarray(t, dtype=float)
    rising, falling = crossings(t, y, level)
    starts, ends = list(rising), list(falling)
    if np.asarray(y, dtype=float)[0] > level:
        starts.insert(0, float(t[0]))
    if len(ends) < len(starts):
        ends.append(float(t[-1]))
    return [(float(start), float(end)) for start, end in zip(starts, ends)]


def check_supply(vdd):
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise WaveError(f"supply {vdd} V is not a positive number")
    return vdd


def pulses(t, y, vdd):
    """Complete high pulses through vdd/2, as (start, end)."""
    rising, falling = crossings(t, y, check_supply(vdd) / 2)
    if falling.size and (rising.size == 0 or falling[0] < rising[0]):
        falling = falling[1:]
    count = min(rising.size, falling.size)
    return [(float(rising[i]), float(falling[i])) for i in range(count)]
