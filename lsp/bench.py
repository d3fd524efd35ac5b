import math
import os
import re
from pathlib import Path

import numpy as np

from .netlist import flatten, subcircuits
from .session import Session
from .wave import crossings, read_wrdata

OUTPUTS = ("v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(clk)", "i(vdd)")
BIAS_LINES = ("v(xdut.vbn)", "v(xdut.vbp)")
TRIM_BITS = 6
IREF_1MHZ = 30e-9

# the pin's lowest and highest currents, at which the span is judged
IREF_LOW = 0.27e-9
IREF_HIGH = 350e-9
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


# the blocks that set the frequency, driven through pauses of one transient
CORE_TAPS = tuple(f"v(a{index})" for index in range(4)) + tuple(f"v(r{index})" for index in range(4))
CORE_STATE = ("v(run)", "v(aid)", "v(vbn)", "v(vbp)", "v(en)")
CORE_CLOCK = "r0"

# edge of EN's rise when it is set before the transient starts
LOGIC_EDGE = 2e-9

# a read is the frequency of the last READ_PERIODS periods once they agree within READ_SPREAD
READ_PERIODS = 2
READ_SPREAD = 0.005
MOST_READ_PERIODS = 8

# A running read pauses every tenth of a period and gives up once it has taken more time points
# than POINTS_PER_PERIOD for each period run, with one period's worth to spare. A running period
# takes about 2400 points at 1 MHz and 2700 at 0.27 nA (tt); at ff and 0.27 nA the run took
# about 3000 points a microsecond once EN rose.
READ_PIECE = 0.1
POINTS_PER_PERIOD = 10000


def cpu_seconds(pid):
    """User and system CPU time of a running process, from /proc."""
    text = Path(f"/proc/{pid}/stat").read_text()
    fields = text.rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


# A run that stops with "timestep too small" in a regenerative snap is made again in a new
# process with a shorter largest step, because whether it stops there turns on the step history.
STEP_SCALES = (1.0, 0.8, 0.64)


def stopped_step(error):
    """Where the simulator gave up with a step below its floor, as a plain phrase, or None."""
    for line in str(error).splitlines():
        if "timestep too small" in line.lower():
            found = re.search(r"time = ([-+0-9.eE]+)", line)
            where = f" at {float(found.group(1)) * 1e6:.4g} us" if found else ""
            return f"the step fell below the simulator's floor{where}"
    return None


def core_devices(netlist, root):
    """Kit devices of lsp_core from the run's cell netlist, the project's SPICE levels and the core."""
    root = Path(root)
    paths = sorted((root / "spice").glob("*.spice")) + [root / "benches" / "core.spice"]
    return flatten(subcircuits(Path(netlist).read_text(), *(path.read_text() for path in paths)), "lsp_core")


def core_deck_text(header, netlist, root, options=""):
    """The DAC, bias, start and ring with their harness, on the sign-off tool's header and cells."""
    harness = (Path(root) / "benches" / "core_harness.spice").read_text()
    harness = harness.replace("$ROOT", str(Path(root)))
    option = f".option {options}\n" if options else ""
    return f"""* LargeSpanPulser trim DAC, bias, start and ring, driven by a command bench
.include {header}
.include {netlist}
{harness}
{option}.end
"""


def law_frequency(iref, code=32):
    """A first guess of f from the ring's law, for the pause lengths of a run."""
    if not iref > 0:
        raise ValueError(f"reference current {iref} A is not positive")
    trim_parameters(code)
    return 1e6 * (iref / IREF_1MHZ) ** 0.72 * (1 + 0.012 * (code - 32))


def agreeing_frequency(t, clk, vdd, since, periods=READ_PERIODS, spread=READ_SPREAD):
    """Frequency of the last periods after since, None until they agree within spread."""
    t = np.asarray(t, dtype=float)
    recent = t >= since
    if recent.sum() < 2:
        return None
    return settled_frequency(t[recent], np.asarray(clk, dtype=float)[recent], vdd, periods, spread)


