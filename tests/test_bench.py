from pathlib import Path

import numpy as np
import pytest

from lsp.bench import IREF_1MHZ, REFERENCE_SOURCE, deck_text, environment, mismatch_sample, settled_frequency, trim_parameters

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
