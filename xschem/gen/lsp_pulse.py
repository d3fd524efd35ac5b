import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from sch import Cell

SOURCE = "xschem/gen/lsp_pulse.py"
SUPPLY = [("inout", "VDD"), ("inout", "VSS")]
MINIMUM = dict(w=0.15, l=0.13)


def phase_gate():
    cell = Cell("lsp_pulse_xor", [("in", "A"), ("in", "R"), ("in", "BLANK"), ("out", "P"),
                                  ("out", "RN")] + SUPPLY, SOURCE)

    # input inverters
    cell.nmos("MNAI", d="AN", g="A", s="VSS", **MINIMUM, note="minimum, ring node load")
    cell.pmos("MPAI", d="AN", g="A", s="VDD", **MINIMUM, note="minimum, ring node load")
    cell.nmos("MNRI", d="RN", g="R", s="VSS", **MINIMUM, note="minimum, ring node load")
    cell.pmos("MPRI", d="RN", g="R", s="VDD", **MINIMUM, note="minimum, ring node load")

    # blanked xor, P = (A xor R) and not BLANK
    cell.nmos("MNR", d="P", g="R", s="DOWN_TRUE", **MINIMUM, note="late input next to output")
    cell.nmos("MNA", d="DOWN_TRUE", g="A", s="VSS", **MINIMUM, note="minimum")
    cell.nmos("MNRN", d="P", g="RN", s="DOWN_INVERTED", **MINIMUM, note="late input next to output")
    cell.nmos("MNAN", d="DOWN_INVERTED", g="AN", s="VSS", **MINIMUM, note="minimum")
    cell.nmos("MNB", d="P", g="BLANK", s="VSS", **MINIMUM, note="blanking pull-down")
    cell.pmos("MPB", d="UP_ENABLED", g="BLANK", s="VDD", w=0.3, l=0.13,
              note="static in operation, wide for the stack")
    cell.pmos("MPA", d="UP_MIDDLE", g="A", s="UP_ENABLED", **MINIMUM, note="minimum")
    cell.pmos("MPR", d="UP_MIDDLE", g="R", s="UP_ENABLED", **MINIMUM, note="minimum")
    cell.pmos("MPAN", d="P", g="AN", s="UP_MIDDLE", **MINIMUM, note="minimum")
    cell.pmos("MPRN", d="P", g="RN", s="UP_MIDDLE", **MINIMUM, note="minimum")

    cell.cpara("CWA", "AN", "VSS", "1f", note="local wire")
    cell.cpara("CWR", "RN", "VSS", "1f", note="local wire")
    cell.cpara("CWP", "P", "VSS", "2f", note="wire to the output buffer")
    return cell


def clock_gate():
    cell = Cell("lsp_pulse_clk", [("in", "RN"), ("in", "BIAS_OK"), ("out", "C"),
                                  ("out", "BLANK")] + SUPPLY, SOURCE)

    # blanking line
    cell.nmos("MNOI", d="BLANK", g="BIAS_OK", s="VSS", **MINIMUM, note="static in operation")
    cell.pmos("MPOI", d="BLANK", g="BIAS_OK", s="VDD", w=0.3, l=0.13, note="static in operation")

    # clock, C = R and not BLANK
    cell.nmos("MNR", d="C", g="RN", s="VSS", **MINIMUM, note="minimum")
    cell.nmos("MNB", d="C", g="BLANK", s="VSS", **MINIMUM, note="blanking pull-down")
    cell.pmos("MPB", d="UP_ENABLED", g="BLANK", s="VDD", w=0.3, l=0.13,
              note="static in operation, wide for the stack")
    cell.pmos("MPR", d="C", g="RN", s="UP_ENABLED", **MINIMUM, note="minimum")

    cell.cpara("CWN", "RN", "VSS", "1f", note="wire from the phase 0 gate")
    cell.cpara("CWB", "BLANK", "VSS", "4f", note="line along five gates")
    cell.cpara("CWC", "C", "VSS", "2f", note="wire to the output buffer")
    return cell


if __name__ == "__main__":
    for cell in [phase_gate(), clock_gate()]:
        cell.write(sys.argv[1])
