import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.macro import order_at
from lsp.wave import read_wrdata

TARGET = 10e3
TOLERANCE = 0.3

run = Path(os.environ["SIGNOFF_DIR"])
errors, f = order_at(read_wrdata(run / "ten_khz.txt"), float(os.environ["SIGNOFF_VDD"]), TARGET, TOLERANCE)
if f is not None:
    print(f"f_khz = {f * 1e-3:.6g}")
if errors is None:
    print(f"ten_khz: no order figure, the clock ran at {f} Hz against {TARGET:g} Hz")
else:
    print(f"order_errors = {errors}")
