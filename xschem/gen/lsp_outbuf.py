import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from sch import Cell

SOURCE = "xschem/gen/lsp_outbuf.py"
CHANNELS = [("P0", "PH0"), ("P1", "PH1"), ("P2", "PH2"), ("P3", "PH3"), ("C", "CLK")]


def output_buffers():
    ports = ([("in", internal) for internal, _ in CHANNELS]
             + [("out", output) for _, output in CHANNELS]
             + [("inout", "VDD"), ("inout", "VSS")])
    cell = Cell("lsp_outbuf", ports, SOURCE)

    for internal, output in CHANNELS:
        middle = f"{internal}_N"
        cell.nmos(f"MN{internal}", d=middle, g=internal, s="VSS", w=0.15, l=0.13, note="minimum")
        cell.pmos(f"MP{internal}", d=middle, g=internal, s="VDD", w=0.15, l=0.13, note="minimum")
        cell.nmos(f"MN{output}", d=output, g=middle, s="VSS", w=0.15, l=0.13,
                  note="about 0.2 ns fall into 10 fF")
        cell.pmos(f"MP{output}", d=output, g=middle, s="VDD", w=0.3, l=0.13,
                  note="about 0.3 ns rise into 10 fF")
        cell.cpara(f"CW{internal}", middle, "VSS", "1f", note="local wire")
        cell.cpara(f"CW{output}", output, "VSS", "1f", note="wire to the pin")
    return cell


if __name__ == "__main__":
    output_buffers().write(sys.argv[1])
