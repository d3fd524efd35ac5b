import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lsp.bench import IREF_1MHZ, STEP_SCALES, CoreRuns, environment, law_frequency, stopped_step
from lsp.session import NgspiceError
from lsp.steps import Timeline, figures_from_taps

# TRIM stepped while the ring runs, then IREF removed and restored with EN low, then IREF stepped
TRIM_FROM = 0
TRIM_TO = 32
IREF_STEP = 5
OFF_TIME = 20e-6
RETURN_LEAD = 1e-6

# a run has settled once two periods agree within 1%
START_PERIODS = 2
BEFORE_PERIODS = 2
SPREAD = 0.01
MOST_START = 14
MOST_BEFORE = 8

# periods run before and after each step; the TRIM step starts one period after EN rises on
# lines settled with the ring stopped, and the IREF step once the restart has settled
BEFORE_TRIM = 1
AFTER_STEP = 2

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
            print(f"steps: {label}, {self.runs.reason}")
        else:
            self.steady.append((label, *self.runs.window))
        return f

    def stop(self):
        self.enables.append((self.rise, self.runs.stop))
        self.runs.enable(False)
        self.rise = None

    def cost(self, label):
        now = self.runs.cpu_seconds()
        print(f"steps: {label} took {now - self.cpu:.0f} CPU s")
        self.cpu = now


def run(scale, spent):
    folder, header, netlist, vdd = environment()
    runs = CoreRuns(folder, header, netlist, ROOT, vdd)
    runs.step_scale = scale
    try:
        log = Log(runs)

        # trim step while running
        runs.power_up(IREF_1MHZ, TRIM_FROM, 1 / law_frequency(IREF_1MHZ, TRIM_FROM))
        runs.settle(CHUNK, MOST_CHUNKS)
        log.rise = runs.stop
        runs.enable(True)
        runs.run_periods(BEFORE_TRIM)
        runs.change(code=TRIM_TO)
        runs.run_periods(AFTER_STEP)
        log.stop()
        log.cost("the TRIM step")

        # IREF removed and restored with EN low, then EN high
        runs.settle(CHUNK, MOST_CHUNKS)
        runs.change(iref=0.0)
        runs.wait_time(OFF_TIME)
        runs.change(iref=IREF_1MHZ)
        runs.wait_time(RETURN_LEAD)
        start = runs.stop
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
    finally:
        spent.append(runs.cpu_seconds())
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
    print(f"cpu_min = {sum(spent) / 60:.3g}")
    return 0


def main():
    # line by line, so that a run stopped late still shows the figures it reached
    sys.stdout.reconfigure(line_buffering=True)
    spent = []
    for attempt, scale in enumerate(STEP_SCALES):
        try:
            return run(scale, spent)
        except NgspiceError as error:
            stop = stopped_step(error)
            if stop is None or attempt == len(STEP_SCALES) - 1:
                raise
            print(f"steps: the run stopped ({stop}), so it runs again with its largest step at "
                  f"{STEP_SCALES[attempt + 1]:g} of T/200")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NgspiceError, RuntimeError, OSError, ValueError) as error:
        lines = str(error).splitlines() or [type(error).__name__]
        print(f"steps: not finished: {lines[0]}")
        for line in lines[1:4]:
            print(line)
        sys.exit(1)
