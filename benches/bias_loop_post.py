import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.loop import loop_figures

# the stability row's points, and the ends of the pin's range on their own row
folder = os.environ["SIGNOFF_DIR"]
figures, failures = loop_figures(folder, ("1n2", "30n", "260n"), (0, 32, 63), ("", "ideal_"))
range_figures, range_failures = loop_figures(folder, ("low", "high"), (0, 32, 63), ("", "ideal_"))
if "phase_margin_deg" in range_figures:
    range_figures["range_margin_deg"] = range_figures.pop("phase_margin_deg")
figures.update(range_figures)
for failure in failures + range_failures:
    print(f"loop at {failure}")
for name, value in figures.items():
    print(f"{name} = {value:.4g}")
if "phase_margin_deg" not in figures:
    print("phase margin not printed: a point gave no value")
    sys.exit(1)
