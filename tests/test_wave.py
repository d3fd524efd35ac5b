import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lsp.plot import plot_phases
from lsp.wave import MissingVector, WaveError, crossings, high_intervals, pulses, read_wrdata

HERE = Path(__file__).parent

# rc_wrdata.txt is the output of ngspice 45 for the deck tests/cases/rc_wrdata.cir
FIXTURE = HERE / "fixtures" / "rc_wrdata.txt"
DECK = HERE / "cases" / "rc_wrdata.cir"

HEADER = " time            v(ph0)          i(vdd)         \n"


def write(tmp_path, text, name="run.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_ngspice_output():
    waves = read_wrdata(FIXTURE)
    assert waves.names == ["time", "v(in)", "v(out)", "i(vin)"]
    assert waves.time.size == 135
    assert waves.time[0] == 0.0
    assert waves.time[-1] == pytest.approx(100e-9)
    assert waves["out"] is waves["v(out)"]
    assert waves["V(OUT)"] is waves["v(out)"]
    assert waves["vin"] is waves["i(vin)"]
    assert waves["in"].max() == pytest.approx(1.2)
    assert "out" in waves and "ph0" not in waves


def test_fixture_matches_its_deck(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    subprocess.run([ngspice, "-b", str(DECK)], cwd=tmp_path, check=True, capture_output=True)
    fresh = read_wrdata(tmp_path / "rc_wrdata.txt")
    kept = read_wrdata(FIXTURE)
    assert fresh.names == kept.names
    for name in kept.names:
        assert np.allclose(fresh[name], kept[name], rtol=1e-6, atol=1e-15)


def test_missing_name_raises():
    waves = read_wrdata(FIXTURE)
    with pytest.raises(MissingVector, match="ph0"):
        waves["ph0"]
    with pytest.raises(KeyError):
        waves["v(vin)"]


def test_ambiguous_bare_name_raises(tmp_path):
    path = write(tmp_path, " time  v(vdd)  i(vdd)\n 0 1.2 -1e-6\n 1e-9 1.2 -2e-6\n")
    waves = read_wrdata(path)
    assert waves["i(vdd)"][1] == -2e-6
    with pytest.raises(WaveError, match="ambiguous"):
        waves["vdd"]


GARBLED = {
    "empty": "",
    "blank": "   \n\n",
    "header only": HEADER,
    "no header": " 0.0 0.0 0.0\n 1e-9 0.1 0.0\n",
    "non-numeric cell": HEADER + " 0.0 0.0 0.0\n 1e-9 abc 0.0\n",
    "short row": HEADER + " 0.0 0.0 0.0\n 1e-9 0.1\n",
    "long row": HEADER + " 0.0 0.0 0.0\n 1e-9 0.1 0.0 0.0\n",
    "repeated time": HEADER + " 0.0 0.0 0.0\n 1e-9 0.1 0.0\n 1e-9 0.2 0.0\n",
    "time going back": HEADER + " 0.0 0.0 0.0\n 2e-9 0.1 0.0\n 1e-9 0.2 0.0\n",
    "not a number": HEADER + " 0.0 0.0 0.0\n 1e-9 nan 0.0\n",
    "without wr_singlescale": " time  v(ph0)  time  i(vdd)\n 0 0 0 0\n 1e-9 1 1e-9 0\n",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_raises(tmp_path, case):
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path, GARBLED[case]))


def test_bad_row_is_named(tmp_path):
    with pytest.raises(WaveError, match=r":3: 'abc'"):
        read_wrdata(write(tmp_path, GARBLED["non-numeric cell"]))
    with pytest.raises(WaveError, match=r":3: 2 columns"):
        read_wrdata(write(tmp_path, GARBLED["short row"]))


def test_repeated_time_keeps_the_later_row_only_when_asked(tmp_path):
    path = write(tmp_path, GARBLED["repeated time"])
    with pytest.raises(WaveError, match="does not increase"):
        read_wrdata(path)
    waves = read_wrdata(path, repeated_times=True)
    assert list(waves.time) == [0.0, 1e-9]
    assert waves["v(ph0)"][1] == pytest.approx(0.2)


def test_time_going_back_raises_even_with_repeats_allowed(tmp_path):
    with pytest.raises(WaveError, match="does not increase"):
        read_wrdata(write(tmp_path, GARBLED["time going back"]), repeated_times=True)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


def test_crossings_interpolate():
    t = np.array([0, 10, 20, 30, 40]) * 1e-9
    y = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    rising, falling = crossings(t, y, 0.3)
    assert rising == pytest.approx([12.5e-9])
    assert falling == pytest.approx([37.5e-9])


def test_pulses_drop_cut_ones(draw):
    t, (trace, *_), _ = draw([[0, -5e-9, 20e-9], [0, 100e-9, 190e-9], [0, 300e-9, 450e-9]], [], 400e-9)
    assert np.array(pulses(t, trace, 1.2)) == pytest.approx(np.array([[100e-9, 190e-9]]))
    kept = np.array(high_intervals(t, trace, 0.6))
    assert kept == pytest.approx(np.array([[0.0, 20e-9], [100e-9, 190e-9], [300e-9, 400e-9]]))


def test_pulse_width_is_not_halved_by_supply(draw):
    t, (trace, *_), _ = draw([[0, 100e-9, 200e-9]], [], 300e-9, vdd=1.08, edge=20e-9)
    (start, end), = pulses(t, trace, 1.08)
    assert end - start == pytest.approx(100e-9)


@pytest.mark.parametrize("t, y", [
    ([0.0, 1e-9, 1e-9], [0.0, 1.0, 0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0]),
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 0.0]),
    ([0.0], [0.0]),
])
def test_garbled_trace_raises(t, y):
    with pytest.raises(WaveError):
        crossings(t, y, 0.6)


def test_bad_supply_raises():
    with pytest.raises(WaveError):
        pulses([0.0, 1e-9], [0.0, 1.2], 0.0)


def test_plot_writes_png(tmp_path, ring, draw):
    t, phases, clk = draw(*ring(2), 2.2e-6)
    rows = np.column_stack([t, *phases, clk])
    path = tmp_path / "ring.txt"
    np.savetxt(path, rows, header="time v(ph0) v(ph1) v(ph2) v(ph3) v(clk)", comments="")
    png = plot_phases(path, tmp_path / "ring.png", title="ring")
    assert Path(png).stat().st_size > 1000
    assert Path(png).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_missing_input_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_phases(tmp_path / "absent.txt", tmp_path / "out.png")
    assert not (tmp_path / "out.png").exists()


def test_plot_missing_trace_raises(tmp_path):
    path = write(tmp_path, " time v(ph0)\n 0 0\n 1e-9 1.2\n")
    with pytest.raises(KeyError):
        plot_phases(path, tmp_path / "out.png")
