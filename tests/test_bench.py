import os
from pathlib import Path

import numpy as np
import pytest

from lsp.bench import (IREF_1MHZ, REFERENCE_SOURCE, STEP_SCALES, CoreRuns, agreeing_frequency, core_deck_text,
                       core_devices, cpu_seconds, deck_text, environment, law_frequency, mismatch_sample,
                       settled_frequency, stopped_step, trim_parameters)
from lsp.netlist import output_currents

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


def square(periods):
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    t = np.linspace(0, edges[-1], 200001)
    phase = np.searchsorted(edges, t, side="right") - 1
    start = edges[np.clip(phase, 0, len(periods) - 1)]
    length = np.asarray(periods)[np.clip(phase, 0, len(periods) - 1)]
    return t, np.where(t - start < length / 2, 0.0, VDD)


def test_deck_holds_harness_and_enable_driver():
    text = deck_text("/run/header.spice", "/run/cells.spice", ROOT, 3.3e-8)
    assert text.splitlines()[1] == ".include /run/header.spice"
    assert ".param iref=3.3e-08" in text
    assert "ven en_source 0 {supply}" in text
    assert "ren en_source en 5k" in text
    assert "$ROOT" not in text
    assert f".include {ROOT}/spice/lsp_top.spice" in text


def test_paused_runs_alter_sources_of_the_deck():
    names = {line.split()[0] for line in deck_text("/h", "/n", ROOT, 3.3e-8).splitlines() if line[:1].isalpha()}
    for source in [REFERENCE_SOURCE, "vdd", "ven"] + [f"vt{bit}" for bit in range(6)]:
        assert source in names


def test_trim_bits():
    assert trim_parameters(32) == {"b0": 0, "b1": 0, "b2": 0, "b3": 0, "b4": 0, "b5": 1}
    assert trim_parameters(5) == {"b0": 1, "b1": 0, "b2": 1, "b3": 0, "b4": 0, "b5": 0}
    with pytest.raises(ValueError):
        trim_parameters(64)
    with pytest.raises(ValueError):
        trim_parameters(-1)


def test_settled_frequency_known_answer():
    t, clk = square([1e-6] * 6)
    assert settled_frequency(t, clk, VDD) == pytest.approx(1e6, rel=1e-3)
    t, clk = square([0.5e-6] * 6)
    assert settled_frequency(t, clk, VDD) == pytest.approx(2e6, rel=1e-3)


def test_unsteady_or_short_clock_gives_none():
    t, clk = square([1e-6, 1e-6, 1e-6, 1.1e-6, 1e-6])
    assert settled_frequency(t, clk, VDD) is None
    t, clk = square([1e-6, 1e-6, 1.1e-6, 1e-6, 1e-6, 1e-6])
    assert settled_frequency(t, clk, VDD) is None
    t, clk = square([1e-6, 1e-6, 1e-6])
    assert settled_frequency(t, clk, VDD) is None


def deck_current(deck):
    for line in (ROOT / "benches" / deck).read_text().splitlines():
        if line.startswith(".param iref="):
            value = line.split("=", 1)[1].strip()
            return float(value[:-1]) * {"n": 1e-9, "p": 1e-12}[value[-1]]
    raise AssertionError(f"no reference current in {deck}")


def test_decks_use_one_reference_current():
    for deck in ("macro.sp", "rest.sp"):
        assert deck_current(deck) == pytest.approx(IREF_1MHZ, rel=1e-9)
    assert deck_current("ten_khz.sp") == pytest.approx(IREF_1MHZ / 100, rel=1e-9)


def test_environment_needs_the_tool(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError):
        environment()


def test_mismatch_sample_from_the_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert mismatch_sample() is None
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert mismatch_sample() is None
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert mismatch_sample() == 7
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(RuntimeError):
        mismatch_sample()


def test_agreeing_frequency_known_answer():
    t, clk = square([1e-6] * 4)
    assert agreeing_frequency(t, clk, VDD, 0.0) == pytest.approx(1e6, rel=1e-3)
    t, clk = square([0.5e-6] * 4)
    assert agreeing_frequency(t, clk, VDD, 0.0) == pytest.approx(2e6, rel=1e-3)


def test_agreeing_frequency_reads_only_after_since():
    t, clk = square([2e-6, 2e-6, 1e-6, 1e-6, 1e-6])
    assert agreeing_frequency(t, clk, VDD, 0.0, periods=3) is None
    assert agreeing_frequency(t, clk, VDD, 4.2e-6, periods=2) == pytest.approx(1e6, rel=1e-3)
    assert agreeing_frequency(t, clk, VDD, 6.2e-6, periods=2) is None


# rising edges sit mid-period, so the last two periods read 1.006 us and 1.012 us, or the reverse order
@pytest.mark.parametrize("lengths", [[1e-6, 1e-6, 1e-6, 1.012e-6, 1.012e-6], [1.012e-6, 1.012e-6, 1.012e-6, 1e-6, 1e-6]])
def test_agreeing_frequency_needs_the_spread_in_either_order(lengths):
    t, clk = square(lengths)
    assert agreeing_frequency(t, clk, VDD, 0.0, periods=2, spread=0.005) is None
    assert agreeing_frequency(t, clk, VDD, 0.0, periods=2, spread=0.01) is not None


