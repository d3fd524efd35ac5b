import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lsp.bench import (CORE_STATE, IREF_1MHZ, STEP_SCALES, CoreRuns, core_devices, environment, mismatch_sample,
                       stopped_step)
from lsp.netlist import output_currents
from lsp.session import NgspiceError
from lsp.trim import (ADDITIVITY, BIT_CODES, CHECK_CODES, DAC_SETTLED, TARGET, TOP, Characterisation,
                      additivity_error, error_pct, gains_from_bits, hold_means, nominal_ends, search, second_code,
                      supply_residual_pct)

NOMINAL = 1.2
SUPPLIES = (1.08, 1.2, 1.32)
HELD = BIT_CODES + (TOP,) + CHECK_CODES

# dac hold per code and lead before the first, in periods of 1 MHz
HOLD_PERIODS = 8
LEAD_PERIODS = 8

# a read is two periods within 0.5%, taken from a bias settled with the ring stopped
PERIODS = 2
SPREAD = 0.005
MOST_PERIODS = 8
CHUNK = 3
MOST_CHUNKS = 20

SAMPLES_NOT_RUN = ("trim: mismatch samples are not run in CI, because ten samples of this bench would take "
                   "about {minutes} CPU minutes, ten times its cost at a corner")
MINUTES_PER_SAMPLE = 9


def gains(runs, vectors, supply):
    """DAC gain at every code from zero, each bit, the top code and two checks, held in turn.

    An operating point of the core fails at some codes (code 1 at tt), so the codes are held
    with the ring stopped in the transient from power-up, which then goes on to the first read.
    """
    runs.power_up(IREF_1MHZ, HELD[0], 1 / TARGET, supply)
    runs.wait(LEAD_PERIODS)
    starts = []
    for code in HELD:
        runs.change(code=code)
        starts.append(runs.stop)
        runs.wait(HOLD_PERIODS)
    runs.wait(0.1)
    waves = runs.waves([name for name, _ in vectors])
    current = sum(sign * waves[name] for name, sign in vectors)
    means, drifts = hold_means(waves.time, current, starts, HOLD_PERIODS / TARGET)
    if drifts.max() > DAC_SETTLED:
        worst = HELD[int(np.argmax(drifts))]
        raise RuntimeError(f"the DAC current at code {worst} still moves {100 * np.max(drifts):.3g}% at {supply:g} V")
    held = {code: float(mean / IREF_1MHZ) for code, mean in zip(HELD, means)}
    table = gains_from_bits(held)
    error = additivity_error(table, held)
    print(f"trim: built gains differ from the held codes {', '.join(map(str, CHECK_CODES))} "
          f"by at most {100 * error:.3g}% at {supply:g} V")
    if error > ADDITIVITY:
        raise RuntimeError(f"built gains miss a held code by {100 * error:.3g}%, more than {100 * ADDITIVITY:g}%")
    return table


def frequency_at(runs, code, supply):
    """f at a code and supply, read once the bias has settled with the ring stopped."""
    runs.enable(False)
    runs.change(code=code if code != runs.code else None,
                supply=supply if abs(supply - runs.supply) > 1e-9 else None)
    before = runs.cpu_seconds()
    settled = runs.settle(CHUNK, MOST_CHUNKS)
    f, since = runs.read(PERIODS, SPREAD, MOST_PERIODS)
    if f is None:
        raise RuntimeError(f"at code {code} and {supply:g} V, {runs.reason}")
    print(f"trim: code {code} at {supply:g} V reads {f * 1e-6:.6g} MHz, bias settled in {settled:.0f} periods, "
          f"{(runs.stop - since) * f:.1f} periods running, {runs.cpu_seconds() - before:.0f} CPU s")
    return f


def run(scale, spent):
    if mismatch_sample() is not None:
        print(SAMPLES_NOT_RUN.format(minutes=10 * MINUTES_PER_SAMPLE))
        return 1

    folder, header, netlist, vdd = environment()
    devices = output_currents(core_devices(netlist, ROOT), "xdac", "idac")
    runs = CoreRuns(folder, header, netlist, ROOT, vdd, vectors=CORE_STATE + tuple(name for name, _ in devices))
    runs.step_scale = scale
    try:
        table = gains(runs, devices, vdd)
        print(f"g32 = {table[32]:.6g}")
        print(f"g0_rel = {table[0] / table[32]:.6g}")
        print(f"g63_rel = {table[63] / table[32]:.6g}")

        # characterisation at code 32 and at the code that a slope of 0.9 predicts
        readings = {32: frequency_at(runs, 32, vdd)}
        print(f"f32_mhz = {readings[32] * 1e-6:.6g}")
        print(f"spread_pct = {error_pct(readings[32]):.6g}")
        second = second_code(table, readings[32])
        readings[second] = frequency_at(runs, second, vdd)
        print(f"f{second}_mhz = {readings[second] * 1e-6:.6g}")
        model = Characterisation(table, readings)
        print(f"law_exp = {model.exponents()[0]:.6g}")

        # search and verification
        code, trials = search(model)
        for trial, count, kept in trials:
            print(f"trim: code {trial} predicts {model.frequency(trial) * 1e-6:.6g} MHz, count {count}, "
                  f"{'kept' if kept else 'dropped'}")
        print(f"code = {code}")
        print(f"f_pred_mhz = {model.frequency(code) * 1e-6:.6g}")
        if code in readings:
            verified = readings[code]
            print(f"trim: code {code} was read for the characterisation, and that read is its verification")
        else:
            verified = frequency_at(runs, code, vdd)
            print(f"pred_err_pct = {100 * (verified / model.frequency(code) - 1):.6g}")
        print(f"f_verify_mhz = {verified * 1e-6:.6g}")
        print(f"freq_err_pct = {error_pct(verified):.6g}")

        # the chosen code at the other supplies, then the search at 1.2 V
        at = {vdd: verified}
        for supply in SUPPLIES:
            if all(abs(supply - known) > 1e-9 for known in at):
                at[supply] = frequency_at(runs, code, supply)
        nominal_code, ends = nominal_ends(model, code, at, NOMINAL)
    finally:
        spent.append(runs.cpu_seconds())
        runs.close()

    print(f"code_nominal = {nominal_code}")
    if nominal_code != code:
        print(f"trim: the search at {NOMINAL:g} V picks code {nominal_code}, so its frequencies at the supply "
              f"ends are the reads at code {code} scaled by the characterisation")
    for supply, f in sorted(ends.items()):
        print(f"f_{round(supply * 100)}_mhz = {f * 1e-6:.6g}")
    print(f"supply_resid_pct = {supply_residual_pct(ends):.6g}")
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
            print(f"trim: the run stopped ({stop}), so it runs again with its largest step at "
                  f"{STEP_SCALES[attempt + 1]:g} of T/200")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NgspiceError, RuntimeError, OSError, ValueError) as error:
        lines = str(error).splitlines() or [type(error).__name__]
        print(f"trim: not finished: {lines[0]}")
        for line in lines[1:4]:
            print(line)
        sys.exit(1)
