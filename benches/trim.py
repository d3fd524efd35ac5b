import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lsp.bench import IREF_1MHZ, MacroRuns, environment, long_runs, mismatch_sample, refusal
from lsp.netlist import macro_devices, output_currents
from lsp.trim import (ADDITIVITY, BIT_CODES, CHECK_CODES, DAC_SETTLED, POINTS, TARGET, TOP, Characterisation,
                      additivity_error, error_pct, gains_from_bits, hold_means, search, supply_residual_pct)

NOMINAL = 1.2
SUPPLIES = (1.08, 1.32)

# dac hold per code and lead before the first, in periods of 1 MHz
HOLD_PERIODS = 8
LEAD_PERIODS = 8
HELD = BIT_CODES + (TOP,) + CHECK_CODES

# a clock is settled when its last three periods agree within 1%, checked every period
SPREAD = 0.01
FIRST_CHECK = 6
AFTER_CHANGE = 4
MAX_CHECKS = 8

SAMPLES_NOT_RUN = ("trim: mismatch samples are not run in this CI, because ten samples of this bench "
                   "would take about {minutes} CPU minutes of the 120 that one CI run may use")
MINUTES_PER_SAMPLE = 60


def gains(runs, vectors, supply):
    """DAC gain at every code from the codes held with the ring stopped.

    An operating point of the whole macro does not converge, and holding all 64 codes
    in a transient costs minutes, so zero, each bit and the top code are held, and two
    codes across the carries check the gains built from them.
    """
    names = [name for name, _ in vectors]
    hold = HOLD_PERIODS / TARGET
    # steps of hold / 20 stopped with timestep too small at ss and tt
    waves, starts = runs.hold_codes(IREF_1MHZ, list(HELD), hold, LEAD_PERIODS / TARGET, names,
                                    1 / (200 * TARGET), supply)
    current = sum(sign * waves[name] for name, sign in vectors)
    means, drifts = hold_means(waves.time, current, starts, hold)
    if drifts.max() > DAC_SETTLED:
        worst = HELD[int(np.argmax(drifts))]
        raise RuntimeError(f"the DAC current at code {worst} still moves {100 * np.max(drifts):.3g}% at {supply} V")
    held = {code: float(mean / IREF_1MHZ) for code, mean in zip(HELD, means)}
    table = gains_from_bits(held)
    error = additivity_error(table, held)
    print(f"trim: built gains differ from the held codes {', '.join(map(str, CHECK_CODES))} "
          f"by at most {100 * error:.3g}% at {supply} V")
    if error > ADDITIVITY:
        raise RuntimeError(f"built gains miss a held code by {100 * error:.3g}%, more than {100 * ADDITIVITY:g}%")
    return table


def settled(runs, what):
    f, _ = runs.settle(SPREAD, MAX_CHECKS, first=AFTER_CHANGE, step=1)
    if f is None:
        raise RuntimeError(f"no clock settled within {100 * SPREAD:g}% at {what}")
    return f


def frequency_at(runs, code, supply):
    if code != runs.code or abs(supply - runs.supply) > 1e-9:
        runs.change(code=code, supply=supply)
    else:
        runs.change()
    return settled(runs, f"code {code}, {supply} V")


def characterise(runs, vectors, supply, suffix=""):
    table = gains(runs, vectors, supply)
    print(f"g32{suffix} = {table[32]:.6g}")
    print(f"g0_rel{suffix} = {table[0] / table[32]:.6g}")
    print(f"g63_rel{suffix} = {table[63] / table[32]:.6g}")
    runs.start(IREF_1MHZ, POINTS[0], TARGET, supply=supply, first_check=FIRST_CHECK)
    measured = {}
    for code in POINTS:
        if measured:
            measured[code] = frequency_at(runs, code, supply)
        else:
            measured[code] = settled(runs, f"code {code} after power-up, {supply} V")
        print(f"f{code}{suffix}_mhz = {measured[code] * 1e-6:.6g}")
        if code == 32 and not suffix:
            print(f"spread_pct = {error_pct(measured[code]):.6g}")
    ordered = [measured[code] for code in POINTS]
    if any(b <= a for a, b in zip(ordered, ordered[1:])):
        raise RuntimeError(f"f does not rise with the code at {supply} V: " +
                           ", ".join(f"{code}: {measured[code]:.6g} Hz" for code in POINTS))
    return Characterisation(table, measured)


def main():
    # line by line, so that a run stopped late still shows the figures it reached
    sys.stdout.reconfigure(line_buffering=True)
    if mismatch_sample() is not None:
        print(SAMPLES_NOT_RUN.format(minutes=10 * MINUTES_PER_SAMPLE))
        return 1
    if not long_runs():
        print(refusal("trim", "about 50 CPU minutes at tt"))
        return 1

    folder, header, netlist, vdd = environment()
    vectors = output_currents(macro_devices(netlist, ROOT), "xdac", "idac")
    runs = MacroRuns(folder, header, netlist, ROOT, vdd, iref=IREF_1MHZ)
    try:
        model = characterise(runs, vectors, vdd)
        low, high = model.exponents()
        print(f"law_exp_low = {low:.6g}")
        print(f"law_exp_high = {high:.6g}")
        code, trials = search(model)
        for trial, count, kept in trials:
            print(f"trim: code {trial} predicts {model.frequency(trial) * 1e-6:.6g} MHz, count {count}, "
                  f"{'kept' if kept else 'dropped'}")
        verified = frequency_at(runs, code, vdd)
        print(f"code = {code}")
        print(f"f_pred_mhz = {model.frequency(code) * 1e-6:.6g}")
        print(f"f_verify_mhz = {verified * 1e-6:.6g}")
        print(f"pred_err_pct = {100 * (verified / model.frequency(code) - 1):.6g}")
        print(f"freq_err_pct = {error_pct(verified):.6g}")

        # search again at the nominal supply, then run that code at both supply ends
        nominal, nominal_code = model, code
        if abs(vdd - NOMINAL) > 1e-9:
            nominal = characterise(runs, vectors, NOMINAL, suffix="_nominal")
            nominal_code, _ = search(nominal)
        print(f"code_nominal = {nominal_code}")
        print(f"f_nominal_pred_mhz = {nominal.frequency(nominal_code) * 1e-6:.6g}")
        ends = {}
        for supply in SUPPLIES:
            if abs(supply - vdd) < 1e-9 and nominal_code == code:
                ends[supply] = verified
            else:
                ends[supply] = frequency_at(runs, nominal_code, supply)
            print(f"f_{round(supply * 100)}_mhz = {ends[supply] * 1e-6:.6g}")
    finally:
        runs.close()

    print(f"supply_resid_pct = {supply_residual_pct(ends):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
