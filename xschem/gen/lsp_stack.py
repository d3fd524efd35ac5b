import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from sch import Cell

SEGMENTS = 20
LENGTH = 0.25


def stack(name, width, note):
    cell = Cell(name, [("inout", "D"), ("in", "G"), ("inout", "S"), ("inout", "VSS")],
                "xschem/gen/lsp_stack.py", primitive=True)
    nodes = ["D"] + [f"N{index}" for index in range(1, SEGMENTS)] + ["S"]
    for index in range(SEGMENTS):
        cell.nmos(f"M{index + 1}", d=nodes[index], g="G", s=nodes[index + 1], w=width, l=LENGTH,
                  note=note if index == 0 else "stack segment")
    return cell


# width of each stack against the ring's 4.8 um source
STACKS = [
    ("lsp_stack_diode", 0.45, "n diode, 1/10.7 of a ring source"),
    ("lsp_stack_narrow", 0.15, "a third of the diode, for the p branch and sensing"),
    ("lsp_stack_aid", 1.35, "three diodes, the n line's start aid"),
    ("lsp_stack_paid", 0.9, "six narrow stacks, the p line's start aid"),
]

if __name__ == "__main__":
    for name, width, note in STACKS:
        stack(name, width, note).write(sys.argv[1])
