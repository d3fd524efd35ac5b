import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from sweep import stopped  # noqa: E402

from lsp.session import NgspiceError


def test_stopped_point_keeps_the_simulator_reason(capsys):
    error = NgspiceError("ngspice rejected 'tran 4e-08 0.008 0 1e-07':\n"
                         "doAnalyses: TRAN:  Timestep too small; time = 1.8e-05\n"
                         "tran simulation(s) aborted")
    assert stopped("50k", error) == "50k: doAnalyses: TRAN:  Timestep too small; time = 1.8e-05"
    assert "sweep: 50k stopped: doAnalyses" in capsys.readouterr().out


def test_stopped_point_with_a_one_line_error():
    assert stopped("5m", NgspiceError("ngspice exited")) == "5m: ngspice exited"


def test_stopped_point_after_an_exit_keeps_the_exit_line():
    error = NgspiceError("ngspice exited with code 1 during 'tran 1n 1u'\nCircuit: * title\nDoing analysis")
    assert stopped("1m", error) == "1m: ngspice exited with code 1 during 'tran 1n 1u'"
