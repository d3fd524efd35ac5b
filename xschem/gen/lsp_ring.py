import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from sch import Cell

SOURCE = "xschem/gen/lsp_ring.py"
SUPPLY = [("inout", "VDD"), ("inout", "VSS")]

# starving devices, sized for the asymmetry budget (n 24 um2, p 14 um2)
# The kit's current per um depends on finger width, so the sources use 1.2 um n and 1.5 um p
# fingers, close to the bias block's 0.6 um and 0.75 um diodes, and mirror by finger count.
# A single long nmos leaks about its whole 50 kHz current at ff and 70 C, because the kit's long
# channel has the lower threshold. Twenty short segments in series leak about 30 times less.
STARVE_N = dict(w=4.8, l=0.25, ng=4)
STARVE_P = dict(w=6, l=2.4, ng=4)
SEGMENTS = 20

# edge-ending inputs, at least 0.4 um2 each for threshold matching
SENSE_N = dict(w=1.15, l=0.35)
SENSE_P = dict(w=1.15, l=0.35)

# linear part of the timing node, the devices give the rest
TIMING_CAP = dict(w=2, l=2)


def nmos_source(cell, name, top, gate, head, tail, w, l, note, ng=1):
    # The head segment sits at the timed node and the other segments below the switches on VSS.
    # Only the head's source floats while the switch is off, so the tail's inner nodes neither
    # take charge from the timed node on each edge nor kick the gate line.
    cell.nmos(f"{name}1", d=top, g=gate, s=head, w=w, l=l, ng=ng, note=note)
    nodes = [tail] + [f"{name}_{index}" for index in range(2, SEGMENTS)] + ["VSS"]
    for index in range(SEGMENTS - 1):
        cell.nmos(f"{name}{index + 2}", d=nodes[index], g=gate, s=nodes[index + 1], w=w, l=l, ng=ng,
                  note="tail segment")


def mid_stack_sources(cell):
    cell.pmos("MPC", d="OUT", g="VBP", s="PS", **STARVE_P,
              note="mid-stack source, 14 um2 for matching")
    nmos_source(cell, "MNC", "OUT", "VBN", "NS", "NT", **STARVE_N,
                note="mid-stack source head, 20 segments in all, 24 um2 for matching and a low leakage floor")


def timing_node(cell, wire):
    cell.mim("CT", "OUT", "VSS", **TIMING_CAP, note="6 fF, devices add about 30 fF")
    cell.cpara("CW", "OUT", "VSS", "2f", note=wire)


def controlled_inverter():
    cell = Cell("lsp_cinv", [("in", "IN"), ("in", "VBN"), ("in", "VBP"), ("in", "OK"),
                             ("out", "OUT")] + SUPPLY, SOURCE)
    cell.pmos("MPS", d="PS", g="IN", s="VDD", w=1.0, l=0.13, note="switch, small drop at 5 uA")
    mid_stack_sources(cell)
    cell.nmos("MNS", d="NS", g="IN", s="NT", w=0.5, l=0.13, note="switch, fast input edge")
    cell.pmos("MPR", d="OUT", g="OK", s="VDD", w=0.3, l=0.5, note="rest state, long l for low leakage")
    timing_node(cell, "wire to the next stage")
    return cell


def gated_inverter():
    cell = Cell("lsp_cinv_gated", [("in", "IN"), ("in", "S"), ("in", "VBN"), ("in", "VBP"),
                                   ("in", "RST"), ("out", "OUT")] + SUPPLY, SOURCE)
    cell.pmos("MPG", d="PG", g="S", s="VDD", w=1.0, l=0.13, note="break-before-make gate, small drop")
    cell.pmos("MPS", d="PS", g="IN", s="PG", **SENSE_P, note="sensing input, 0.4 um2, short for a small drop")
    mid_stack_sources(cell)
    cell.nmos("MNS", d="NS", g="IN", s="NG", **SENSE_N, note="sensing input, 0.4 um2, short for a small drop")
    cell.nmos("MNG", d="NG", g="S", s="NT", w=0.5, l=0.13, note="break-before-make gate")
    cell.nmos("MNR", d="OUT", g="RST", s="VSS", w=0.15, l=0.13, note="rest state, short l leaks least here")
    timing_node(cell, "wire to the regenerator")
    return cell


