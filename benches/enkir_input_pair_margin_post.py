import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkir_meas import read_rows, worst

rows = read_rows(Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log", "margin_row", 4, count=6)
index, margin = worst(-rows[:, 3])
main = rows[rows[:, 1] == 1]
replica = rows[rows[:, 1] == 2]
print(f"pm_deg = {-margin:.4g}")
print(f"pm_code = {int(rows[index, 0])}")
print(f"pm_main_deg = {main[:, 3].min():.4g}")
print(f"pm_replica_deg = {replica[:, 3].min():.4g}")
for code, probe, crossover, value in rows:
    name = "main" if probe == 1 else "replica"
    print(f"pm_{name}_code{int(code)}_deg = {value:.4g}")
    print(f"fu_{name}_code{int(code)}_mhz = {crossover / 1e6:.4g}")
