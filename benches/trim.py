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


def search(runs, supply, measured):
    """The trim search, run directly on the transistors, rounding as the logic does."""
    def count_at(code):
        f, _ = runs.frequency(IREF_1MHZ, code, TARGET, supply)
        if f is None:
            raise RuntimeError(f"no steady clock at code {code}, {supply} V")
        measured[(code, supply)] = f
        return count_from_frequency(f)

    code, _ = sar(count_at)
    return code


def error_pct(f):
    return 100 * abs(f / TARGET - 1)


def main():
    folder, header, netlist, vdd = environment()
    runs = MacroRuns(folder, header, netlist, ROOT, vdd, iref=IREF_1MHZ)
    measured = {}
    try:
        code = search(runs, vdd, measured)

        # verification in the same process, so with the same mismatch draw
        verified, _ = runs.frequency(IREF_1MHZ, code, TARGET, vdd)
        if verified is None:
            raise RuntimeError(f"no steady clock at the chosen code {code}")
        print(f"code = {code}")
        print(f"f_search_mhz = {measured[(code, vdd)] * 1e-6:.6g}" if (code, vdd) in measured else
              f"f_search_mhz = {verified * 1e-6:.6g}")
        print(f"f_verify_mhz = {verified * 1e-6:.6g}")
        print(f"freq_err_pct = {error_pct(verified):.6g}")
        print(f"spread_pct = {error_pct(measured[(MIDDLE, vdd)]):.6g}")

        # trim at the nominal supply, then check both supply ends
        nominal_code = code if abs(vdd - NOMINAL) < 1e-9 else search(runs, NOMINAL, measured)
        residuals = []
        for supply in SUPPLIES:
            f, _ = runs.frequency(IREF_1MHZ, nominal_code, TARGET, supply)
            if f is None:
                raise RuntimeError(f"no steady clock at code {nominal_code}, {supply} V")
            residuals.append(error_pct(f))
        print(f"code_nominal = {nominal_code}")
        print(f"supply_resid_pct = {max(residuals):.6g}")
    finally:
        runs.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
