import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lsp.bench import CORE_STATE, IREF_HIGH, IREF_LOW, RAMP, CoreRuns, environment, law_frequency
from lsp.measure import periods
from lsp.session import NgspiceError

CODE = 32

# two periods within 1%; at the bottom the lines still creep once the ring runs, which lengthens the
# period by a fraction of a percent a period, so the read there is above the settled frequency
PERIODS = 2
SPREAD = 0.01
MOST_PERIODS = 10

# EN rises at a fixed time, once the bias has settled with the ring stopped, since at IREF_LOW
# the run stops with "timestep too small" on the step after any alter of a source
ENABLE_PERIODS = 48
CHUNK = 4

# a point that stops in a regenerative snap is run again in a new process with this charge tolerance,
# which costs two to three times as much a period
RETRY_OPTIONS = "chgtol=1e-16"

VECTORS = ("v(r0)",) + CORE_STATE
POINTS = (("high", IREF_HIGH, "f_high_mhz", 1e-6), ("low", IREF_LOW, "f_low_khz", 1e-3))


def point(runs, iref):
    """Frequency at TRIM = 32 from a bias settled with the ring stopped, or None with the reason."""
    period = 1 / law_frequency(iref, CODE)
    enable_at = RAMP + ENABLE_PERIODS * period
    runs.power_up(iref, CODE, period, enable_at=enable_at)
    why = runs.settled_before(enable_at, CHUNK)
    if why:
        return None, f"the bias had not settled when EN rose after {ENABLE_PERIODS} periods: {why}", 0, None
    f, since = runs.read(PERIODS, SPREAD, MOST_PERIODS)
    if f is None:
        return None, f"no {PERIODS} periods agreed within {100 * SPREAD:g}% in {MOST_PERIODS} periods", 0, None
    waves = runs.waves(("v(r0)",))
    recent = waves.time >= since
    _, lengths = periods(waves.time[recent], waves["r0"][recent], runs.supply)
    return f, None, (runs.stop - since) * f, lengths[-1] / lengths[-2] - 1


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder, header, netlist, vdd = environment()
    status, cost = 0, 0.0
    for name, iref, figure, scale in POINTS:
        runs = CoreRuns(folder, header, netlist, ROOT, vdd, vectors=VECTORS)
        try:
            try:
                f, why, running, drift = point(runs, iref)
            except NgspiceError as error:
                if "timestep too small" not in str(error).lower():
                    raise
                cost += runs.cpu_seconds()
                runs.close()
                print(f"span: the {name} point stopped with timestep too small, so it runs again in a new "
                      f"process with {RETRY_OPTIONS}")
                runs = CoreRuns(folder, header, netlist, ROOT, vdd, vectors=VECTORS, options=RETRY_OPTIONS)
                f, why, running, drift = point(runs, iref)
        finally:
            used = runs.cpu_seconds()
            runs.close()
        cost += used
        print(f"span: {name} point at {iref * 1e9:.4g} nA, {used:.0f} CPU s")
        if f is None:
            print(f"span: at {iref * 1e9:.4g} nA {why}")
            status = 1
            continue
        print(f"span: {running:.1f} periods running, and the last period is {100 * drift:+.3g}% on the one before")
        print(f"{figure} = {f * scale:.6g}")
    print(f"cpu_min = {cost / 60:.3g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
