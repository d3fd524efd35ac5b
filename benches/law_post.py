import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.law import LawError, law_figures, leak_figures, off_figures, removed_figures, worst_leak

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

worst = worst_leak(figures)
if worst is not None:
    figures["leak_pct"] = worst

for miss in misses:
    print(f"law at {miss}")
for failure in failures:
    print(f"law failed at {failure}")
for name, value in figures.items():
    print(f"{name} = {value:.4g}")
if failures or "leak_pct" not in figures or "floor_pct" not in figures:
    sys.exit(1)
