import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).parent))
from sch import Cell

# Every n ratio is a count of like segments in series. Two such stacks track each other over
# corners and currents, while a stack against a single device of another length does not.
SEGMENT_W, SEGMENT_L = 4.8, 5
REFERENCE_SEGMENTS = 4
P_BRANCH_SEGMENTS = 9
P_DIODE_L = 21.6


def stack(cell, name, top, gate, bottom, count, note, w=SEGMENT_W, l=SEGMENT_L):
    nodes = [top] + [f"{name}_{index}" for index in range(1, count)] + [bottom]
    for index in range(count):
        cell.nmos(f"{name}{index + 1}", d=nodes[index], g=gate, s=nodes[index + 1],
                  w=w, l=l, note=note if index == 0 else "stack segment")


def mirror_units(cell, name, drain, count, note):
    for index in range(count):
        middle = f"{name}_{index + 1}"
        cell.pmos(f"{name}{index + 1}A", d=middle, g="CM", s="VDD", w=0.6, l=1,
                  note=note if index == 0 else "mirror unit")
        cell.pmos(f"{name}{index + 1}B", d=drain, g="CM", s=middle, w=0.6, l=1,
                  note="series half, keeps the output resistance high")


def inverter(cell, name, a, y, w=0.15, l=0.13):
    cell.nmos(f"MN{name}", d=y, g=a, s="VSS", w=w, l=l, note="logic")
    cell.pmos(f"MP{name}", d=y, g=a, s="VDD", w=w, l=l, note="logic")


def nor(cell, name, a, b, y):
    cell.nmos(f"MN{name}A", d=y, g=a, s="VSS", w=0.15, l=0.13, note="logic")
    cell.nmos(f"MN{name}B", d=y, g=b, s="VSS", w=0.15, l=0.13, note="logic")
    cell.pmos(f"MP{name}A", d=f"{name}_X", g=a, s="VDD", w=0.3, l=0.13, note="logic")
    cell.pmos(f"MP{name}B", d=y, g=b, s=f"{name}_X", w=0.3, l=0.13, note="logic")


def nand(cell, name, a, b, y):
    cell.nmos(f"MN{name}A", d=y, g=a, s=f"{name}_X", w=0.3, l=0.13, note="logic")
    cell.nmos(f"MN{name}B", d=f"{name}_X", g=b, s="VSS", w=0.3, l=0.13, note="logic")
    cell.pmos(f"MP{name}A", d=y, g=a, s="VDD", w=0.15, l=0.13, note="logic")
    cell.pmos(f"MP{name}B", d=y, g=b, s="VDD", w=0.15, l=0.13, note="logic")


