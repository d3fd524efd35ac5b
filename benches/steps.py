import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lsp.bench import IREF_1MHZ, REFERENCE_EDGE, REFERENCE_SOURCE, CoreRuns, environment, law_frequency
from lsp.steps import Timeline, figures_from_taps

# TRIM stepped while the ring runs, then IREF removed and restored with EN low, then IREF stepped
TRIM_FROM = 0
TRIM_TO = 32
IREF_STEP = 5
OFF_TIME = 20e-6
REMOVAL_LEAD = 0.1e-6
RETURN_LEAD = 1e-6

# a settled run has two periods within 1% before a step, and three after the start from EN
BEFORE_PERIODS = 2
START_PERIODS = 3
SPREAD = 0.01
MOST_BEFORE = 8
MOST_START = 14
AFTER_STEP = 3

# bias settling with the ring stopped
CHUNK = 3
MOST_CHUNKS = 20


class Log:
    """Steady windows, EN intervals and the CPU time of each scenario, as the run goes."""

    def __init__(self, runs):
        self.runs = runs
        self.steady, self.enables, self.unsettled = [], [], []
        self.rise = None
        self.cpu = runs.cpu_seconds()

    def read(self, label, periods, most):
        f, since = self.runs.read(periods, SPREAD, most)
        self.rise = since
        if f is None:
            self.unsettled.append(label)
            print(f"steps: {label}, no {periods} periods agreed within {100 * SPREAD:g}% in {most} periods")
        else:
            self.steady.append((label, *self.runs.window))
        return f

    def stop(self):
        self.runs.enable(False)
        self.enables.append((self.rise, self.runs.stop))
        self.rise = None

    def cost(self, label):
        now = self.runs.cpu_seconds()
        print(f"steps: {label} took {now - self.cpu:.0f} CPU s")
        self.cpu = now


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder, header, netlist, vdd = environment()
    runs = CoreRuns(folder, header, netlist, ROOT, vdd)
    try:
        log = Log(runs)

        # trim step while running
        runs.power_up(IREF_1MHZ, TRIM_FROM, 1 / law_frequency(IREF_1MHZ, TRIM_FROM))
        runs.settle(CHUNK, MOST_CHUNKS)
        log.read("trim_from", BEFORE_PERIODS, MOST_BEFORE)
        runs.change(code=TRIM_TO)
        runs.run_periods(AFTER_STEP)
        log.stop()
        log.cost("the TRIM step")

        # IREF removed and restored with EN low, then EN high; the changes are scheduled from the
        # settled pause, because a source altered while IREF is off stops the run
        runs.settle(CHUNK, MOST_CHUNKS)
        off = runs.stop + REMOVAL_LEAD
        back = off + OFF_TIME
        runs.schedule(REFERENCE_SOURCE, [(off, IREF_1MHZ), (off + REFERENCE_EDGE, 0.0),
                                         (back, 0.0), (back + REFERENCE_EDGE, IREF_1MHZ)])
        runs.events += [(off, "IREF 0 nA"), (back, f"IREF {IREF_1MHZ * 1e9:g} nA")]
        runs.schedule_enable(back + RETURN_LEAD)
        start = runs.rise
        settled = log.read("restart", START_PERIODS, MOST_START)
        restarted = runs.stop
        log.cost("the restart after IREF returned")

        # the IREF step starts from settled lines, with the ring stopped and started again where needed
        if settled is None:
            log.stop()
            runs.settle(CHUNK, MOST_CHUNKS)
            log.read("iref_from", BEFORE_PERIODS, MOST_BEFORE)

        # iref step while running
        runs.change(iref=IREF_STEP * IREF_1MHZ)
        runs.period /= IREF_STEP ** 0.72
        runs.run_periods(AFTER_STEP)
        log.enables.append((log.rise, None))
        log.cost("the IREF step")

        waves = runs.waves()
        cost = runs.cpu_seconds()
    finally:
        runs.close()

    for time, event in runs.events:
        print(f"steps: {event} at {time * 1e6:.3f} us")
    timeline = Timeline(steady=tuple(log.steady), enables=tuple(log.enables), start=start, end=restarted,
                        unsettled=tuple(log.unsettled))
    result, found = figures_from_taps(waves, vdd, timeline)
    for line in found:
        print(f"order: {line}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if "start_periods" not in result:
        print("steps: no steady run after EN rose once IREF had returned, so start_periods is not printed")
    print(f"cpu_min = {cost / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
