import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.bench import settled_frequency
from lsp.wave import read_wrdata

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
for name, figure, scale in (("span_high", "f_high_mhz", 1e-6), ("span_low", "f_low_khz", 1e-3)):
    waves = read_wrdata(run / f"{name}.txt")
    f = settled_frequency(waves.time, waves["clk"], vdd)
    if f is None:
        print(f"{name}: no steady clock")
    else:
        print(f"{figure} = {f * scale:.6g}")
