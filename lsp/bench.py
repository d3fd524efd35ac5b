import math
import os
from pathlib import Path

import numpy as np

from .session import Session
from .wave import crossings, read_wrdata

OUTPUTS = ("v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(clk)", "i(vdd)")
TRIM_BITS = 6
IREF_1MHZ = 25e-9
STEADY_SPREAD = 0.03


def environment():
    """The run's folder, header, netlist and supply, as the sign-off tool passes them."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


def deck_text(header, netlist, root, iref):
    """The harness of the deck benches, with the enable tied high through its driver."""
    harness = (Path(root) / "benches" / "harness.spice").read_text()
    harness = harness.replace("$ROOT", str(Path(root)))
    return f"""* LargeSpanPulser macro, driven by a command bench
.include {header}
.include {netlist}
{harness}
.param iref={iref:g}
ren vdd en 5k
.end
"""


def trim_parameters(code):
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"trim code {code} is out of range")
    return {f"b{bit}": (code >> bit) & 1 for bit in range(TRIM_BITS)}


def settled_frequency(t, clk, vdd, periods=3):
    """Frequency over the last whole periods, None unless they agree within 3%."""
    rising, _ = crossings(t, clk, vdd / 2)
    if rising.size < periods + 1:
        return None
    lengths = np.diff(rising[-(periods + 1):])
    if lengths.max() > (1 + STEADY_SPREAD) * lengths.min():
        return None
    return periods / (rising[-1] - rising[-(periods + 1)])


class MacroRuns:
    """The macro in one ngspice process, so that every run sees the same mismatch draw."""

    def __init__(self, folder, header, netlist, root, vdd, iref=33e-9, extra_vectors=()):
        self.folder = Path(folder)
        self.vdd = vdd
        self.vectors = list(OUTPUTS) + list(extra_vectors)
        self.count = 0
        deck = self.folder / "bench.sp"
        deck.write_text(deck_text(header, netlist, root, iref))
        self.session = Session(deck, cwd=self.folder)
        self.session.command("save " + " ".join(self.vectors))

    def run(self, iref, code, f_guess, supply=None, periods=7.5):
        """One transient at a reference current, trim code and supply; returns the waves."""
        supply = self.vdd if supply is None else supply
        period = 1 / f_guess
        stop = 1e-6 + periods * period
        parameters = dict(iref=f"{iref:.6g}", supply=f"{supply:g}", **trim_parameters(code))
        self.session.alter(**parameters)
        self.session.command(f"tran {period / 500:.4g} {stop:.4g} 0 {period / 200:.4g}")
        self.count += 1
        name = f"run{self.count}.txt"
        self.session.command(f"wrdata {name} " + " ".join(self.vectors))
        return read_wrdata(self.folder / name)

    def frequency(self, iref, code, f_guess, supply=None):
        waves = self.run(iref, code, f_guess, supply)
        return settled_frequency(waves.time, waves["clk"], supply or self.vdd), waves

    def close(self):
        self.session.close()
