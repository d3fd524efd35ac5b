import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lsp.bench import IREF_1MHZ, MacroRuns, environment, mismatch_sample
from lsp.netlist import macro_devices, output_currents
from lsp.trim import (CODES, DAC_SETTLED, POINTS, TARGET, Characterisation, error_pct, hold_means, search,
                      supply_residual_pct)

NOMINAL = 1.2
SUPPLIES = (1.08, 1.32)

# dac hold per code and lead before the first, in periods of 1 MHz
HOLD_PERIODS = 1.5
LEAD_PERIODS = 8

# a clock is settled when its last three periods agree within 1%, checked every period
SPREAD = 0.01
FIRST_CHECK = 6
AFTER_CHANGE = 4
MAX_CHECKS = 8

SAMPLES_NOT_RUN = ("trim: mismatch samples are not run in this CI, because ten samples of this bench "
                   "would take about {minutes} CPU minutes of the 120 that one CI run may use")
MINUTES_PER_SAMPLE = 3


def gains(runs, vectors, supply):
    """DAC gain at every code, read with the ring stopped once each code has settled.

    An operating point of the whole macro does not converge, so each code is held in a
    transient instead and its settling is checked.
    """
    names = [name for name, _ in vectors]
    hold = HOLD_PERIODS / TARGET
    waves, starts = runs.hold_codes(IREF_1MHZ, list(range(CODES)), hold, LEAD_PERIODS / TARGET, names, supply)
    current = sum(sign * waves[name] for name, sign in vectors)
    means, drifts = hold_means(waves.time, current, starts, hold)
    if drifts.max() > DAC_SETTLED:
        worst = int(np.argmax(drifts))
        raise RuntimeError(f"the DAC current at code {worst} still moves {100 * drifts[worst]:.3g}% at {supply} V")
    return [float(mean / IREF_1MHZ) for mean in means]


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


def characterise(runs, vectors, supply):
    table = gains(runs, vectors, supply)
    runs.start(IREF_1MHZ, POINTS[0], TARGET, supply=supply, first_check=FIRST_CHECK)
    measured = {POINTS[0]: settled(runs, f"code {POINTS[0]} after power-up, {supply} V")}
    for code in POINTS[1:]:
        measured[code] = frequency_at(runs, code, supply)
    ordered = [measured[code] for code in POINTS]
    if any(b <= a for a, b in zip(ordered, ordered[1:])):
        raise RuntimeError(f"f does not rise with the code at {supply} V: " +
                           ", ".join(f"{code}: {measured[code]:.6g} Hz" for code in POINTS))
    return Characterisation(table, measured)


def main():
    if mismatch_sample() is not None:
        print(SAMPLES_NOT_RUN.format(minutes=10 * MINUTES_PER_SAMPLE))
        return 1

    folder, header, netlist, vdd = environment()
    vectors = output_currents(macro_devices(netlist, ROOT), "xdac", "idac")
    runs = MacroRuns(folder, header, netlist, ROOT, vdd, iref=IREF_1MHZ)
    try:
        model = characterise(runs, vectors, vdd)
        code, trials = search(model)
        for trial, count, kept in trials:
            print(f"trim: code {trial} predicts {model.frequency(trial) * 1e-6:.6g} MHz, count {count}, "
                  f"{'kept' if kept else 'dropped'}")
        verified = frequency_at(runs, code, vdd)

        # search again at the nominal supply, then run that code at both supply ends
        nominal, nominal_code = model, code
        if abs(vdd - NOMINAL) > 1e-9:
            nominal = characterise(runs, vectors, NOMINAL)
            nominal_code, _ = search(nominal)
        ends = {}
        for supply in SUPPLIES:
            if abs(supply - vdd) < 1e-9 and nominal_code == code:
                ends[supply] = verified
            else:
                ends[supply] = frequency_at(runs, nominal_code, supply)
    finally:
        runs.close()

    low, high = model.exponents()
    print(f"g32 = {model.gains[32]:.6g}")
    print(f"g0_rel = {model.gains[0] / model.gains[32]:.6g}")
    print(f"g63_rel = {model.gains[63] / model.gains[32]:.6g}")
    for point in POINTS:
        print(f"f{point}_mhz = {model.frequencies[point] * 1e-6:.6g}")
    print(f"law_exp_low = {low:.6g}")
    print(f"law_exp_high = {high:.6g}")
    print(f"code = {code}")
    print(f"f_pred_mhz = {model.frequency(code) * 1e-6:.6g}")
    print(f"f_verify_mhz = {verified * 1e-6:.6g}")
    print(f"pred_err_pct = {100 * (verified / model.frequency(code) - 1):.6g}")
    print(f"freq_err_pct = {error_pct(verified):.6g}")
    print(f"spread_pct = {error_pct(model.frequencies[32]):.6g}")
    print(f"code_nominal = {nominal_code}")
    print(f"f_nominal_pred_mhz = {nominal.frequency(nominal_code) * 1e-6:.6g}")
    for supply, f in ends.items():
        print(f"f_{round(supply * 100)}_mhz = {f * 1e-6:.6g}")
    print(f"supply_resid_pct = {supply_residual_pct(ends):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
