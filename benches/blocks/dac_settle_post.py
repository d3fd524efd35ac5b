import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from lsp.loop import LoopError, settling_time
from lsp.wave import WaveError, read_wrdata

run = Path(os.environ["SIGNOFF_DIR"])
failed = False
for point, iref in (("1n2", 1.2e-9), ("35n", 35e-9), ("260n", 260e-9)):
    window = 35e-9 / iref * 1e-6
    try:
        waves = read_wrdata(run / f"settle_{point}.txt")
        time, output = waves.time, waves["i(vm)"]
        powered = time <= 1e-6 + 6 * window
        step = time >= 1e-6 + 36.01 * window
        power_up = settling_time(time[powered], output[powered], 0.9e-6)
        step_up = settling_time(time[step], output[step], 1e-6 + 36.01 * window)
        # currents at the end of the power-up window
        supply = -waves["i(vdd)"][powered][-1]
        pin = waves["i(vmpin)"][powered][-1]
        # the reference mirror does not deliver its nominal current, so T follows the pin current
        period = 35e-9 / pin * 1e-6
    except (LoopError, WaveError) as error:
        print(f"settling at {point}: {error}")
        failed = True
        continue
    print(f"settle_pu_{point}_t = {power_up / period:.4g}")
    print(f"settle_step_{point}_t = {step_up / period:.4g}")
    print(f"supply_{point}_na = {supply * 1e9:.4g}")
    print(f"pin_current_{point}_na = {pin * 1e9:.4g}")
sys.exit(1 if failed else 0)
