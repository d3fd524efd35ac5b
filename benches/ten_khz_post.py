import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp import measure
from lsp.wave import read_wrdata

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
waves = read_wrdata(run / "ten_khz.txt")
phases = [waves[name] for name in ("ph0", "ph1", "ph2", "ph3")]
rising, _ = measure.periods(waves.time, waves["clk"], vdd)
if len(rising) < 3:
    print(f"ten_khz: {len(rising)} clock edges, no steady window")
else:
    window = (float(rising[-3]), float(waves.time[-1]))
    errors = measure.order_errors(waves.time, phases, waves["clk"], vdd, [window])
    if errors is not None:
        print(f"order_errors = {errors}")
    f = measure.frequency(waves.time, waves["clk"], vdd, (float(rising[0]), float(rising[-1])))
    if f is not None:
        print(f"f_khz = {f * 1e-3:.6g}")
