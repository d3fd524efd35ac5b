import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.macro import Timeline, event_time, figures, ramp_figures, ring_stages, worst_start
from lsp.plot import plot_phases
from lsp.wave import read_wrdata

TIMELINE = Timeline(supply_ready=0.9e-6, stops=(7.31e-6, 15.87e-6), restart=9.31e-6,
                    pulse=16.6e-6, end=20.5e-6, late_pulse=19.5e-6)

# the second run ramps the supply over 20 us
RAMP_READY = 18e-6
RAMP_END = 26e-6

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
waves = read_wrdata(run / "macro.txt")
result = figures(waves, vdd, TIMELINE, ring_stages())

ramp = read_wrdata(run / "macro_ramp.txt")
overlaps, slow_start = ramp_figures(ramp, vdd, RAMP_READY, RAMP_END)
if "order_errors" in result:
    result["order_errors"] += overlaps
result["ramp_overlaps"] = overlaps

fast_start = result.pop("start_pu_periods", None)
if fast_start is not None:
    result["start_pu_1us_periods"] = fast_start
if slow_start is not None:
    result["start_pu_20us_periods"] = slow_start
worst = worst_start(fast_start, slow_start)
if worst is not None:
    result["start_pu_periods"] = worst

# release and end of the aid, in us from the supply's 90% point or from the enable rise
events = {"run_pu_us": (waves, "xdut.run", TIMELINE.supply_ready, True),
          "aid_end_pu_us": (waves, "xdut.aid", TIMELINE.supply_ready, False),
          "run_en_us": (waves, "xdut.run", TIMELINE.restart, True),
          "aid_end_en_us": (waves, "xdut.aid", TIMELINE.restart, False),
          "run_ramp_us": (ramp, "xdut.run", 0.0, True),
          "aid_end_ramp_us": (ramp, "xdut.aid", 0.0, False)}
for name, (source, signal, reference, rising) in events.items():
    time = event_time(source, signal, vdd, reference, rising)
    if time is not None:
        origin = RAMP_READY if source is ramp else reference
        result[name] = (time - origin) * 1e6

for name, value in result.items():
    print(f"{name} = {value:.6g}")
plot_phases(run / "macro.txt", run / "macro_phases.png", title=f"macro, {os.environ.get('SIGNOFF_CORNER', '')}")