def regenerator():
    cell = Cell("lsp_regen", [("in", "IN"), ("in", "S"), ("in", "T"), ("in", "OK"), ("out", "Y"),
                              ("out", "R")] + SUPPLY, SOURCE)
    cell.pmos("MPG", d="PG", g="S", s="VDD", w=0.6, l=0.13, note="break-before-make gate")
    cell.pmos("MPI", d="Y", g="IN", s="PG", **SENSE_P, note="sensing input, as in c2")
    cell.nmos("MNI", d="Y", g="IN", s="NG", **SENSE_N, note="sensing input, 0.4 um2, short for a small drop")
    cell.nmos("MNG", d="NG", g="S", s="VSS", w=0.3, l=0.13, note="break-before-make gate")
    cell.pmos("MPFG", d="PF", g="S", s="VDD", w=0.3, l=0.13, note="feedback enabled for the coming edge")
    cell.pmos("MPF", d="Y", g="R", s="PF", w=0.3, l=0.13, note="snap feedback")
    cell.nmos("MNF", d="Y", g="R", s="NF", w=0.3, l=0.13, note="snap feedback")
    cell.nmos("MNFG", d="NF", g="S", s="VSS", w=0.3, l=0.13, note="feedback enabled for the coming edge")
    cell.pmos("MPOG", d="PO", g="T", s="VDD", w=0.6, l=0.13, note="break-before-make gate")
    cell.pmos("MPO", d="R", g="Y", s="PO", w=0.6, l=0.13, note="drives xor, delay stage, next cell gates")
    cell.nmos("MNO", d="R", g="Y", s="NO", w=0.3, l=0.13, note="drives xor, delay stage, next cell gates")
    cell.nmos("MNOG", d="NO", g="T", s="VSS", w=0.3, l=0.13, note="break-before-make gate")
    cell.pmos("MPR", d="Y", g="OK", s="VDD", w=0.3, l=0.5, note="rest state, long l for low leakage")
    cell.cpara("CWY", "Y", "VSS", "3f", note="wire to the next cell")
    cell.cpara("CWR", "R", "VSS", "3f", note="wire to xor and next cell")
    return cell


def delay_stage():
    cell = Cell("lsp_delay", [("in", "IN"), ("in", "S"), ("in", "VBN"), ("in", "VBP"),
                              ("in", "OK"), ("out", "OUT")] + SUPPLY, SOURCE)
    cell.pmos("MPS", d="PS", g="IN", s="VDD", w=0.3, l=0.13, note="switch")
    cell.pmos("MPC", d="D", g="VBP", s="PS", w=3, l=2.4, ng=2, note="half current, gap near 20% of a slot")
    nmos_source(cell, "MNC", "D", "VBN", "NS", "NT", w=2.4, l=0.25, ng=2,
               note="half current, gap near 20% of a slot, 20 segments")
    cell.nmos("MNS", d="NS", g="IN", s="NT", w=0.3, l=0.13, note="switch")
    cell.pmos("MPR", d="D", g="OK", s="VDD", w=0.3, l=0.5, note="rest state, long l for low leakage")
    cell.pmos("MPG", d="PG", g="S", s="VDD", w=0.6, l=0.13, note="break-before-make gate")
    cell.pmos("MPI", d="OUT", g="D", s="PG", w=0.6, l=0.13, note="small, so the delay node stays small")
    cell.nmos("MNI", d="OUT", g="D", s="NG", w=0.3, l=0.13, note="small, so the delay node stays small")
    cell.nmos("MNG", d="NG", g="S", s="VSS", w=0.3, l=0.13, note="break-before-make gate")
    cell.pmos("MPFG", d="PF", g="IN", s="VDD", w=0.3, l=0.13, note="feedback enabled for the coming edge")
    cell.pmos("MPF", d="D", g="OUT", s="PF", w=0.3, l=0.13, note="snap feedback")
    cell.nmos("MNF", d="D", g="OUT", s="NF", w=0.3, l=0.13, note="snap feedback")
    cell.nmos("MNFG", d="NF", g="IN", s="VSS", w=0.3, l=0.13, note="feedback enabled for the coming edge")
    cell.cpara("CWD", "D", "VSS", "1f", note="small delay node")
    cell.cpara("CWO", "OUT", "VSS", "3f", note="wire to next cell")
    return cell


def nor_gate(cell, prefix, inputs, output, wn=0.3, wp=0.6):
    node = "VDD"
    for index, name in enumerate(inputs):
        drain = output if index == len(inputs) - 1 else f"{prefix}P{index}"
        cell.pmos(f"M{prefix}P{index}", d=drain, g=name, s=node, w=wp, l=0.13, note="series pull-up")
        node = drain
    for index, name in enumerate(inputs):
        cell.nmos(f"M{prefix}N{index}", d=output, g=name, s="VSS", w=wn, l=0.13, note="pull-down")


def inverter(cell, prefix, input_net, output, wn=0.3, wp=0.6):
    cell.pmos(f"M{prefix}P", d=output, g=input_net, s="VDD", w=wp, l=0.13, note="inverter")
    cell.nmos(f"M{prefix}N", d=output, g=input_net, s="VSS", w=wn, l=0.13, note="inverter")


def loop_gate():
    cell = Cell("lsp_loop", [("in", "B3"), ("in", "R3"), ("in", "EN"), ("in", "OK"),
                             ("out", "A0"), ("out", "S0C"), ("out", "S0R"), ("out", "RST"),
                             ("out", "REST")] + SUPPLY, SOURCE)
    inverter(cell, "RST", "OK", "RST")
    nor_gate(cell, "H", ["EN", "A0"], "REST")
    nor_gate(cell, "L", ["B3", "REST", "RST"], "A0", wn=0.4, wp=1.2)
    # cell 0 sits at rest while the bias is not ready, so every node has a driven path
    nor_gate(cell, "G", ["R3", "REST", "RST"], "S0R")
    inverter(cell, "GI", "S0R", "S0C")
    cell.cpara("CWA", "A0", "VSS", "3f", note="wire to cell 0 and xor")
    cell.cpara("CWH", "REST", "VSS", "1f", note="local wire")
    return cell


if __name__ == "__main__":
    for cell in [controlled_inverter(), gated_inverter(), regenerator(), delay_stage(), loop_gate()]:
        cell.write(sys.argv[1])
