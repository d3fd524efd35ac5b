import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.law import LawError, law_figures, leak_figures, off_figures, removed_figures

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
figures, misses, failures = law_figures(run, vdd)

for reader in (lambda: leak_figures(run / "leak.txt", vdd), lambda: off_figures(run / "off.txt", vdd)):
    try:
        found, found_failures = reader()
    except LawError as error:
        found, found_failures = {}, [str(error)]
    figures.update(found)
    failures += found_failures

try:
    figures.update(removed_figures(run / "law_removed.txt"))
except LawError as error:
    failures.append(f"removed: {error}")

if "stack_leak_pct" in figures:
    figures["leak_pct"] = figures["stack_leak_pct"]

for miss in misses:
    print(f"law at {miss}")
for failure in failures:
    print(f"law failed at {failure}")
for name, value in figures.items():
    print(f"{name} = {value:.4g}")
if failures or "leak_pct" not in figures or "floor_pct" not in figures:
    sys.exit(1)
