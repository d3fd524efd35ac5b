import pytest

from lsp.netlist import fixed_capacitance, flatten, gate_devices, number, output_currents, subcircuits

CELLS = """
.subckt leaf IN OUT BIAS VDD VSS
XMP OUT IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN OUT BIAS NS VSS sg13_lv_nmos w=4.8u l=5u ng=1 m=1
XMS NS IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCW OUT VSS cparasitic C=2f
.ends
.subckt source IREF OUT VDD VSS
XMPD D D VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMPO OUT D VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMNX VSS IREF OUT VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XCM OUT VSS cap_cmim w=2e-6 l=3e-6 m=1
.ends
"""
TOP = """
.subckt lsp_top IREF A Y VDD VSS
xsrc IREF BIAS VDD VSS source
x1 A MID BIAS VDD VSS leaf
x2 MID Y BIAS VDD VSS leaf
.ends lsp_top
"""


def devices():
    return flatten(subcircuits(CELLS, TOP), "lsp_top")


def test_flatten_names_nets_at_the_top():
    found = {path: nets for path, _, nets, _ in devices()}
    assert found["x1.xmn"] == ("mid", "bias", "x1.ns", "vss")
    assert found["x2.xmp"] == ("y", "mid", "vdd", "vdd")
    assert found["xsrc.xmpd"] == ("xsrc.d", "xsrc.d", "vdd", "vdd")


def test_gates_and_fixed_capacitance_on_a_line():
    assert sorted(path for path, _ in gate_devices(devices(), "bias")) == ["x1.xmn", "x2.xmn"]
    assert fixed_capacitance(devices(), "bias") == pytest.approx(6e-12 * 1.5e-3)
    assert fixed_capacitance(devices(), "mid") == pytest.approx(2e-15)


def test_output_current_signs():
    found = dict(output_currents(devices(), "xsrc", "bias"))
    assert found == {"@n.xdut.xsrc.xmpo.nsg13_lv_pmos[ids]": 1.0, "@n.xdut.xsrc.xmnx.nsg13_lv_nmos[ids]": 1.0}
    with pytest.raises(LookupError):
        output_currents(devices(), "xsrc", "nowhere")


def test_numbers_and_garbled_netlists():
    assert number("2f") == pytest.approx(2e-15)
    assert number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(ValueError):
        number("two")
    with pytest.raises(LookupError):
        flatten(subcircuits(CELLS), "lsp_top")
    with pytest.raises(ValueError):
        flatten(subcircuits(CELLS, TOP.replace("x2 MID Y BIAS VDD VSS leaf", "x2 MID Y BIAS VDD leaf")), "lsp_top")
