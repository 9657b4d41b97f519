import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkir_meas import MeasurementError, load_wrdata, settle_time, worst

# time counts from the end of the ramp, or from the release of the held loops
STARTS = {"ramp": 1e-6, "held": 0.0}
SAME_STATE = 0.01

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
results, ends = [], {}
for start, t_zero in STARTS.items():
    for code in (0, 63):
        time, (supply, v_cin) = load_wrdata(folder / f"startup_{start}_{code}.txt", 2)
        ends[start, code] = np.array([supply[-1], v_cin[-1]])
        for trace in (supply, v_cin):
            if trace[-1] == 0:
                raise MeasurementError(f"startup {start} code {code}: a trace ends at zero")
            seconds, settled = settle_time(time, trace, t_zero, time[-1], 0.0, trace[-1])
            results.append(seconds)

# both starts must reach the same operating point
differences = [np.max(np.abs(ends["held", code] / ends["ramp", code] - 1)) for code in (0, 63)]
index, difference = worst(differences)
index, seconds = worst(results)
if difference > SAME_STATE:
    seconds = max(seconds, 15e-6)
print(f"settle_us = {seconds * 1e6:.4g}")
print(f"end_state_diff_pct = {difference * 100:.3g}")
print(f"vcin_code0 = {ends['ramp', 0][1]:.4g}")
print(f"vcin_code63 = {ends['ramp', 63][1]:.4g}")
