from pathlib import Path

from .wave import WaveError, read_wrdata

POINTS = (("1n2", 1.2e-9), ("3n", 3e-9), ("10n", 10e-9), ("35n", 35e-9), ("100n", 100e-9), ("260n", 260e-9))

# each point runs two periods at 35 nA per MHz
PERIODS_RUN = 2
NA_PER_MHZ = 35e-9

# lsp_start nodes, the level each holds in the run state and its margin as a share of VDD. The aid
# timer only has to stay above its Schmitt trigger's upper threshold, and its weak replica leaves
# it about 0.16 V below VDD at ff and 1.2 nA.
RUN_STATE = (("v(aid)", "low", 0.1), ("v(run)", "high", 0.1), ("v(xstart.cs)", "high", 0.1),
             ("v(xstart.ca)", "high", 0.25))
LOGIC_MARGIN = 0.1

# on and off copies of every iref-scaled nmos
DEVICES = ("c1", "c2", "diode", "pcopy", "replica", "naid", "aiddiode", "paid")

# aid stacks left on VBN and VBP in the run state, each against the diode of its line
STEALS = (("steal_vbn", "diode_on"), ("steal_vbp", "pcopy_on"))


# A ring source's off current is its supply pin's current less the gate current of its switches.
# At ss it is a few fA, and that difference can come out a few tens of fA below zero. Anything
# above -1 pA reads as no current, and a larger negative value is a sign fault.
OFF_RESOLUTION = 1e-12


class LawError(ValueError):
    pass


def _rows(path, names, duration=0.0):
    """The first and the last row of a short transient's wrdata file, as dicts of the given names.

    The transient must reach duration, so that a run cut short fails."""
    try:
        waves = read_wrdata(path)
    except (OSError, WaveError) as error:
        raise LawError(str(error)) from None
    if waves.time.size < 2:
        raise LawError(f"{path}: {waves.time.size} row, a transient expected")
    if waves.time[-1] < 0.99 * duration:
        raise LawError(f"{path}: ends at {waves.time[-1]:.3g} s, before {duration:.3g} s")
    first, last = {}, {}
    for name in names:
        try:
            column = waves[name]
        except KeyError as error:
            raise LawError(str(error)) from None
        first[name], last[name] = float(column[0]), float(column[-1])
    return first, last


def run_state_problems(values, vdd):
    """Latch nodes away from their run-state level, one line each."""
    problems = []
    for name, level, margin in RUN_STATE:
        value = values[name]
        if level == "low" and value > margin * vdd:
            problems.append(f"{name} is {value:.3g} V, low expected")
        if level == "high" and value < (1 - margin) * vdd:
            problems.append(f"{name} is {value:.3g} V, high expected")
    return problems


def starving_ratios(values, iref):
    """N and P starving currents of a ring cell over IREF."""
    if not iref > 0:
        raise LawError(f"reference current {iref:g} A is not positive")
    if abs(values["iref"] / iref - 1) > 1e-3:
        raise LawError(f"file holds IREF {values['iref']:g} A, {iref:g} A expected")
    ratios = {}
    for half in ("n", "p"):
        current = values[f"{half}_current"]
        if not current > 0:
            raise LawError(f"{half} starving current {current:g} A is not positive, check its sign")
        ratios[half] = current / iref
    return ratios


def law_figures(folder, vdd, points=POINTS):
    """Starving current over IREF at every point, and the spread of each half.

    Each file is a short transient that starts in the run state. The currents are read
    at its start. A point whose latches have left the run state by its end is a miss: it
    gives no ratio and counts in run_state_misses. A file that cannot be read is a failure.
    Returns the figures, the misses and the failures."""
    folder = Path(folder)
    names = ["iref", "n_current", "p_current"] + [name for name, _, _ in RUN_STATE]
    figures, misses, failures, ratios = {}, [], [], {"n": [], "p": []}
    for label, iref in points:
        try:
            duration = PERIODS_RUN * NA_PER_MHZ / iref * 1e-6
            start, end = _rows(folder / f"law_{label}.txt", names, duration)
            point = starving_ratios(start, iref)
        except LawError as error:
            failures.append(f"{label}: {error}")
            continue
        problems = run_state_problems(start, vdd) + run_state_problems(end, vdd)
        if problems:
            misses.append(f"{label}: latches leave the run state: " + "; ".join(problems))
            continue
        for half, ratio in point.items():
            figures[f"starve_{half}_{label}"] = ratio
            ratios[half].append(ratio)
    if not failures:
        figures["run_state_misses"] = len(misses)
    if not failures and not misses:
        for half, values in ratios.items():
            figures[f"starve_{half}_spread_pct"] = 100 * (max(values) / min(values) - 1)
    return figures, misses, failures


def leak_figures(path, vdd, devices=DEVICES, steals=STEALS):
    """Each device's gate-at-VSS current over its current at 1.2 nA, in percent, and the worst.

    leak_pct is present only when every device gave a value."""
    names = [f"{device}_{state}" for device in devices for state in ("on", "off")]
    names += [name for name, _ in steals] + ["v(rstr)"]
    values, _ = _rows(path, names)
    if values["v(rstr)"] > LOGIC_MARGIN * vdd:
        raise LawError(f"RST is {values['v(rstr)']:.3g} V in the leakage run, low expected")
    figures, failures = {}, []
    for device in devices:
        on, off = values[f"{device}_on"], values[f"{device}_off"]
        if not on > 0:
            failures.append(f"{device}: current at 1.2 nA is {on:g} A, not positive")
            continue
        if off < -OFF_RESOLUTION:
            failures.append(f"{device}: gate-at-VSS current is {off:g} A, negative")
            continue
        figures[f"leak_{device}_pct"] = 100 * max(off, 0.0) / on
    for name, line in steals:
        if values[line] > 0 and values[name] >= 0:
            figures[f"{name}_pct"] = 100 * values[name] / values[line]
        else:
            failures.append(f"{name}: {values[name]:g} A against {values[line]:g} A in {line}")
    if not failures and devices:
        figures["leak_pct"] = max(figures[f"leak_{device}_pct"] for device in devices)
    return figures, failures
