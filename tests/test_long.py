import sys
from pathlib import Path

import pytest

from lsp.bench import long_runs, refusal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from long import compose  # noqa: E402


def test_long_runs_reads_the_switch(monkeypatch):
    monkeypatch.delenv("LSP_LONG_RUNS", raising=False)
    assert long_runs() is False
    monkeypatch.setenv("LSP_LONG_RUNS", "1")
    assert long_runs() is True
    monkeypatch.setenv("LSP_LONG_RUNS", "0")
    assert long_runs() is False


def test_long_runs_refuses_a_garbled_switch(monkeypatch):
    monkeypatch.setenv("LSP_LONG_RUNS", "yes")
    with pytest.raises(RuntimeError):
        long_runs()


def test_refusal_names_bench_and_cost():
    line = refusal("sweep", "over 30 CPU minutes")
    assert line.startswith("sweep: not run in CI")
    assert "over 30 CPU minutes" in line
    assert "LSP_LONG_RUNS=1" in line


def test_compose_puts_header_netlist_and_one_thread():
    deck = "* title\n.include $ROOT/benches/harness.spice\n.control\ntran 1n 1u\n.endc\n.end\n"
    text = compose(deck, Path("/run/header.spice"), Path("/run/netlist.spice"))
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/netlist.spice"
    assert "$ROOT" not in text
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


def test_compose_refuses_a_deck_without_control():
    with pytest.raises(ValueError):
        compose("* title\n.end\n", Path("h"), Path("n"))
