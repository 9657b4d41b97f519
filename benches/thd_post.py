import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkir_meas import load_wrdata, read_rows, thd_percent

# four whole periods after 4 us of settling
FREQUENCY = 1e6
START = 4e-6

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
(codes,) = read_rows(folder / "run.log", "thd_codes", 2, count=1)
if min(codes) < 0:
    sys.exit(f"no code at or beyond +20 kohm or -50 kohm: {codes}")
for which, code in zip(("pos", "neg"), codes):
    time, (current,) = load_wrdata(folder / f"thd_code{int(code)}.txt", 1)
    print(f"{which}_pct = {thd_percent(time, current, FREQUENCY, START):.4g}")
    print(f"{which}_code = {int(code)}")
