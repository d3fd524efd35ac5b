import math
from pathlib import Path

import pytest

from lsp.session import NgspiceError, Session, error_lines, parse_values
from lsp.wave import read_wrdata

DECK = Path(__file__).parent / "cases" / "rc_pipe.cir"
MEASURE = "meas tran delay trig v(in) val=0.6 rise=1 targ v(out) val=0.3 rise=1"


def test_parse_values():
    lines = [
        "delay               =  2.876821e-09 targ=  4.376821e-09 trig=  1.500000e-09",
        "v(out)[5] = 0.000000e+00",
        "No. of Data Rows : 135",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "x = -3.5e+00",
    ]
    assert parse_values(lines) == {"delay": 2.876821e-09, "v(out)[5]": 0.0, "x": -3.5}


def test_error_lines():
    lines = [
        "Error: measure  bad  trig(TRIG) : no such vector as 'v(nosuch)'",
        " meas tran bad trig v(nosuch) val=0.6 rise=1 targ v(out) val=0.6 fall=1 failed!",
        "foo: no such command available in ngspice",
        "Warning from checkvalid: vector nosuch is not available or has zero length.",
        "tran simulation(s) aborted",
        "Note: Starting dynamic gmin stepping",
        "Warning: Dynamic gmin stepping failed",
        "No. of Data Rows : 135",
    ]
    assert error_lines(lines) == lines[:5]


def test_alter_and_rerun(tmp_path):
    delays = {}
    with Session(DECK) as session:
        for resistance in (1e3, 2e3, 4e3):
            session.alter(rval=f"{resistance:g}")
            session.command("tran 0.1n 100n")
            session.command(MEASURE)
            delays[resistance] = session.values("delay")["delay"]

        session.command(f"set wr_singlescale\nset wr_vecnames\nwrdata {tmp_path / 'rc.txt'} v(in) v(out)")
        waves = read_wrdata(tmp_path / "rc.txt")

    for resistance, delay in delays.items():
        assert delay == pytest.approx(resistance * 10e-12 * math.log(4 / 3), rel=0.03)
    assert waves.names == ["time", "v(in)", "v(out)"]
    assert waves.time[-1] == pytest.approx(100e-9)


@pytest.mark.parametrize("command", [
    "foo bar",
    "print nosuch",
    "meas tran bad trig v(nosuch) val=0.6 rise=1 targ v(out) val=0.6 fall=1",
    "meas tran high trig v(out) val=5 rise=1 targ v(out) val=0.3 fall=1",
    "alterparam nokit=3",
    "tran 1n",
])
def test_bad_command_raises(command):
    with Session(DECK) as session:
        session.command("tran 0.1n 100n")
        with pytest.raises(NgspiceError):
            session.command(command)
        session.command(MEASURE)
        assert session.values("delay")["delay"] > 0


def test_missing_value_raises():
    with Session(DECK) as session:
        session.command("let x = 3")
        assert session.values("x") == {"x": 3.0}
        with pytest.raises(NgspiceError):
            session.values("x", "y")


def test_exit_raises():
    session = Session(DECK)
    with pytest.raises(NgspiceError, match="exited"):
        session.command("quit")
    with pytest.raises(NgspiceError):
        session.command("tran 0.1n 100n")
    session.close()


def test_broken_deck_raises(tmp_path):
    deck = tmp_path / "broken.cir"
    deck.write_text("broken deck\n.include nokit/models.lib\nr1 a 0 1k\n.end\n")
    with pytest.raises(NgspiceError):
        Session(deck)
    with pytest.raises(FileNotFoundError):
        Session(tmp_path / "absent.cir")


def test_missing_program_raises():
    with pytest.raises(FileNotFoundError):
        Session(DECK, program="ngspice-nokit")
