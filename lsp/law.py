from pathlib import Path

from .wave import WaveError, read_wrdata

# IREF_LOW and IREF_HIGH are the ends of the pin's range
IREF_LOW = 0.27e-9
IREF_HIGH = 350e-9
POINTS = (("low", IREF_LOW), ("1n2", 1.2e-9), ("3n", 3e-9), ("10n", 10e-9), ("30n", 30e-9), ("100n", 100e-9),
          ("high", IREF_HIGH))

# the floor is judged at IREF_LOW against the 1 MHz point, where the aid's level is judged too
FLOOR_POINTS = ("low", "30n")
AID_POINT = "30n"

# line voltages with AID held low and held high, each pair on its own copy of the chain
AID_LINES = (("vbn", "v(vbnr)", "v(vbna)"), ("vbp", "v(vbpr)", "v(vbpa)"))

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

# devices of the chain that are off while it runs, each with the branch it disturbs
BRANCHES = ("idac_branch", "p_branch")
OFF_DEVICES = (("mnstart1", "idac_branch"), ("mpstart", "idac_branch"), ("mnaid1", "idac_branch"),
               ("mpaidout", "idac_branch"), ("xpaid", "p_branch"), ("mpaidsw", "p_branch"),
               ("mpsw0", "idac_branch"), ("mpsw1", "idac_branch"), ("mpsw2", "idac_branch"),
               ("mpsw3", "idac_branch"), ("mpsw4", "idac_branch"))


# A ring source's off current is its supply pin's current less the gate current of its switches.
# At ss it is a few fA, and that difference can come out a few tens of fA below zero. Anything
# above -1 pA reads as no current, and a larger negative value is a sign fault.
OFF_RESOLUTION = 1e-12

# the largest leak into the pin that still stands for a removed source
REMOVED_LEAK = 1e-9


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
    names += [name for _, running, aided in AID_LINES for name in (running, aided)]
    figures, misses, failures, ratios = {}, [], [], {"n": [], "p": []}
    for label, iref in points:
        try:
            duration = PERIODS_RUN * NA_PER_MHZ / iref * 1e-6
            start, end = _rows(folder / f"law_{label}.txt", names, duration)
            point = starving_ratios(start, iref)
        except LawError as error:
            failures.append(f"{label}: {error}")
            continue
        figures.update(aid_offsets(start, label))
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
    floor = floor_pct(figures)
    if floor is not None:
        figures["floor_pct"] = floor
    worst = [abs(figures[f"aid_{line}_mv_{AID_POINT}"]) for line, _, _ in AID_LINES
             if f"aid_{line}_mv_{AID_POINT}" in figures]
    if len(worst) == len(AID_LINES):
        figures["aid_offset_mv"] = max(worst)
    return figures, misses, failures


def aid_offsets(values, label):
    """Each line's level with AID high less its running level, in mV."""
    return {f"aid_{line}_mv_{label}": 1e3 * (values[aided] - values[running])
            for line, running, aided in AID_LINES}


def floor_pct(figures, points=FLOOR_POINTS):
    """Worst distance over n and p of the ratio at IREF_LOW from the ratio at 30 nA, in percent.

    None unless all four ratios are present."""
    low, reference = points
    names = [f"starve_{half}_{label}" for half in ("n", "p") for label in points]
    if not all(name in figures for name in names):
        return None
    return max(100 * abs(figures[f"starve_{half}_{low}"] / figures[f"starve_{half}_{reference}"] - 1)
               for half in ("n", "p"))


def removed_figures(path):
    """Starving currents in nA with IREF removed, read at the start of the run.

    The bench stands for a removed source with a leak of at most 1 nA into the pin."""
    values, _ = _rows(path, ["iref", "n_current", "p_current"])
    if not -REMOVED_LEAK <= values["iref"] <= 0:
        raise LawError(f"{path}: IREF is {values['iref']:g} A, a removed source expected")
    figures = {}
    for half in ("n", "p"):
        current = values[f"{half}_current"]
        if current < -OFF_RESOLUTION:
            raise LawError(f"{path}: {half} starving current {current:g} A is negative, check its sign")
        figures[f"removed_{half}_na"] = 1e9 * max(current, 0.0)
    return figures


def off_figures(path, vdd, devices=OFF_DEVICES):
    """Each off device's current over its branch's current at IREF_LOW, in percent, and the worst.

    off_pct is present only when every device gave a value."""
    names = list(BRANCHES) + [name for name, _ in devices] + ["v(aid)"]
    values, _ = _rows(path, names)
    if values["v(aid)"] > LOGIC_MARGIN * vdd:
        raise LawError(f"AID is {values['v(aid)']:.3g} V at IREF_LOW, low expected")
    figures, failures = {}, []
    for branch in BRANCHES:
        if not values[branch] > 0:
            failures.append(f"{branch}: {values[branch]:g} A, not positive")
    for name, branch in devices:
        if values[branch] > 0 and values[name] >= 0:
            figures[f"off_{name}_pct"] = 100 * values[name] / values[branch]
        elif values[name] < 0:
            failures.append(f"{name}: {values[name]:g} A, a magnitude expected")
    if not failures and devices:
        figures["off_pct"] = max(figures[f"off_{name}_pct"] for name, _ in devices)
    return figures, failures


def leak_figures(path, vdd, devices=DEVICES, steals=()):
    """Each stack's gate-at-VSS current over its current at IREF_LOW, in percent, and the worst.

    stack_leak_pct is present only when every device gave a value."""
    names = [f"{device}_{state}" for device in devices for state in ("on", "off")]
    names += [name for name, _ in steals] + ["v(rstr)"]
    values, _ = _rows(path, names)
    if values["v(rstr)"] > LOGIC_MARGIN * vdd:
        raise LawError(f"RST is {values['v(rstr)']:.3g} V in the leakage run, low expected")
    figures, failures = {}, []
    for device in devices:
        on, off = values[f"{device}_on"], values[f"{device}_off"]
        if not on > 0:
            failures.append(f"{device}: current at IREF_LOW is {on:g} A, not positive")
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
        figures["stack_leak_pct"] = max(figures[f"leak_{device}_pct"] for device in devices)
    return figures, failures

