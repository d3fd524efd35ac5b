import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.ring import ring_figures
from lsp.wave import read_wrdata

READY = 2.01e-6

run = Path(os.environ["SIGNOFF_DIR"])
result = ring_figures(read_wrdata(run / "ring.txt"), float(os.environ["SIGNOFF_VDD"]), READY)
if not result:
    print("ring: no pulses after the release")
for name, value in result.items():
    print(f"{name} = {value:.6g}")
