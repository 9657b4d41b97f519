import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkir_meas import function_misses, load_wrdata, settle_time, worst, yin_steps

PERIOD = 400e-9
EDGES = ((100.5e-9, 250e-9, 1), (250.5e-9, 400e-9, -1))

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
_, vectors = load_wrdata(folder / "function_dc.txt", 4)
if vectors[0].size % 2:
    sys.exit(f"function_dc.txt: {vectors[0].size} points, not two a code")
code, v_in_dc, i_vpix, v_cin = (vector.reshape(-1, 2) for vector in vectors)
keep = np.isclose(code[:, 0], np.round(code[:, 0]), atol=1e-6)
code, v_in_dc, i_vpix, v_cin = code[keep], v_in_dc[keep], i_vpix[keep], v_cin[keep]
if not np.array_equal(code[:, 0], np.arange(64)):
    sys.exit("function_dc.txt: the outer sweep does not hold codes 0 to 63 in order")
# the source current leaves the pin as -i(vpix)
v_low, v_high = v_in_dc[:, 0], v_in_dc[:, 1]
i_low, i_high = -i_vpix[:, 0], -i_vpix[:, 1]
v_cin = v_cin[:, 0]

yin = yin_steps(v_high, i_high, v_low, i_low)
misses, detail = function_misses(yin)

# each source edge settles to its own dc final value within its window
time, (v_in,) = load_wrdata(folder / "function_tran.txt", 1)
if time[-1] < 64 * PERIOD * 0.999:
    sys.exit(f"transient ends at {time[-1]:.4g} s, before the last code")
results = []
for number in range(64):
    for start, end, sign in EDGES:
        before, after = (v_low[number], v_high[number]) if sign > 0 else (v_high[number], v_low[number])
        seconds, settled = settle_time(time, v_in, number * PERIOD + start, number * PERIOD + end, before, after)
        results.append((seconds, settled, number, sign))
index, (seconds, settled, number, sign) = worst(results, key=lambda item: item[0])
unsettled = sum(not item[1] for item in results)

print(f"misses = {misses}")
print(f"settle_ns = {seconds * 1e9:.4g}")
print(f"unsettled_edges = {unsettled}")
print(f"settle_worst_code = {number}")
print(f"vcin_min = {v_cin.min():.4g}")
print(f"vcin_max = {v_cin.max():.4g}")
print(f"zin_code0_kohm = {1e-3 / yin[0]:.4g}")
print(f"zin_code63_kohm = {1e-3 / yin[63]:.4g}")
for text in detail["unreached"]:
    print(f"function: no code reaches {text}", file=sys.stderr)
for step in detail["steps"]:
    print(f"function: admittance does not fall from code {step[0]} to {step[1]}", file=sys.stderr)
