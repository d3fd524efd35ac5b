import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.macro import quiet_pulses
from lsp.wave import read_wrdata

STOP = 4.31e-6
SETTLE = 2e-6

run = Path(os.environ["SIGNOFF_DIR"])
count = quiet_pulses(read_wrdata(run / "rest.txt"), float(os.environ["SIGNOFF_VDD"]), STOP, SETTLE)
if count is None:
    print("rest: the ring never ran before the stop")
else:
    print(f"extra_pulses = {count}")
