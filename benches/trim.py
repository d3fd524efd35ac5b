import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lsp.bench import IREF_1MHZ, MacroRuns, environment, long_runs, refusal
from lsp.search import count_from_frequency, sar

TARGET = 1e6
NOMINAL = 1.2
SUPPLIES = (1.08, 1.32)
MIDDLE = 32

# the start must settle, each later step is read after a fixed six periods
START_SPREAD = 0.01
ANY_SPREAD = 1.0
CHANGE_STEPS = 3


def error_pct(f):
    return 100 * abs(f / TARGET - 1)


def settle(runs, what):
    f, _ = runs.settle(ANY_SPREAD, CHANGE_STEPS)
    if f is None:
        raise RuntimeError(f"no settled clock at {what}")
    return f


def search(runs):
    """The trim search on the transistors, in the paused run whose trim word it alters."""
    measured = {}

    def count_at(code):
        if code != runs.code:
            runs.change(code=code)
            measured[code] = settle(runs, f"code {code}, {runs.supply} V")
        return count_from_frequency(measured[code])

    runs.change(code=MIDDLE)
    measured[MIDDLE] = settle(runs, f"code {MIDDLE}, {runs.supply} V")
    code, _ = sar(count_at)
    return code, measured


def main():
    if not long_runs():
        print(refusal("trim", "about 28 CPU minutes on the schematic (the search on transistors)"))
        return 1
    folder, header, netlist, vdd = environment()

    # about 55 us of the whole macro, 28 minutes a run, waits for the model for the samples
    if os.environ.get("SIGNOFF_SEED"):
        print("trim: the search on transistors is run at the corners only; mismatch samples wait for the model")
        return 1
    runs = MacroRuns(folder, header, netlist, ROOT, vdd, iref=IREF_1MHZ)
    try:
        runs.start(IREF_1MHZ, MIDDLE, TARGET, vdd)
        first, _ = runs.settle(START_SPREAD)
        if first is None:
            raise RuntimeError("no settled clock after power-up")
        code, measured = search(runs)

        # the same process keeps the mismatch draw, so a later run at the code must agree
        runs.change(code=code)
        verified = settle(runs, f"the chosen code {code}")
        print(f"code = {code}")
        print(f"f_search_mhz = {measured[code] * 1e-6:.6g}")
        print(f"f_verify_mhz = {verified * 1e-6:.6g}")
        print(f"freq_err_pct = {error_pct(verified):.6g}")
        print(f"spread_pct = {error_pct(measured[MIDDLE]):.6g}")

        # trim at the nominal supply, then check both supply ends
        nominal_code = code
        if abs(vdd - NOMINAL) > 1e-9:
            runs.change(supply=NOMINAL)
            settle(runs, f"{NOMINAL} V")
            nominal_code, _ = search(runs)
        residuals = []
        for supply in SUPPLIES:
            runs.change(code=nominal_code, supply=supply)
            residuals.append(error_pct(settle(runs, f"code {nominal_code}, {supply} V")))
        print(f"code_nominal = {nominal_code}")
        print(f"supply_resid_pct = {max(residuals):.6g}")
    finally:
        runs.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
