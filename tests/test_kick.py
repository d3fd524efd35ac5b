import numpy as np
import pytest

from lsp.kick import kick_mv, kicking_source, line_capacitance_at, ripple_mv
from lsp.netlist import flatten, subcircuits
from lsp.wave import WaveError

T = np.linspace(0, 4e-6, 4001)
WINDOW = (1e-6, 3e-6)


def test_ripple_known_answer():
    line = 0.25 + 0.002 * np.sin(2 * np.pi * 1e6 * T)
    line[T < 1e-6] += 0.05
    assert ripple_mv(T, line, WINDOW) == pytest.approx(4.0, rel=1e-3)


def test_kick_known_answer():
    c_gs = np.where(T % 1e-6 < 0.5e-6, 40e-15, 10e-15)
    node = np.where(T % 1e-6 < 0.5e-6, 0.0, 0.6)
    assert kick_mv(T, c_gs, node, 2e-12, WINDOW) == pytest.approx(40e-15 * 0.6 / 2e-12 * 1e3, rel=1e-9)


def test_garbled_inputs_fail():
    with pytest.raises(WaveError):
        ripple_mv(T, np.ones(10), WINDOW)
    with pytest.raises(WaveError):
        ripple_mv(T, np.ones_like(T), (5e-6, 6e-6))
    with pytest.raises(WaveError):
        kick_mv(T, -np.ones_like(T), np.ones_like(T), 1e-12, WINDOW)
    with pytest.raises(WaveError):
        kick_mv(T, np.ones_like(T), np.ones_like(T), 0.0, WINDOW)
    bad = np.ones_like(T)
    bad[2000] = np.nan
    with pytest.raises(WaveError):
        ripple_mv(T, bad, WINDOW)


CELL = """
.subckt inv IN VBN VBP OUT VDD VSS
XMPS PS IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPC OUT VBP PS VDD sg13_lv_pmos w=6u l=2.4u ng=1 m=1
XMNC1 OUT VBN MNC_1 VSS sg13_lv_nmos w=4.8u l=0.25u ng=1 m=1
XMNC2 MNC_1 VBN MNC_2 VSS sg13_lv_nmos w=4.8u l=0.25u ng=1 m=1
XMNC3 MNC_2 VBN NS VSS sg13_lv_nmos w=4.8u l=0.25u ng=1 m=1
XMNS NS IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt lsp_top A VBN VBP Y VDD VSS
x1 A VBN VBP MID VDD VSS inv
x2 MID VBN VBP Y VDD VSS inv
.ends
"""


def cell_devices(text=CELL):
    return flatten(subcircuits(text), "lsp_top")


def test_kicking_source_of_a_stack_and_of_a_single_device():
    stack, node = kicking_source(cell_devices(), "x2", "vbn")
    assert [path for path, _ in stack] == ["x2.xmnc1", "x2.xmnc2", "x2.xmnc3"]
    assert node == "x2.ns"
    single, node = kicking_source(cell_devices(), "x2", "vbp")
    assert single == [("x2.xmpc", "sg13_lv_pmos")]
    assert node == "x2.ps"


# the same cell with its head at the output, the switch under it and the tail on VSS
SPLIT = CELL.replace("XMNC2 MNC_1 VBN MNC_2 VSS", "XMNC2 NT VBN MNC_2 VSS").replace(
    "XMNC3 MNC_2 VBN NS VSS", "XMNC3 MNC_2 VBN VSS VSS").replace(
    "XMNC1 OUT VBN MNC_1 VSS", "XMNC1 OUT VBN NS VSS").replace("XMNS NS IN VSS VSS", "XMNS NS IN NT VSS")


def test_kicking_source_of_a_split_stack_is_its_head_chain():
    # the switch node is the head's source, and every segment counts towards the bound
    stack, node = kicking_source(cell_devices(SPLIT), "x2", "vbn")
    assert [path for path, _ in stack] == ["x2.xmnc1", "x2.xmnc2", "x2.xmnc3"]
    assert node == "x2.ns"


def test_kicking_source_missing_or_broken_fails():
    with pytest.raises(LookupError):
        kicking_source(cell_devices(), "x3", "vbn")
    broken = CELL.replace("XMNC2 MNC_1 VBN MNC_2", "XMNC2 MNC_9 VBN MNC_2")
    with pytest.raises(LookupError):
        kicking_source(cell_devices(broken), "x2", "vbn")


def test_kick_of_a_stack_sums_its_segments():
    segments = [np.full(T.size, 10e-15)] * 3
    node = np.where(T % 1e-6 < 0.5e-6, 0.0, 0.5)
    assert kick_mv(T, sum(segments), node, 1e-12, WINDOW) == pytest.approx(30e-15 * 0.5 / 1e-12 * 1e3)


def test_line_capacitance_at_one_instant():
    values = {"a": 100e-15, "b": 50e-15}
    assert line_capacitance_at(values.get, ["a", "b"], 5e-15) == pytest.approx(155e-15)
    with pytest.raises(WaveError):
        line_capacitance_at(values.get, ["a", "c"], 5e-15)
    with pytest.raises(WaveError):
        line_capacitance_at({"a": -1e-15}.get, ["a"], 5e-15)
    with pytest.raises(WaveError):
        line_capacitance_at(values.get, [], 5e-15)
