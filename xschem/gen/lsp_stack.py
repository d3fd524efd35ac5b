import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from sch import Cell

SEGMENTS = 20
LENGTH = 0.25


def stack(name, width, fingers, note):
    cell = Cell(name, [("inout", "D"), ("in", "G"), ("inout", "S"), ("inout", "VSS")],
                "xschem/gen/lsp_stack.py", primitive=True)
    nodes = ["D"] + [f"N{index}" for index in range(1, SEGMENTS)] + ["S"]
    for index in range(SEGMENTS):
        cell.nmos(f"M{index + 1}", d=nodes[index], g="G", s=nodes[index + 1], w=width, l=LENGTH,
                  ng=fingers, note=note if index == 0 else "stack segment")
    return cell


# each stack is a number of 0.6 um fingers, half of a ring source finger
STACKS = [
    ("lsp_stack_diode", 1.2, 2, "n diode, a quarter of a ring source"),
    ("lsp_stack_narrow", 0.6, 1, "one diode finger, for the p branch and sensing"),
    ("lsp_stack_aid", 8.7, 15, "the n line's start aid, fifteen fingers of 0.58 um so that its level matches the running line"),
    ("lsp_stack_paid", 3.6, 6, "six diode fingers, the p line's start aid"),
]

if __name__ == "__main__":
    for name, width, fingers, note in STACKS:
        stack(name, width, fingers, note).write(sys.argv[1])
