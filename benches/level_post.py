import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkir_meas import level_errors, read_rows

CODES = [0, 16, 31, 32, 48, 63]

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
rows = read_rows(folder / "run.log", "level", 5, count=2 * len(CODES))
for follow, name in ((1, "follow"), (0, "fixed")):
    part = rows[rows[:, 0] == follow]
    if not np.array_equal(part[:, 1], CODES):
        sys.exit(f"level rows with the source {name} do not hold codes {CODES} in order")
    # the deck echoes v(vx) - v(cin) itself, since its echo keeps six digits of each level
    codes, vcin, offset, current = part[:, 1], part[:, 2], part[:, 3], part[:, 4]
    (error, error_code), (largest, current_code) = level_errors(codes, offset, current)
    if follow:
        print(f"vx_error_mv = {error * 1e3:.4g}")
        print(f"dc_current_ua = {largest * 1e6:.4g}")
        print(f"vx_error_code = {error_code}")
        print(f"dc_current_code = {current_code}")
    else:
        print(f"fixed_dc_current_ua = {largest * 1e6:.4g}")
        print(f"fixed_dc_current_code = {current_code}")
    for code, level, pin in zip(codes, vcin, current):
        print(f"{name}_vcin_code{code:.0f} = {level:.5g}")
        print(f"{name}_current_code{code:.0f}_ua = {pin * 1e6:.4g}")
