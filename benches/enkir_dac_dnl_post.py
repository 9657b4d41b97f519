import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkir_meas import load_wrdata

CODES = 64

code, (main, replica) = load_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "dnl_sweep.txt", 2)

# the sweep runs in sixteenths; the integer codes are every sixteenth point
points = np.rint(code * 16).astype(int)
at_code = {value // 16: index for index, value in enumerate(points) if value % 16 == 0}
missing = [k for k in range(CODES) if k not in at_code]
if missing:
    sys.exit(f"dnl: the sweep holds no point at codes {missing}")
rows = [at_code[k] for k in range(CODES)]

worst = None
for name, difference in (("main", main), ("replica", replica)):
    levels = difference[rows]
    steps = np.diff(levels)
    mean = (levels[-1] - levels[0]) / (CODES - 1)
    if not np.all(np.isfinite(steps)) or mean <= 0:
        sys.exit(f"dnl: {name} side gives no rising difference current (mean step {mean:g} A)")
    error = np.abs(steps / mean - 1)
    step = int(np.argmax(error))
    print(f"dnl_{name}_steps = {error[step]:.4g}")
    print(f"dnl_{name}_code = {step}")
    print(f"step_{name}_ua = {mean * 1e6:.5g}")
    worst = error[step] if worst is None else max(worst, error[step])
print(f"dnl_steps = {worst:.4g}")
