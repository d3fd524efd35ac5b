import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp import measure
from lsp.wave import read_wrdata

TARGET = 10e3
TOLERANCE = 0.3

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
waves = read_wrdata(run / "ten_khz.txt")
phases = [waves[name] for name in ("ph0", "ph1", "ph2", "ph3")]
rising, _ = measure.periods(waves.time, waves["clk"], vdd)
if len(rising) < 3:
    print(f"ten_khz: {len(rising)} clock edges, no steady window")
    sys.exit(0)

window = (float(rising[-3]), float(waves.time[-1]))
errors = measure.order_errors(waves.time, phases, waves["clk"], vdd, [window])
f = measure.frequency(waves.time, waves["clk"], vdd, (float(rising[-3]), float(rising[-1])))
if f is not None:
    print(f"f_khz = {f * 1e-3:.6g}")

# clean pulses at another frequency say nothing of 10 kHz
if errors is not None and f is not None and abs(f / TARGET - 1) <= TOLERANCE:
    print(f"order_errors = {errors}")
else:
    print(f"ten_khz: no order figure, the clock ran at {f} Hz against {TARGET:g} Hz")
