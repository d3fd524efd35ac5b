import pytest

from lsp.devices import current_vector, halves, subcircuits

NETLIST = """* cells
.subckt lsp_cinv IN VBN VBP OK OUT VDD VSS
XMPS PS IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPC OUT VBP PS VDD sg13_lv_pmos w=6u l=2.4u ng=1 m=1
XMNC OUT VBN NS VSS sg13_lv_nmos w=4.8u l=5u ng=1 m=1
XMNS NS IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPR OUT OK VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
.ends
.subckt lsp_cinv_gated IN S VBN VBP RST OUT VDD VSS
XMPG PG S VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPS PS IN PG VDD sg13_lv_pmos w=1.15u l=0.35u ng=1 m=1
XMNS NS IN NG VSS sg13_lv_nmos w=1.15u l=0.35u ng=1 m=1
XMNG VSS S NG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
"""


def test_halves_of_both_inverters():
    assert halves(NETLIST, "lsp_cinv") == ("xmps", "xmns")
    assert halves(NETLIST, "lsp_cinv_gated") == ("xmpg", "xmng")


SPLIT = NETLIST.replace("XMNC OUT VBN NS VSS sg13_lv_nmos w=4.8u l=5u ng=1 m=1\nXMNS NS IN VSS VSS",
                        "XMNC OUT VBN NS VSS sg13_lv_nmos w=4.8u l=0.25u ng=1 m=1\n"
                        "XMNT1 NT VBN NT1 VSS sg13_lv_nmos w=4.8u l=0.25u ng=1 m=1\n"
                        "XMNT2 NT1 VBN VSS VSS sg13_lv_nmos w=4.8u l=0.25u ng=1 m=1\nXMNS NS IN NT VSS")


def test_halves_with_the_n_switch_above_a_tail():
    assert SPLIT != NETLIST
    assert halves(SPLIT, "lsp_cinv") == ("xmps", "xmns")
    # a tail of segments on two gates is not a source's tail
    mixed = SPLIT.replace("XMNT2 NT1 VBN VSS", "XMNT2 NT1 OK VSS")
    with pytest.raises(LookupError):
        halves(mixed, "lsp_cinv")


def test_device_order_does_not_matter():
    lines = NETLIST.splitlines()
    swapped = "\n".join(lines[:2] + [lines[5], lines[3], lines[4], lines[2]] + lines[6:])
    assert halves(swapped, "lsp_cinv") == ("xmps", "xmns")


def test_subcircuits_read_every_device():
    assert len(subcircuits(NETLIST)["lsp_cinv"]) == 5


def test_vector_name():
    assert current_vector("xdut.xring.xcell0.xc1", "xmps", "sg13_lv_pmos") == \
        "@n.xdut.xring.xcell0.xc1.xmps.nsg13_lv_pmos[ids]"


def test_missing_or_ambiguous_cell_fails():
    with pytest.raises(LookupError):
        halves(NETLIST, "lsp_regen")
    doubled = NETLIST.replace("XMPR OUT OK VDD", "XMPR OUT IN VDD")
    with pytest.raises(LookupError):
        halves(doubled, "lsp_cinv")
