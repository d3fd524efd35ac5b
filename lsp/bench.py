import math
import os
from pathlib import Path

import numpy as np

from .session import Session
from .wave import crossings, read_wrdata

OUTPUTS = ("v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(clk)", "i(vdd)")
BIAS_LINES = ("v(xdut.vbn)", "v(xdut.vbp)")
TRIM_BITS = 6
IREF_1MHZ = 30e-9
STEADY_SPREAD = 0.03
RAMP = 1e-6
FIRST_CHECK = 4
STEP = 2
MAX_STEPS = 10
LENGTH = 400
PAUSED = [r"simulation interrupted"]

# the harness source that sets IREF, so that a paused run can alter it
REFERENCE_SOURCE = "viset"

# with the ring stopped the bias settles in chunks until both lines move less than BIAS_MOVE
SETTLE_PERIODS = 3
MAX_SETTLES = 8
BIAS_MOVE = 0.3e-3

# the running ring is then read over READ_PERIODS that agree within the spread
READ_PERIODS = 3
MAX_READS = 4


def environment():
    """The run's folder, header, netlist and supply, as the sign-off tool passes them."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


def mismatch_sample():
    """The seed of a mismatch sample run, or None for a corner run."""
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if not seed:
        return None
    if not seed.isdigit():
        raise RuntimeError(f"SIGNOFF_SEED is '{seed}', not a seed")
    return int(seed)


def long_runs():
    """True where LSP_LONG_RUNS=1 asks for the benches that one CI run cannot afford."""
    value = os.environ.get("LSP_LONG_RUNS", "").strip()
    if value not in ("", "0", "1"):
        raise RuntimeError(f"LSP_LONG_RUNS is '{value}', not 0 or 1")
    return value == "1"


def refusal(name, cost):
    """The plain line that a long bench prints instead of running in CI."""
    return (f"{name}: not run in CI, because one corner costs {cost} on the schematic, where the whole "
            "macro takes about 40 CPU seconds per simulated microsecond at 1 MHz; "
            "make long runs it with LSP_LONG_RUNS=1")


def deck_text(header, netlist, root, iref):
    """The harness of the deck benches, with the enable high through its driver."""
    harness = (Path(root) / "benches" / "harness.spice").read_text()
    harness = harness.replace("$ROOT", str(Path(root)))
    return f"""* LargeSpanPulser macro, driven by a command bench