def test_law_frequency_guess():
    assert law_frequency(IREF_1MHZ) == pytest.approx(1e6)
    assert law_frequency(10 * IREF_1MHZ) == pytest.approx(1e6 * 10 ** 0.72)
    assert law_frequency(IREF_1MHZ, 0) < law_frequency(IREF_1MHZ, 32) < law_frequency(IREF_1MHZ, 63)
    with pytest.raises(ValueError):
        law_frequency(0.0)
    with pytest.raises(ValueError):
        law_frequency(IREF_1MHZ, 64)


def test_core_deck_holds_header_cells_harness_and_options():
    text = core_deck_text("/run/header.spice", "/run/cells.spice", ROOT, "chgtol=1e-16")
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT}/benches/core.spice" in lines
    assert ".option chgtol=1e-16" in lines
    assert lines[-1] == ".end"
    assert "$ROOT" not in text
    assert ".option" not in core_deck_text("/h", "/n", ROOT)


def test_core_runs_alter_sources_of_the_core_deck():
    names = {line.split()[0] for line in core_deck_text("/h", "/n", ROOT).splitlines() if line[:1].isalpha()}
    for source in [REFERENCE_SOURCE, "vdd", "ven"] + [f"vt{bit}" for bit in range(6)]:
        assert source in names
    enable = [line for line in core_deck_text("/h", "/n", ROOT).splitlines() if line.startswith("ven ")]
    assert enable == ["ven en_source 0 pwl(0 0 1 0)"]


class Recorder:
    def __init__(self):
        self.sent = []

    def command(self, text, expected=()):
        self.sent.append(text)
        return []


def paused_runs(stop=5e-6):
    runs = CoreRuns.__new__(CoreRuns)
    runs.session = Recorder()
    runs.stop, runs.supply, runs.code, runs.iref, runs.enabled = stop, VDD, 32, IREF_1MHZ, False
    runs.events = []
    runs.levels = {REFERENCE_SOURCE: IREF_1MHZ, "vdd": VDD, "ven": 0.0}
    runs.levels.update({f"vt{name[1:]}": VDD * bit for name, bit in trim_parameters(32).items()})
    return runs


def test_changes_set_new_levels_at_the_pause():
    runs = paused_runs()
    runs.change(iref=150e-9)
    assert runs.session.sent == [f"alter {REFERENCE_SOURCE} pwl = [ 0 1.5e-07 1 1.5e-07 ]"]
    runs.session.sent.clear()
    runs.enable(True)
    assert runs.session.sent == ["alter ven pwl = [ 0 1.2 1 1.2 ]"]
    assert runs.events[-1] == (5e-6, "EN high")
    runs.session.sent.clear()
    runs.change(supply=1.08)
    sent = dict(line.split(" pwl = ", 1) for line in runs.session.sent)
    assert sent["alter vdd"] == "[ 0 1.08 1 1.08 ]"
    assert sent["alter vt5"] == "[ 0 1.08 1 1.08 ]"
    assert sent["alter ven"] == "[ 0 1.08 1 1.08 ]"


def test_trim_change_sets_every_bit():
    runs = paused_runs()
    runs.change(code=16)
    sent = dict(line.split(" pwl = ", 1) for line in runs.session.sent)
    assert sent["alter vt5"] == "[ 0 0 1 0 ]"
    assert sent["alter vt4"] == "[ 0 1.2 1 1.2 ]"
    assert sent["alter vt0"] == "[ 0 0 1 0 ]"
    assert "alter ven" not in sent
    with pytest.raises(ValueError):
        runs.change(code=64)


def test_scheduled_corners_must_follow_the_pause():
    runs = paused_runs()
    runs.schedule(REFERENCE_SOURCE, [(6e-6, IREF_1MHZ), (6.02e-6, 0.0), (26e-6, 0.0), (26.02e-6, IREF_1MHZ)])
    assert runs.session.sent == [f"alter {REFERENCE_SOURCE} pwl = [ 0 3e-08 5e-06 3e-08 6e-06 3e-08 6.02e-06 0 "
                                 "2.6e-05 0 2.602e-05 3e-08 ]"]
    with pytest.raises(ValueError):
        runs.schedule("ven", [(4e-6, VDD)])


def test_stopped_step_says_where_without_the_simulator_words():
    error = RuntimeError("ngspice rejected 'resume':\ndoAnalyses: TRAN:  Timestep too small; time = 3.27355e-06, "
                         "timestep = 1.9e-19: trouble with node \"vdd\"\nsimulation aborted")
    assert stopped_step(error) == "the step fell below the simulator's floor at 3.274 us"
    assert "too small" not in stopped_step(error).lower()
    assert stopped_step(RuntimeError("ngspice rejected 'op':\nError: no such vector")) is None
    assert STEP_SCALES[0] == 1.0 and all(later < earlier for earlier, later in zip(STEP_SCALES, STEP_SCALES[1:]))


class Counter(Recorder):
    def __init__(self, per_piece):
        super().__init__()
        self.count, self.per_piece = 0, per_piece

    def command(self, text, expected=()):
        if text == "resume":
            self.count += self.per_piece
        return super().command(text, expected)

    def values(self, *names):
        return {name: float(self.count) for name in names}


@pytest.mark.parametrize("per_piece, stopped_after", [(400, None), (3000, 6), (20000, 1)])
def test_a_run_is_given_up_by_its_count_of_time_points(per_piece, stopped_after):
    runs = paused_runs(stop=0.0)
    runs.period = 1e-6
    runs.session = Counter(per_piece)
    why = runs._run_to(2.3e-6, 0.0, 0)
    resumes = runs.session.sent.count("resume")
    if stopped_after is None:
        assert why is None and resumes == 23
    else:
        assert resumes == stopped_after
        assert f"{per_piece * stopped_after} time points" in why
