import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.wave import pulses, read_wrdata

STOP = 4.31e-6
SETTLE = 2e-6

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
waves = read_wrdata(run / "rest.txt")
before = sum(1 for name in ("ph0", "ph1", "ph2", "ph3") for start, _ in pulses(waves.time, waves[name], vdd)
             if start < STOP)
after = sum(1 for name in ("ph0", "ph1", "ph2", "ph3", "clk") for start, _ in pulses(waves.time, waves[name], vdd)
            if start > STOP + SETTLE)
if before == 0:
    print("rest: the ring never ran before the stop")
else:
    print(f"extra_pulses = {after}")