class CoreRuns:
    """DAC, bias, start and ring in one ngspice process, so every run sees the same mismatch draw.

    A run starts from power-up with EN low. It pauses at chosen times, and while it is paused
    IREF, TRIM, the supply and EN can be changed. The bias is settled with the ring stopped,
    where a period costs a tenth of a running one.
    """

    def __init__(self, folder, header, netlist, root, vdd, vectors=CORE_TAPS + CORE_STATE, options=""):
        self.folder = Path(folder)
        self.vdd = vdd
        self.supply = vdd
        self.vectors = list(vectors)
        for needed in (f"v({CORE_CLOCK})", "v(vbn)", "v(vbp)", "v(aid)", "v(run)"):
            if needed not in self.vectors:
                self.vectors.append(needed)
        self.count = 0
        self.period = None
        self.stop = 0.0
        self.code = None
        self.iref = None
        self.enabled = False
        self.events = []
        self.window = None
        self.levels = {}
        self.rise = None
        self.reason = None
        self.step_scale = 1.0
        deck = self.folder / "core.sp"
        deck.write_text(core_deck_text(header, netlist, root, options))
        self.session = Session(deck, cwd=self.folder)

        # every command goes to a log with the CPU time spent before it, to show where a run stalls
        self.log = open(self.folder / "core_commands.log", "a")
        command = self.session.command

        def logged(text, expected=()):
            self.log.write(f"{self.cpu_seconds():9.1f} s  {text}\n")
            self.log.flush()
            return command(text, expected)

        self.session.command = logged
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")

    def power_up(self, iref, code, period, supply=None, length=2000, enable_at=None, largest=None):
        """A new transient from power-up with EN low, paused once the supply has ramped.

        The largest step is step_scale times a two-hundredth of period unless largest gives
        it, and the run may go on for length periods. EN rises at enable_at where it is given, without a pause.
        """
        self.supply = self.vdd if supply is None else supply
        self.code, self.iref, self.period = code, iref, period
        self.session.command("destroy all")
        self.session.alter(iref=f"{iref:.6g}", supply=f"{self.supply:g}", **trim_parameters(code))
        self.levels = {REFERENCE_SOURCE: iref, "vdd": self.supply, "ven": 0.0}
        self.levels.update({f"vt{name[1:]}": self.supply * bit for name, bit in trim_parameters(code).items()})
        self.enabled = False
        self.events = [(0.0, "power-up")]
        self.rise = None
        self.stop = 0.0
        if enable_at is not None:
            self.schedule_enable(enable_at)

        # delete drops the save list with the old stops, so the saves go back in
        self.session.command("delete all")
        self.session.command("save " + " ".join(self.vectors))
        self.stop = RAMP + period
        self.session.command(f"stop when time = {self.stop:.12g}")
        last = RAMP + length * period
        largest = self.step_scale * period / 200 if largest is None else largest
        self.session.command(f"tran {largest / 2.5:.4g} {last:.6g} 0 {largest:.4g}", expected=PAUSED)

    def wait(self, periods):
        """Resume for a number of periods."""
        self.wait_time(periods * self.period)

    def wait_time(self, seconds):
        """Resume for a time."""
        self.stop += seconds
        self.session.command(f"stop when time = {self.stop:.12g}")
        self.session.command("resume", expected=PAUSED)

    def points(self):
        """Time points of the run so far."""
        return int(self.session.values("length(time)")["length(time)"])

    def _run_to(self, time, since, first):
        """Resume to time in pieces, or say why the run was given up.

        The count of time points since since may not pass POINTS_PER_PERIOD a period run.
        """
        while self.stop < time - 1e-15:
            self.wait_time(min(time - self.stop, READ_PIECE * self.period))
            taken = self.points() - first
            allowed = POINTS_PER_PERIOD * ((self.stop - since) / self.period + 1)
            if taken > allowed:
                return (f"{taken} time points in {(self.stop - since) / self.period:.2f} periods after EN rose, "
                        f"more than {POINTS_PER_PERIOD} a period")
        return None

    def _rising(self, since):
        waves = self.waves((f"v({CORE_CLOCK})",))
        rising, _ = crossings(waves.time, waves[CORE_CLOCK], self.supply / 2)
        return waves, rising[rising > since]

    def run_periods(self, count):
        """Resume until count whole periods of R0 have passed, and return how many did.

        The run gives up once no edge has come for three periods of the latest estimate.
        """
        since = self.stop
        self.wait(count + 0.05)
        while True:
            _, rising = self._rising(since)
            if rising.size >= 2:
                self.period = float(rising[-1] - rising[-2])
            if rising.size >= count + 1:
                return count
            last = rising[-1] if rising.size else since
            if self.stop - last >= 3 * self.period:
                return max(rising.size - 1, 0)
            self.wait(max(last + 1.05 * self.period - self.stop, 0.1 * self.period) / self.period)

    def schedule(self, source, points):
        """Give a piecewise-linear source new corners (time, level) after the pause.

        ngspice takes the corners of a source as breakpoints only when the transient starts,
        so this is for changes set before it starts. A corner set during a run can fall
        inside a step, and at low IREF that stops the run at the next step.
        """
        before = self.levels.get(source, 0.0)
        corners = [(0.0, before)] + ([(self.stop, before)] if self.stop > 0 else [])
        corners += [(float(time), float(level)) for time, level in points]
        if any(later <= earlier for (earlier, _), (later, _) in zip(corners, corners[1:])):
            raise ValueError(f"the corners of {source} do not follow the pause in time order")
        self.levels[source] = corners[-1][1]
        text = " ".join(f"{time:.12g} {level:.6g}" for time, level in corners)
        self.session.command(f"alter {source} pwl = [ {text} ]")

    def schedule_enable(self, time):
        """EN rises at a time given before the transient starts; the next read counts from it."""
        self.schedule("ven", [(time, 0.0), (time + LOGIC_EDGE, self.supply)])
        self.levels["ven"] = 0.0
        self.rise = time
        self.events.append((time, "EN high"))

    def _set(self, source, level):
        """Set a source to a new level at the pause; the harness's RC gives the edge."""
        self.levels[source] = level
        self.session.command(f"alter {source} pwl = [ 0 {level:.6g} 1 {level:.6g} ]")

    def change(self, iref=None, code=None, supply=None):
        """Set IREF, the trim word or the supply of the paused run to new values."""
        if iref is not None:
            self.iref = iref
            self._set(REFERENCE_SOURCE, iref)
            self.events.append((self.stop, f"IREF {iref * 1e9:.4g} nA"))
        if supply is not None:
            self.supply = supply
            self._set("vdd", supply)
            self.events.append((self.stop, f"supply {supply:g} V"))
        if code is not None:
            trim_parameters(code)
            self.code = code
            self.events.append((self.stop, f"TRIM {code}"))
        if code is not None or supply is not None:
            for name, bit in trim_parameters(self.code).items():
                self._set(f"vt{name[1:]}", self.supply * bit)
            if self.enabled:
                self._set("ven", self.supply)

    def enable(self, on):
        """Drive EN in the paused run; low stops the ring once the wave in flight ends."""
        self.enabled = on
        self._set("ven", self.supply if on else 0.0)
        self.events.append((self.stop, "EN high" if on else "EN low"))

    def waves(self, vectors=None):
        """The run so far, for the named vectors or every saved one."""
        self.count += 1
        name = f"run{self.count}.txt"
        self.session.command(f"wrdata {name} " + " ".join(vectors or self.vectors))
        return read_wrdata(self.folder / name, repeated_times=True)

    def _bias_state(self, since):
        waves = self.waves(("v(vbn)", "v(vbp)", "v(aid)", "v(run)"))
        recent = waves.time >= since
        if recent.sum() < 2:
            raise RuntimeError("no points in the last settling chunk")
        moved = max(abs(float(waves[name][recent][-1] - waves[name][recent][0])) for name in ("vbn", "vbp"))
        aid = float(waves["aid"][-1]) > self.supply / 2
        run = float(waves["run"][-1]) > self.supply / 2
        return moved, aid, run

    def settled_before(self, time, chunk=SETTLE_PERIODS, move=BIAS_MOVE):
        """Run with EN low up to just before time, and say why the bias was not settled, or None.

        The test is that of settle, over the chunk that ends a fiftieth of a period before time.
        """
        end = time - self.period / 50
        while self.stop < end - chunk * self.period:
            self.wait(min(chunk, (end - chunk * self.period - self.stop) / self.period))
        since = self.stop
        self.wait_time(end - self.stop)
        moved, aid, run = self._bias_state(since)
        if moved >= move:
            return f"a line moving {moved * 1e3:.3g} mV over the last {chunk} periods"
        if aid and run:
            return "the start aid still on"
        return None

    def settle(self, chunk=SETTLE_PERIODS, most=MAX_SETTLES, move=BIAS_MOVE):
        """With EN low, resume chunk by chunk until the bias has settled; the periods it took.

        Settled means that VBN and VBP each move less than move over a chunk, and that the
        start aid has ended or the start circuit holds the ring in reset (RUN low). A start
        circuit that re-arms while EN is low keeps its aid on until EN rises.
        """
        if self.enabled:
            raise RuntimeError("the bias is settled with the ring stopped, and EN is high")
        begin = self.stop
        for count in range(1, most + 1):
            since = self.stop
            self.wait(chunk)
            moved, aid, run = self._bias_state(since)
            if moved < move and (not aid or not run):
                return (self.stop - begin) / self.period
        state = "the aid still on" if aid else f"a line moving {moved * 1e3:.3g} mV a chunk"
        raise RuntimeError(f"the bias did not settle in {most} chunks of {chunk} periods with EN low, "
                           f"{state}")

    def read(self, periods=READ_PERIODS, spread=READ_SPREAD, most=MOST_READ_PERIODS):
        """Raise EN and run until the last periods agree within spread, at most most periods.

        Returns the frequency, or None with the reason in reason, and the time EN rose. EN stays
        high, and window holds the first and last edge of the periods that agreed. Where EN
        was scheduled to rise, the read counts from that rise.
        """
        if self.rise is not None and self.rise >= self.stop - 1e-15:
            since = self.rise
            self.enabled = True
            self.levels["ven"] = self.supply
        else:
            since = self.stop
            self.enable(True)
        self.rise = None
        self.window = None
        self.reason = None
        first = self.points()
        self.reason = self._run_to(since + (periods + 0.3) * self.period, since, first)
        while self.reason is None:
            waves, rising = self._rising(since)
            f = agreeing_frequency(waves.time, waves[CORE_CLOCK], self.supply, since, periods, spread)
            if f is not None:
                self.period = 1 / f
                self.window = (float(rising[-(periods + 1)]), float(rising[-1]))
                return f, since
            if rising.size >= 2:
                self.period = float(rising[-1] - rising[-2])
            if rising.size > most or self.stop - since >= (most + 1) * self.period:
                self.reason = f"no {periods} periods agreed within {100 * spread:g}% in {most} periods"
                return None, since

            # pause again just after the next rising edge
            if rising.size:
                target = self.stop + max(rising[-1] + 1.05 * self.period - self.stop, 0.1 * self.period)
            else:
                target = self.stop + 0.5 * self.period
            self.reason = self._run_to(target, since, first)
        return None, since

    def close(self):
        self.session.close()
        self.log.close()

    def cpu_seconds(self):
        """CPU time of the ngspice process so far."""
        return cpu_seconds(self.session.process.pid)
