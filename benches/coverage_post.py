import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkir_meas import core_two_port, read_rows, zin_reach

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
log = folder / "run.log"
(z,), = read_rows(log, "coverage_z", 1, count=1)
dc = read_rows(log, "coverage_dc", 3, count=3)
ac = read_rows(log, "coverage_ac", 11, count=64)
if not np.array_equal(ac[:, 0], np.arange(64)):
    sys.exit("coverage_ac rows do not hold codes 0 to 63 in order")
parts = ac[:, 1:].reshape(64, 5, 2)
vin, vcin, iz, iout, ivpix = (parts[:, column] for column in range(5))
TEST = 1e-6

# real parts answer the pixel source, imaginary parts the test current at cin;
# the source current leaves the pin as -i(vpix)
yin = -ivpix[:, 0] / vin[:, 0]
k, r = core_two_port(
    current_in=(iz[:, 0], iz[:, 1] + TEST),
    voltage_out=(vin[:, 0], vin[:, 1]),
    current_out=(iout[:, 0], iout[:, 1]),
    voltage_in=(vcin[:, 0], vcin[:, 1]),
)

print(f"k_min = {k.min():.5g}")
print(f"k_falls = {int(np.count_nonzero(np.diff(k) <= 0))}")
print(f"k_max = {k.max():.5g}")
print(f"reach_kohm = {zin_reach(yin) / 1e3:.5g}")

# operating point of k: k(0) against the k that the pin admittance implies
print(f"k_code0 = {k[0]:.5g}")
print(f"k_code32 = {k[32]:.5g}")
print(f"k_code63 = {k[63]:.5g}")
print(f"k_code0_from_yin = {1 - yin[0] * (z + r[0]):.5g}")
print(f"r_kohm = {r.max() / 1e3:.4g}")
print(f"vcin_code0 = {dc[0, 2]:.4g}")
print(f"vcin_code32 = {dc[1, 2]:.4g}")
print(f"vcin_code63 = {dc[2, 2]:.4g}")
print(f"vin_code0 = {dc[0, 1]:.4g}")
print(f"vin_code63 = {dc[2, 1]:.4g}")
