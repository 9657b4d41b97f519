import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkir_meas import read_rows, worst

rows = read_rows(Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log", "stability_row", 2, count=9)
index, margin = worst(-rows[:, 1])
print(f"pm_deg = {-margin:.4g}")
print(f"pm_code = {int(rows[index, 0])}")
print(f"pm_main_deg = {rows[0::3, 1].min():.4g}")
print(f"pm_replica_deg = {rows[1::3, 1].min():.4g}")
print(f"pm_vx_deg = {rows[2::3, 1].min():.4g}")