.include {header}
.include {netlist}
{harness}
.param iref={iref:g}
ven en_source 0 {{supply}}
ren en_source en 5k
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
        self.vectors = list(OUTPUTS) + [name for name in BIAS_LINES if name not in extra_vectors] + list(extra_vectors)
        self.count = 0
        self.period = None
        self.stop = None
        self.code = None
        self.enabled = True
        self.changed = 0.0
        deck = self.folder / "bench.sp"
        deck.write_text(deck_text(header, netlist, root, iref))
        self.session = Session(deck, cwd=self.folder)
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")

    def start(self, iref, code, f_guess, supply=None, enabled=True, first_check=FIRST_CHECK):
        """A new transient from power-up, paused at its first check."""
        self.supply = self.vdd if supply is None else supply
        self.code = code
        parameters = dict(iref=f"{iref:.6g}", supply=f"{self.supply:g}", **trim_parameters(code))
        self.session.command("destroy all")
        self.session.alter(**parameters)
        self.enabled = enabled
        if not enabled:
            self.session.command("alter ven = 0")

        # delete drops the save list with the old stops, so the saves go back in
        self.session.command("delete all")
        self.session.command("save " + " ".join(self.vectors))
        self.period = 1 / f_guess
        self.changed = 0.0
        self.stop = RAMP + first_check * self.period
        last = RAMP + LENGTH * self.period
        self.session.command(f"stop when time = {self.stop:.6g}")
        self.session.command(f"tran {self.period / 500:.4g} {last:.6g} 0 {self.period / 200:.4g}",
                             expected=PAUSED)

    def change(self, iref=None, code=None, supply=None):
        """Alter the reference current, trim word or supply of the paused run.

        With nothing to alter, the next settle measures only periods from now on.
        """
        if iref is not None:
            self.session.command(f"alter {REFERENCE_SOURCE} = {iref:.6g}")
        if supply is not None:
            self.supply = supply
            self.session.command(f"alter vdd pwl = [ 0 0 {RAMP:g} {supply:g} ]")
        if code is not None:
            self.code = code
        if code is not None or supply is not None:
            for name, bit in trim_parameters(self.code).items():
                self.session.command(f"alter vt{name[1:]} = {self.supply * bit:g}")
            self.enable(self.enabled)
        self.changed = self.stop

    def enable(self, on):
        """Drive EN high or low in the paused run; low stops the ring once the wave in flight ends."""
        self.enabled = on
        self.session.command(f"alter ven = {self.supply if on else 0:g}")
        self.changed = self.stop

    def wait(self, periods):
        """Resume for a number of periods and return the waves."""
        self.stop += periods * self.period
        self.session.command(f"stop when time = {self.stop:.6g}")
        self.session.command("resume", expected=PAUSED)
        return self._waves()

    def hold_codes(self, iref, codes, hold, lead, vectors, largest_step, supply=None):
        """A transient from power-up with EN low and the trim word stepped through codes.

        Code k is applied from lead + k hold on. Returns the waves of vectors and the
        start time of each code.
        """
        self.supply = self.vdd if supply is None else supply
        self.session.command("destroy all")
        self.session.alter(iref=f"{iref:.6g}", supply=f"{self.supply:g}", **trim_parameters(codes[0]))
        self.session.command("alter ven = 0")
        starts = [lead + index * hold for index in range(len(codes))]
        edge = hold / 1000
        for bit in range(TRIM_BITS):
            points = [(0.0, self.supply * ((codes[0] >> bit) & 1))]
            for start, code in zip(starts[1:], codes[1:]):
                level = self.supply * ((code >> bit) & 1)
                points += [(start, points[-1][1]), (start + edge, level)]
            text = " ".join(f"{time:.9g} {level:g}" for time, level in points)
            self.session.command(f"alter vt{bit} pwl = [ {text} ]")
        self.session.command("delete all")
        self.session.command("save " + " ".join(vectors))
        # the run goes a little past the last hold so that its window is whole
        end = starts[-1] + 1.02 * hold
        self.session.command(f"tran {largest_step / 2:.4g} {end:.6g} 0 {largest_step:.4g}")
        self.count += 1
        name = f"run{self.count}.txt"
        self.session.command(f"wrdata {name} " + " ".join(vectors))
        self.code = None
        return read_wrdata(self.folder / name), starts

    def _resume(self, periods=STEP):
        self.stop += periods * self.period
        self.session.command(f"stop when time = {self.stop:.6g}")
        self.session.command("resume", expected=PAUSED)

    def _waves(self):
        self.count += 1
        name = f"run{self.count}.txt"
        self.session.command(f"wrdata {name} " + " ".join(self.vectors))
        return read_wrdata(self.folder / name)

    def settle(self, spread=STEADY_SPREAD, steps=MAX_STEPS, first=STEP, step=STEP, periods=3):
        """Resume until the last periods since the last change agree within spread.

        The first resume runs first periods and each later one step periods. Returns the
        frequency (None when no step settles) and the waves.
        """
        for count in range(steps):
            if count or self.changed:
                self._resume(step if count else first)
            waves = self._waves()
            recent = waves.time >= self.changed
            f = settled_frequency(waves.time[recent], waves["clk"][recent], self.supply, periods, spread)
            if f is not None:
                return f, waves
        return None, waves

    def settle_stopped(self, chunk=SETTLE_PERIODS, count=MAX_SETTLES, move=BIAS_MOVE):
        """With EN low, resume until VBN and VBP each move less than move over a chunk."""
        if self.enabled:
            raise RuntimeError("the bias is settled with the ring stopped, and EN is high")
        for _ in range(count):
            since = self.stop
            waves = self.wait(chunk)
            recent = waves.time >= since
            if recent.sum() < 2:
                raise RuntimeError("no points in the last settling chunk")
            moved = max(abs(float(waves[name][recent][-1] - waves[name][recent][0])) for name in BIAS_LINES)
            if moved < move:
                return moved
        raise RuntimeError(f"VBN or VBP still moves {moved * 1e3:.3g} mV a chunk after {count} chunks")

    def read(self, spread=STEADY_SPREAD, periods=READ_PERIODS, extra=MAX_READS):
        """Raise EN, run until the last periods agree within spread, and stop the ring again.

        Returns the frequency (None when no read settles), the waves and the time EN rose.
        """
        self.enable(True)
        since = self.stop
        waves = self.wait(periods + 1)
        f = None
        for count in range(extra + 1):
            recent = waves.time >= since
            f = settled_frequency(waves.time[recent], waves["clk"][recent], self.supply, periods, spread)
            if f is not None or count == extra:
                break
            waves = self.wait(1)
        self.enable(False)
        return f, waves, since

    def close(self):
        self.session.close()