def bias():
    ports = [("in", "IDAC"), ("in", "REST"), ("out", "VBN"), ("out", "VBP"), ("out", "BIAS_OK"),
             ("inout", "VDD"), ("inout", "VSS")]
    cell = Cell("lsp_bias", ports, "xschem/gen/lsp_bias.py")

    # mirror core
    stack(cell, "MNIN", "IDAC", "IDAC", "VSS", REFERENCE_SEGMENTS,
          "input diode, 4 ring segments for 4 idac")
    stack(cell, "MNP", "VBP", "VBN", "VSS", P_BRANCH_SEGMENTS, "p branch, 9 segments for 0.67 idac")
    cell.pmos("MPD", d="VBP", g="VBP", s="VDD", w=6, l=P_DIODE_L,
              note="ring p width, l sets 9 to the ring")
    cell.nmos("MNLINK", d="IDAC", g="RUN", s="VBN", w=1, l=0.13,
              note="joins the ring line to its diode while running")

    # fast start of the n line
    # The follower stops when a copy of the line matches a copy of its diode, both at a high drain
    # voltage. Each start enable sits on the drain side, because a source switch under a device
    # gated by IDAC or VBN kicks that line by several mV when it opens.
    cell.pmos("MPFSEN1", d="FS1", g="Q", s="FP", w=0.6, l=0.13, note="start enable")
    stack(cell, "MNFSREF", "FS1", "IDAC", "VSS", 2, "reference copy, about 6 idac", l=2)
    cell.pmos("MPFSDIO", d="FP", g="FP", s="VDD", w=18 * 0.6, l=4, ng=18, note="start mirror")
    cell.pmos("MPFSOUT", d="Z", g="FP", s="VDD", w=17 * 0.6, l=4, ng=17,
              note="17 of 18, lands just under the diode")
    cell.pmos("MPFSOFF", d="FP", g="QB", s="VDD", w=0.15, l=0.13, note="holds the start mirror off")
    stack(cell, "MNFSCMP", "Z", "VBN", "VSS", 2, "line copy, same shape as the reference copy", l=2)
    cell.nmos("MNFSFOL", d="VDD", g="Z", s="VBN", w=4, l=0.3, note="pulls the line up")
    cell.nmos("MNFSZOFF", d="Z", g="Q", s="VSS", w=0.3, l=0.13, note="holds the follower off")
    cell.mim("CZ", "Z", "VSS", w=8, l=8, note="follower loop pole")
    cell.nmos("MNFSEN2", d="VBN", g="QB", s="FS2", w=0.3, l=0.13, note="start enable")
    cell.nmos("MNFSSINK", d="FS2", g="VBN", s="VSS", w=2.4, l=2, note="lets the line come down")

    # fast start of the p line
    cell.pmos("MPFSEN3", d="FS3", g="Q", s="VBP", w=0.6, l=0.13, note="start enable")
    stack(cell, "MNFSP", "FS3", "PG", "VSS", 2, "2 segments, 4.5 x the p branch")
    stack(cell, "MNFSQ", "FS3", "PG", "VSS", 2, "2 segments, 4.5 x the p branch")
    cell.nmos("MNPGON", d="VBN", g="QB", s="PG", w=0.3, l=0.13,
              note="gate switch, so the idle stacks leave the line alone")
    cell.nmos("MNPGOFF", d="PG", g="Q", s="VSS", w=0.3, l=0.13, note="idle stacks off")
    cell.pmos("MPFSBIG", d="VBP", g="VBP", s="FS4", w=6, l=P_DIODE_L / 7,
              note="7 x the p diode against 6 x the branch")
    cell.pmos("MPFSEN4", d="FS4", g="Q", s="VDD", w=0.6, l=0.13, note="start enable")

    # window comparison of the ring line against its diode
    stack(cell, "MNCREF", "CM", "IDAC", "VSS", 4, "0.1 idac copy of the diode", w=0.3, l=20)
    mirror_units(cell, "MPCM", "CM", 6, "comparator mirror, 6 units")
    mirror_units(cell, "MPCLOW", "QL", 5, "5 units, 0.83 threshold")
    stack(cell, "MNCLOW", "QL", "VBN", "VSS", 4, "copy of the ring line", w=0.3, l=20)
    mirror_units(cell, "MPCHIGH", "QH", 7, "7 units, 1.17 threshold")
    stack(cell, "MNCHIGH", "QH", "VBN", "VSS", 4, "copy of the ring line", w=0.3, l=20)

    # start boost of the low comparison
    stack(cell, "MNCREFB", "CM", "IDAC", "CB1", 4, "start boost of the diode copy", w=0.3, l=5)
    cell.nmos("MNCBEN1", d="CB1", g="QB", s="VSS", w=0.3, l=0.13, note="start enable")
    stack(cell, "MNCLOWB", "QL", "VBN", "CB2", 4, "start boost, 0.9 threshold", w=0.3, l=5.5)
    cell.nmos("MNCBEN2", d="CB2", g="QB", s="VSS", w=0.3, l=0.13, note="start enable")

    # Once the line copy wins, two more copies join it, so the slow comparator node snaps over
    # instead of resting where the flag logic draws crowbar current.
    stack(cell, "MNCFB", "QL", "VBN", "CF", 4, "hysteresis, 2 line copies", w=0.6, l=20)
    cell.nmos("MNCFBEN", d="CF", g="OKL", s="VSS", w=0.3, l=0.13, note="hysteresis switch")

    # ready flag and set-dominant latch
    inverter(cell, "OKL1", "QL", "OKL1")
    inverter(cell, "OKL2", "OKL1", "OKLB")
    inverter(cell, "OKL3", "OKLB", "OKL")
    nand(cell, "READYB", "OKL", "QH", "READYB")
    inverter(cell, "READY", "READYB", "READY")
    inverter(cell, "RESTB", "REST", "RESTB")
    nor(cell, "CLEAR", "RESTB", "READY", "CLEAR")
    nor(cell, "LATQ", "CLEAR", "QB", "Q")
    nor(cell, "LATQB", "READY", "Q", "QB")
    nor(cell, "RUN", "QB", "REST", "RUN")
    inverter(cell, "OUT1", "Q", "OKB")
    inverter(cell, "OUT2", "OKB", "BIAS_OK", w=0.3)

    # power-on state
    cell.mim("CPOQ", "Q", "VSS", w=3, l=3, note="latch starts cleared")
    cell.mim("CPOQB", "QB", "VDD", w=3, l=3, note="latch starts cleared")
    cell.mim("CPOQH", "QH", "VSS", w=2, l=2, note="comparator starts not ready")
    cell.mim("CPOCM", "CM", "VSS", w=4, l=4, note="mirror starts on, so the flag starts low")

    # wire loads
    loads = [("IDAC", "3f"), ("VBN", "5f"), ("VBP", "5f"), ("FP", "2f"), ("Z", "1f"), ("PG", "2f"),
             ("CM", "1f"), ("QL", "1f"), ("QH", "1f"), ("Q", "1f"), ("QB", "1f"), ("RUN", "1f")]
    for net, farads in loads:
        cell.cpara(f"CW{net}", net, "VSS", farads, note="estimated wire load")
    return cell


if __name__ == "__main__":
    for cell in [bias()]:
        cell.write(sys.argv[1])
