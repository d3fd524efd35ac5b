import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lsp.loop import LoopError, double_injection, phase_margin, read_injection

run = Path(os.environ["SIGNOFF_DIR"])
failed = False
worst = []
for point in ("1n2", "260n"):
    results = []
    for source in ("", "ideal_"):
        for code in (0, 32, 63):
            try:
                frequency, tv, ti = read_injection(run / f"loop_{source}{point}_{code}.txt")
                margin, crossover = phase_margin(frequency, double_injection(tv, ti))
            except LoopError as error:
                print(f"loop at {point}, TRIM = {code}, {source or 'mirror_'}source: {error}")
                failed = True
                continue
            print(f"pm_{source}{point}_code{code}_deg = {margin:.4g}")
            results.append((margin, crossover))
    if len(results) == 6:
        margin, crossover = min(results)
        print(f"pm_{point}_deg = {margin:.4g}")
        print(f"fc_{point}_khz = {crossover * 1e-3:.4g}")
        worst.append(margin)

# the row's figure only when every point gave a margin
if failed or len(worst) != 2:
    print("phase margin not printed: a point gave no value")
    sys.exit(1)
print(f"phase_margin_deg = {min(worst):.4g}")
