import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkir_meas import load_wrdata, read_rows, zin_reach

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
(z,), = read_rows(folder / "run.log", "coverage_z", 1, count=1)


def by_code(name, count, inner):
    """Vectors of a nested dc sweep as (code, inner point) arrays at integer codes 0 to 63."""
    _, vectors = load_wrdata(folder / name, count)
    if vectors[0].size % inner:
        sys.exit(f"{name}: {vectors[0].size} points, not a multiple of {inner}")
    table = [vector.reshape(-1, inner) for vector in vectors]
    code = table[0][:, 0]
    keep = np.isclose(code, np.round(code), atol=1e-6)
    if not np.array_equal(code[keep], np.arange(64)):
        sys.exit(f"{name}: the outer sweep does not hold codes 0 to 63 in order")
    return [column[keep] for column in table[1:]]


vin, vcin, ipix = by_code("coverage_pin.txt", 4, 2)
step, iout, vcinc = by_code("coverage_core.txt", 4, 3)

# the source current leaves the pin as -i(vpix)
yin = -(ipix[:, 1] - ipix[:, 0]) / (vin[:, 1] - vin[:, 0])
# 1 uA a volt of vstep into cin; the core's output current leaves out through vout, against its sign
di = (step[:, 2] - step[:, 0]) * 1e-6
k = -(iout[:, 2] - iout[:, 0]) / di
r = (vcinc[:, 2] - vcinc[:, 0]) / di

print(f"k_min = {k.min():.5g}")
print(f"k_max = {k.max():.5g}")
print(f"reach_kohm = {zin_reach(yin) / 1e3:.5g}")

# operating point of k: k(0) against the k that the pin admittance implies
print(f"k_code0 = {k[0]:.5g}")
print(f"k_code0_from_yin = {1 - yin[0] * (z + r[0]):.5g}")
print(f"r_kohm = {r.max() / 1e3:.4g}")
print(f"vcin_min = {vcin.min():.4g}")
print(f"vcin_max = {vcin.max():.4g}")
print(f"vin_code0 = {vin[0].mean():.4g}")
print(f"vin_code63 = {vin[63].mean():.4g}")
