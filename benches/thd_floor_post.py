import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkir_meas import load_wrdata, thd_percent

time, (current,) = load_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "thd_floor.txt", 1)
print(f"floor_pct = {thd_percent(time, current, 1e6, 4e-6):.4g}")
