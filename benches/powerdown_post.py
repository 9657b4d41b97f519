import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from enkir_meas import wake_time, read_rows, logic_leakage, worst

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
log = folder / "run.log"
RELEASE = 1e-6

# powered down: analog supply current and pin current over the logic's two states and three levels
rows = read_rows(log, "pd_row", 5, count=6)
leakage = logic_leakage(ROOT / "flow" / "leakage.txt", os.environ["SIGNOFF_PROCESS"],
                        float(os.environ["SIGNOFF_TEMP"]))
index, analog = worst(rows[:, 2])
print(f"pd_supply_ua = {(analog + leakage) * 1e6:.4g}")
print(f"pd_analog_ua = {analog * 1e6:.4g}")
print(f"pd_logic_ua = {leakage * 1e6:.4g}")
index, pin = worst(np.abs(rows[:, 3]))
print(f"pd_leakage_na = {pin * 1e9:.4g}")
print(f"pd_leakage_level = {rows[index, 1]:.3g}")
print(f"pd_vx_mv = {np.abs(rows[:, 4]).max() * 1e3:.4g}")

# wake: each trace against the run that never powered down
references = read_rows(log, "wake_ref", 5, count=2)
times = []
for code, level, supply, pin, vcin in references:
    seconds, settled = wake_time(folder / f"wake_{code:.0f}.txt", RELEASE, supply, pin, vcin)
    print(f"wake_code{code:.0f}_us = {seconds * 1e6:.4g}")
    print(f"wake_code{code:.0f}_settled = {int(settled)}")
    times.append(seconds)
print(f"wake_us = {max(times) * 1e6:.4g}")
