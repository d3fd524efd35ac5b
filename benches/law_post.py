import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.law import LawError, law_figures, leak_figures

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
figures, misses, failures = law_figures(run, vdd)
try:
    leaks, leak_failures = leak_figures(run / "leak.txt", vdd)
except LawError as error:
    leaks, leak_failures = {}, [str(error)]
figures.update(leaks)
failures += leak_failures

for miss in misses:
    print(f"law at {miss}")
for failure in failures:
    print(f"law failed at {failure}")
for name, value in figures.items():
    print(f"{name} = {value:.4g}")
if failures or "leak_pct" not in figures:
    sys.exit(1)
