import math
import os
from pathlib import Path

import numpy as np

from .session import Session
from .wave import crossings, read_wrdata

OUTPUTS = ("v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(clk)", "i(vdd)")
TRIM_BITS = 6
IREF_1MHZ = 29.5e-9
STEADY_SPREAD = 0.03
RAMP = 1e-6
FIRST_CHECK = 4
STEP = 2
MAX_STEPS = 10
LENGTH = 400
PAUSED = [r"simulation interrupted"]


def environment():
    """The run's folder, header, netlist and supply, as the sign-off tool passes them."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


def long_runs():
    """True where LSP_LONG_RUNS=1 asks for the benches that one CI run cannot afford."""
    value = os.environ.get("LSP_LONG_RUNS", "").strip()
    if value not in ("", "0", "1"):
        raise RuntimeError(f"LSP_LONG_RUNS is '{value}', not 0 or 1")
    return value == "1"


def refusal(name, cost):
    """The plain line that a long bench prints instead of running in CI."""
    return f"{name}: not run in CI, because one corner costs {cost}; make long runs it with LSP_LONG_RUNS=1"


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


def settled_frequency(t, clk, vdd, periods=3, spread=STEADY_SPREAD):
    """Frequency over the last whole periods, None unless they agree within spread."""
    rising, _ = crossings(t, clk, vdd / 2)
    if rising.size < periods + 1:
        return None
    lengths = np.diff(rising[-(periods + 1):])
    if lengths.max() > (1 + spread) * lengths.min():
        return None
    return periods / (rising[-1] - rising[-(periods + 1)])


class MacroRuns:
    """The macro in one ngspice process, so that every run sees the same mismatch draw.

    A run starts from power-up and pauses every two periods. While it is paused the
    reference current and the trim word can be changed, so a search need not wait for
    the bias to start up again at every step.
    """

    def __init__(self, folder, header, netlist, root, vdd, iref=33e-9, extra_vectors=()):
        self.folder = Path(folder)
        self.vdd = vdd
        self.supply = vdd
        self.vectors = list(OUTPUTS) + list(extra_vectors)
        self.count = 0
        self.period = None
        self.stop = None
        self.code = None
        self.changed = 0.0
        deck = self.folder / "bench.sp"
        deck.write_text(deck_text(header, netlist, root, iref))
        self.session = Session(deck, cwd=self.folder)
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")

    def start(self, iref, code, f_guess, supply=None):
        """A new transient from power-up, paused at its first check."""
        self.supply = self.vdd if supply is None else supply
        self.code = code
        parameters = dict(iref=f"{iref:.6g}", supply=f"{self.supply:g}", **trim_parameters(code))
        self.session.command("destroy all")
        self.session.alter(**parameters)

        # delete drops the save list with the old stops, so the saves go back in
        self.session.command("delete all")
        self.session.command("save " + " ".join(self.vectors))
        self.period = 1 / f_guess
        self.changed = 0.0
        self.stop = RAMP + FIRST_CHECK * self.period
        last = RAMP + LENGTH * self.period
        self.session.command(f"stop when time = {self.stop:.6g}")
        self.session.command(f"tran {self.period / 500:.4g} {last:.6g} 0 {self.period / 200:.4g}",
                             expected=PAUSED)

    def change(self, iref=None, code=None, supply=None):
        """Alter the reference current, trim word or supply of the paused run.

        With nothing to alter, the next settle measures only periods from now on.
        """
        if iref is not None:
            self.session.command(f"alter iref = {iref:.6g}")
        if supply is not None:
            self.supply = supply
            self.session.command(f"alter vdd pwl = [ 0 0 {RAMP:g} {supply:g} ]")
        if code is not None:
            self.code = code
        if code is not None or supply is not None:
            for name, bit in trim_parameters(self.code).items():
                self.session.command(f"alter vt{name[1:]} = {self.supply * bit:g}")
        self.changed = self.stop

    def _resume(self):
        self.stop += STEP * self.period
        self.session.command(f"stop when time = {self.stop:.6g}")
        self.session.command("resume", expected=PAUSED)

    def _waves(self):
        self.count += 1
        name = f"run{self.count}.txt"
        self.session.command(f"wrdata {name} " + " ".join(self.vectors))
        return read_wrdata(self.folder / name)

    def settle(self, spread=STEADY_SPREAD, steps=MAX_STEPS):
        """Resume until the last three periods since the last change agree within spread.

        Returns the frequency (None when no step settles) and the waves.
        """
        for step in range(steps):
            if step or self.changed:
                self._resume()
            waves = self._waves()
            recent = waves.time >= self.changed
            f = settled_frequency(waves.time[recent], waves["clk"][recent], self.supply, spread=spread)
            if f is not None:
                return f, waves
        return None, waves

    def close(self):
        self.session.close()
