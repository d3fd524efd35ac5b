import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lsp.bench import IREF_1MHZ, MacroRuns, environment
from lsp.search import count_from_frequency, sar

TARGET = 1e6
NOMINAL = 1.2
SUPPLIES = (1.08, 1.32)
MIDDLE = 32

# a creeping bias must not pass for a settled clock, the count resolves 0.2%
SPREAD = 0.005


def error_pct(f):
    return 100 * abs(f / TARGET - 1)


def search(runs, supply):
    """The trim search on the transistors, in one run whose trim word changes while it is paused."""
    measured = {}
    runs.start(IREF_1MHZ, MIDDLE, TARGET, supply)
    current = MIDDLE

    def count_at(code):
        nonlocal current
        if code != current:
            runs.change(code=code)
            current = code
        f, _ = runs.settle(SPREAD)
        if f is None:
            raise RuntimeError(f"no settled clock at code {code}, {supply} V")
        measured[code] = f
        return count_from_frequency(f)

    code, _ = sar(count_at)
    return code, measured


def settled(runs, code, supply):
    f, _ = runs.frequency(IREF_1MHZ, code, TARGET, supply, spread=SPREAD)
    if f is None:
        raise RuntimeError(f"no settled clock at code {code}, {supply} V")
    return f


def main():
    folder, header, netlist, vdd = environment()
    runs = MacroRuns(folder, header, netlist, ROOT, vdd, iref=IREF_1MHZ)
    try:
        code, measured = search(runs, vdd)

        # a new run in the same process sees the same mismatch draw as the search
        verified = settled(runs, code, vdd)
        print(f"code = {code}")
        if code in measured:
            print(f"f_search_mhz = {measured[code] * 1e-6:.6g}")
        print(f"f_verify_mhz = {verified * 1e-6:.6g}")
        print(f"freq_err_pct = {error_pct(verified):.6g}")
        print(f"spread_pct = {error_pct(measured[MIDDLE]):.6g}")

        # trim at the nominal supply, then check both supply ends
        nominal_code = code if abs(vdd - NOMINAL) < 1e-9 else search(runs, NOMINAL)[0]
        residual = max(error_pct(settled(runs, nominal_code, supply)) for supply in SUPPLIES)
        print(f"code_nominal = {nominal_code}")
        print(f"supply_resid_pct = {residual:.6g}")
    finally:
        runs.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
