import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.loop import loop_figures

figures, failures = loop_figures(os.environ["SIGNOFF_DIR"], ("low", "1n2", "30n", "260n", "high"), (0, 32, 63), ("", "ideal_"))
for failure in failures:
    print(f"loop at {failure}")
for name, value in figures.items():
    print(f"{name} = {value:.4g}")
if "phase_margin_deg" not in figures:
    print("phase margin not printed: a point gave no value")
    sys.exit(1)
