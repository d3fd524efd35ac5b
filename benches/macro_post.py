import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.macro import Timeline, figures, ring_stages
from lsp.plot import plot_phases
from lsp.wave import read_wrdata

TIMELINE = Timeline(supply_ready=0.9e-6, stops=(7.31e-6, 15.87e-6), restart=9.31e-6,
                    pulse=18.0e-6, end=20.5e-6)

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
waves = read_wrdata(run / "macro.txt")
result = figures(waves, vdd, TIMELINE, ring_stages())
for name, value in result.items():
    print(f"{name} = {value:.6g}")
plot_phases(run / "macro.txt", run / "macro_phases.png", title=f"macro, {os.environ.get('SIGNOFF_CORNER', '')}")
