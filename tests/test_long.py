import pytest

from lsp.bench import long_runs, refusal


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
