import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkir_meas import f3db, flatness, load_wrdata, read_rows

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
((code, z_dc),) = read_rows(folder / "run.log", "flatness_code", 2, count=1)
frequency, (z,) = load_wrdata(folder / "flatness_ac.txt", 1)
frequency = np.real(frequency)
frequency_own, (c_own,) = load_wrdata(folder / "flatness_own.txt", 1)
own_cap = np.interp(10e6, np.real(frequency_own), np.real(c_own))

print(f"dev_db = {flatness(frequency, z, 10e6, z_dc):.4g}")
print(f"dev30_db = {flatness(frequency, z, 30e6, z_dc):.4g}")
corner = f3db(frequency, z, z_dc)
print(f"f3db_mhz = {(corner if corner is not None else frequency[-1]) / 1e6:.4g}")
print(f"code = {int(code)}")
print(f"zdc_kohm = {z_dc / 1e3:.4g}")
print(f"own_cap_ff = {own_cap * 1e15:.4g}")
