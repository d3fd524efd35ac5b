import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lsp.bench import (CORE_STATE, IREF_HIGH, IREF_LOW, RAMP, STEP_SCALES, CoreRuns, environment, law_frequency,
                       stopped_step)
from lsp.measure import periods
from lsp.session import NgspiceError

CODE = 32

# two periods within 1%; at the bottom the lines still creep once the ring runs, which lengthens the
# period by a fraction of a percent a period, so the read there is above the settled frequency
PERIODS = 2
SPREAD = 0.01
MOST_PERIODS = 10

# EN rises at a fixed count of periods from power-up, with the ring stopped until then; it is set
# before the transient starts, so that its edge is a breakpoint. At IREF_LOW the start aid ends
# after about 21 periods at tt.
CHUNK = 4


VECTORS = ("v(r0)",) + CORE_STATE
POINTS = (("high", IREF_HIGH, "f_high_mhz", 1e-6, 48), ("low", IREF_LOW, "f_low_khz", 1e-3, 64))


def point(runs, iref, enable_periods, scale):
    """Frequency at TRIM = 32 from a bias settled with the ring stopped, or None with the reason."""
    period = 1 / law_frequency(iref, CODE)
    enable_at = RAMP + enable_periods * period
    runs.power_up(iref, CODE, period, enable_at=enable_at, largest=scale * period / 200)
    # the read's own test decides; a bias still moving when EN rose is printed beside it
    unsettled = runs.settled_before(enable_at, CHUNK)
    if unsettled:
        print(f"span: at {iref * 1e9:.4g} nA, {unsettled} when EN rose after {enable_periods} periods")
    f, since = runs.read(PERIODS, SPREAD, MOST_PERIODS)
    if f is None:
        return None, runs.reason, 0, None
    waves = runs.waves(("v(r0)",))
    recent = waves.time >= since
    _, lengths = periods(waves.time[recent], waves["r0"][recent], runs.supply)
    return f, None, (runs.stop - since) * f, lengths[-1] / lengths[-2] - 1


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder, header, netlist, vdd = environment()
    cost = 0.0
    for name, iref, figure, scale, enable_periods in POINTS:
        used = 0.0
        for attempt, step in enumerate(STEP_SCALES):
            runs = CoreRuns(folder, header, netlist, ROOT, vdd, vectors=VECTORS)
            try:
                f, why, running, drift = point(runs, iref, enable_periods, step)
                break
            except NgspiceError as error:
                stop = stopped_step(error)
                if stop is None or attempt == len(STEP_SCALES) - 1:
                    raise
                print(f"span: the {name} point stopped ({stop}), so it runs again with its largest step "
                      f"at {STEP_SCALES[attempt + 1]:g} of T/200")
            finally:
                used += runs.cpu_seconds()
                runs.close()
        cost += used
        print(f"span: {name} point at {iref * 1e9:.4g} nA, {used:.0f} CPU s")
        # a point without a figure leaves its row unmeasured, and the other point's row stands
        if f is None:
            print(f"span: no frequency at {iref * 1e9:.4g} nA: {why}")
            continue
        print(f"span: {running:.1f} periods running, and the last period is {100 * drift:+.3g}% on the one before")
        print(f"{figure} = {f * scale:.6g}")
    print(f"cpu_min = {cost / 60:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NgspiceError, RuntimeError, OSError) as error:
        print(f"span: not finished: {str(error).splitlines()[0]}")
        print("\n".join(str(error).splitlines()[1:4]))
        sys.exit(1)
