import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lsp import measure
from lsp.bench import IREF_1MHZ, MacroRuns, environment, long_runs, refusal
from lsp.crowbar import worst_crowbar_pct
from lsp.devices import current_vector, halves
from lsp.search import secant

TARGETS = (("50k", 50e3), ("1m", 1e6), ("5m", 5e6))
INVERTERS = (("xc1", "lsp_cinv"), ("xc2", "lsp_cinv_gated"))
MIDDLE = 32
ITERATIONS = 3
SPREAD = 0.01
MAX_FIRST = 6
CHANGE_STEPS = 3


def inverter_vectors(netlist_text):
    vectors = {}
    for cell in range(4):
        for instance, subcircuit in INVERTERS:
            p_device, n_device = halves(netlist_text, subcircuit)
            path = f"xdut.xring.xcell{cell}.{instance}"
            vectors[path] = (current_vector(path, p_device, "sg13_lv_pmos"),
                             current_vector(path, n_device, "sg13_lv_nmos"))
    return vectors


def last_periods(waves, vdd, count=3):
    rising, _ = measure.periods(waves.time, waves["clk"], vdd)
    if len(rising) < count + 1:
        return None
    return float(rising[-(count + 1)]), float(rising[-1])


def main():
    if not long_runs():
        print(refusal("sweep", "over 30 CPU minutes on the schematic (the last CI run stopped it at the limit at tt)"))
        return 1
    folder, header, netlist, vdd = environment()

    # a mismatch sample skips 50 kHz, the longest point, so its figures carry another name
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    targets = (TARGETS[1], TARGETS[2]) if sample else (TARGETS[1], TARGETS[2], TARGETS[0])
    suffix = "_1m5m" if sample else ""
    if sample:
        print("sweep: mismatch sample at 1 MHz and 5 MHz only, 50 kHz is not run")
    vectors = inverter_vectors(netlist.read_text())
    extra = [vector for pair in vectors.values() for vector in pair]
    runs = MacroRuns(folder, header, netlist, ROOT, vdd, extra_vectors=extra)
    figures = {}
    failed = []
    energy = {}
    scale = IREF_1MHZ / 1e6
    try:
        for label, target in targets:
            kept = {}
            guess = scale * target
            runs.start(guess, MIDDLE, target)
            current = guess

            def measure_at(iref):
                nonlocal current
                if iref != current:
                    runs.change(iref=iref)
                    current = iref
                f, waves = runs.settle(SPREAD, CHANGE_STEPS if kept else MAX_FIRST)
                kept[iref] = waves
                return f

            result = secant(measure_at, target, guess, guess * 1.1, iterations=ITERATIONS)
            if result.f is None:
                failed.append(f"{label}: no steady run in {len(result.trials)} tries")
                continue
            unit, factor = ("khz", 1e-3) if target < 1e6 else ("mhz", 1e-6)
            figures[f"f_{label}_{unit}"] = result.f * factor
            if not result.converged:
                failed.append(f"{label}: reached {result.f:.4g} Hz, more than 3% off")
            scale = result.x / result.f

            waves = kept[result.x]
            window = last_periods(waves, vdd)
            phases = [waves[name] for name in ("ph0", "ph1", "ph2", "ph3")]
            for name, value in (("asym_pct", measure.asymmetry_pct(waves.time, phases, vdd, window)),
                                ("gap_ns", measure.gap_ns(waves.time, phases, vdd, window)),
                                ("crowbar_pct", worst_crowbar_pct(
                                    waves.time, [(waves[p], waves[n]) for p, n in vectors.values()],
                                    vdd, waves["clk"], window))):
                if value is None:
                    failed.append(f"{label}: no {name}")
                    continue
                worse = max if name != "gap_ns" else min
                key = name.replace("_", suffix + "_", 1) if suffix else name
                figures[key] = value if key not in figures else worse(figures[key], value)
            energy[label] = measure.energy_per_period(waves.time, [waves["i(vdd)"]], vdd, waves["clk"], window)
    finally:
        runs.close()

    if energy.get("50k") and energy.get("1m"):
        figures["e_ratio"] = energy["50k"] / energy["1m"]
        figures["e_1m_pj"] = energy["1m"] * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in failed:
        print(f"sweep failed: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
