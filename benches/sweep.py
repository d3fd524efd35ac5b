import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lsp import measure
from lsp.bench import IREF_1MHZ, MacroRuns, environment, long_runs, mismatch_sample, refusal
from lsp.crowbar import worst_crowbar_pct
from lsp.devices import current_vector, halves
from lsp.kick import kick_mv, kicking_source, line_capacitance_at, ripple_mv
from lsp.netlist import fixed_capacitance, gate_devices, macro_devices
from lsp.search import secant
from lsp.session import NgspiceError, error_lines

TARGETS = (("1m", 1e6), ("5m", 5e6), ("50k", 50e3))
INVERTERS = (("xc1", "lsp_cinv"), ("xc2", "lsp_cinv_gated"))
KICK_CELL = "xring.xcell0.xc1"
MIDDLE = 32
ITERATIONS = 3
SPREAD = 0.01
AFTER_CHANGE = 4
MAX_CHECKS = 6

SAMPLES_NOT_RUN = ("sweep: mismatch samples are not run in this CI, because ten samples of the three-point "
                   "sweep would take about {minutes} CPU minutes of the 120 that one CI run may use")
MINUTES_PER_SAMPLE = 110


def inverter_vectors(netlist_text):
    vectors = {}
    for cell in range(4):
        for instance, subcircuit in INVERTERS:
            p_device, n_device = halves(netlist_text, subcircuit)
            path = f"xdut.xring.xcell{cell}.{instance}"
            vectors[path] = (current_vector(path, p_device, "sg13_lv_pmos"),
                             current_vector(path, n_device, "sg13_lv_nmos"))
    return vectors


def kick_sources(devices):
    """For VBN and VBP: the kicking source of C1 in cell 0, its switch node, the line's gates and fixed capacitance."""
    lines = {}
    for line in ("vbn", "vbp"):
        stack, node = kicking_source(devices, KICK_CELL, line)
        lines[line] = dict(
            c_gs=[f"@n.xdut.{path}.n{model}[cgs]" for path, model in stack],
            node=f"v(xdut.{node})",
            gates=[f"@n.xdut.{where}.n{kind}[cgg]" for where, kind in gate_devices(devices, line)],
            fixed=fixed_capacitance(devices, line),
        )
    return lines


def last_periods(waves, vdd, count=3):
    rising, _ = measure.periods(waves.time, waves["clk"], vdd)
    if len(rising) < count + 1:
        return None
    return float(rising[-(count + 1)]), float(rising[-1])


def stopped(label, error):
    """The line that a point stopped by ngspice leaves, so that the sweep goes on to the next point."""
    lines = str(error).splitlines()
    reasons = error_lines(lines[1:])
    reason = reasons[0] if reasons else lines[0]
    print(f"sweep: {label} stopped: {reason}")
    return f"{label}: {reason}"


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    # line by line, so that a run stopped late still shows the points it reached
    sys.stdout.reconfigure(line_buffering=True)
    if mismatch_sample() is not None:
        print(SAMPLES_NOT_RUN.format(minutes=10 * MINUTES_PER_SAMPLE))
        return 1
    if not long_runs():
        print(refusal("sweep", "about 25 CPU minutes at tt for the 1 MHz and 5 MHz points, before the 50 kHz "
                               "point stopped with timestep too small"))
        return 1

    folder, header, netlist, vdd = environment()
    vectors = inverter_vectors(netlist.read_text())
    lines = kick_sources(macro_devices(netlist, ROOT))
    extra = [vector for pair in vectors.values() for vector in pair]
    for line in lines.values():
        extra += line["c_gs"] + [line["node"]]
    runs = MacroRuns(folder, header, netlist, ROOT, vdd, extra_vectors=extra)
    figures = {}
    failed = []
    energy = {}
    scale = IREF_1MHZ / 1e6
    try:
        for label, target in TARGETS:
            point = {}
            kept = {}
            guess = scale * target
            try:
                runs.start(guess, MIDDLE, target)
            except NgspiceError as error:
                failed.append(stopped(label, error))
                continue
            current = guess

            # each check after a change runs one more period
            def measure_at(iref):
                nonlocal current
                if iref != current:
                    runs.change(iref=iref)
                    current = iref
                f, waves = runs.settle(SPREAD, MAX_CHECKS, first=AFTER_CHANGE, step=1)
                kept[iref] = waves
                return f

            try:
                result = secant(measure_at, target, guess, guess * 1.1, iterations=ITERATIONS)
            except NgspiceError as error:
                failed.append(stopped(label, error))
                continue
            if result.f is None:
                failed.append(f"{label}: no steady run in {len(result.trials)} tries")
                print(f"sweep: no steady run at {label} in {len(result.trials)} tries")
                continue
            unit, factor = ("khz", 1e-3) if target < 1e6 else ("mhz", 1e-6)
            point[f"f_{label}_{unit}"] = result.f * factor
            if not result.converged:
                failed.append(f"{label}: reached {result.f:.4g} Hz, more than 3% off")
            scale = result.x / result.f

            waves = kept[result.x]
            window = last_periods(waves, vdd)
            t = waves.time
            phases = [waves[name] for name in ("ph0", "ph1", "ph2", "ph3")]
            asymmetry = measure.asymmetry_pct(t, phases, vdd, window)
            for name, value in (("asym_pct", asymmetry),
                                ("gap_ns", measure.gap_ns(t, phases, vdd, window)),
                                ("crowbar_pct", worst_crowbar_pct(
                                    t, [(waves[p], waves[n]) for p, n in vectors.values()],
                                    vdd, waves["clk"], window))):
                if value is None:
                    failed.append(f"{label}: no {name}")
                    continue
                measure.keep_worst(figures, name, value, lowest=name == "gap_ns")
                point[name.replace("_", f"_{label}_", 1)] = value

            # bias line ripple and the kick that one source's switch node leaves on its line
            for line, half in (("vbn", "n"), ("vbp", "p")):
                source = lines[line]
                # hundreds of stacked segments sit on each line, so their gate capacitance is read
                # once at the pause that ends the search rather than saved through the run
                capacitance = line_capacitance_at(lambda name: runs.session.values(name)[name],
                                                  source["gates"], source["fixed"])
                point[f"ripple_{line}_{label}_mv"] = ripple_mv(t, waves[f"v(xdut.{line})"], window)
                # the segments of a stack are summed, which bounds the kick from above because
                # the inner nodes of the stack swing less than its switch node
                c_gs = sum(waves[name] for name in source["c_gs"])
                point[f"kick_{half}_{label}_mv"] = kick_mv(t, c_gs, waves[source["node"]], capacitance, window)
                point[f"c_{line}_{label}_ff"] = capacitance * 1e15
            energy[label] = measure.energy_per_period(t, [waves["i(vdd)"]], vdd, waves["clk"], window)
            show(point)
    finally:
        runs.close()

    if energy.get("50k") and energy.get("1m"):
        figures["e_ratio"] = energy["50k"] / energy["1m"]
        figures["e_1m_pj"] = energy["1m"] * 1e12
    show(figures)
    for line in failed:
        print(f"sweep failed: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
