import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.macro import order_at_end
from lsp.wave import read_wrdata

TARGET = 10e3

run = Path(os.environ["SIGNOFF_DIR"])
errors, f = order_at_end(read_wrdata(run / "ten_khz.txt"), float(os.environ["SIGNOFF_VDD"]))
if f is None:
    print("ten_khz: the ring did not run two whole periods, no order figure")
    sys.exit(1)

# the order is judged wherever the ring runs, and the frequency beside it says how far that is from 10 kHz
print(f"f_khz = {f * 1e-3:.6g}")
print(f"order_errors = {errors}")
if abs(f / TARGET - 1) > 0.3:
    print(f"ten_khz: the clock runs at {f * 1e-3:.4g} kHz, more than 30% from {TARGET * 1e-3:g} kHz")
