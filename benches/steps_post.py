import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.steps import figures, timeline_from_deck
from lsp.wave import read_wrdata

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
timeline = timeline_from_deck((Path(__file__).parent / "steps.sp").read_text())
waves = read_wrdata(run / "steps.txt")
result, found = figures(waves, vdd, timeline)
for line in found:
    print(f"order: {line}")
for name, value in result.items():
    print(f"{name} = {value:.6g}")
if "start_periods" not in result:
    print("no steady run after EN rises, so start_periods is not printed")
