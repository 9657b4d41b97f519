import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkir_meas import function_misses, load_wrdata, residual_current, settle_time, worst, yin_steps

PERIOD = 400e-9
EDGES = ((100.5e-9, 250e-9, 1), (250.5e-9, 400e-9, -1))
R_SOURCE = 1e3
LEVEL_STEP = 0.01
# 1% of the current that the 10 kohm z carries for the 10 mV step
CURRENT_BAND = 0.01 * 10e-3 / 10e3

folder = Path(os.environ.get("SIGNOFF_DIR", "."))


def two_levels(name):
    """Columns of a dc sweep at two source levels, as (code, level) arrays at codes 0 to 63."""
    _, vectors = load_wrdata(folder / name, 4)
    if vectors[0].size % 2:
        sys.exit(f"{name}: {vectors[0].size} points, not two a code")
    code, *columns = (vector.reshape(-1, 2) for vector in vectors)
    # each pair is 10 mV of source apart through the 1 kohm source: a solution that breaks
    # that is no solution of the circuit
    v_in, i_vpix = columns[0], columns[1]
    kvl = np.abs(np.diff(v_in, axis=1)[:, 0] - (LEVEL_STEP + R_SOURCE * np.diff(i_vpix, axis=1)[:, 0]))
    if kvl.max() > 1e-5:
        sys.exit(f"{name}: code {code[np.argmax(kvl), 0]:g} breaks the source's kvl by "
                 f"{kvl.max() * 1e3:.3g} mV")
    keep = np.isclose(code[:, 0], np.round(code[:, 0]), atol=1e-6)
    if not np.array_equal(code[keep, 0], np.arange(64)):
        sys.exit(f"{name}: the outer sweep does not hold codes 0 to 63 in order")
    return [column[keep] for column in columns]


v_in_dc, i_vpix, v_cin = two_levels("function_dc.txt")
# the source current leaves the pin as -i(vpix)
v_low, v_high = v_in_dc[:, 0], v_in_dc[:, 1]
i_low, i_high = -i_vpix[:, 0], -i_vpix[:, 1]
v_cin = v_cin[:, 0]

yin = yin_steps(v_high, i_high, v_low, i_low)
misses, detail = function_misses(yin)

# current that the ip draws with no current in z
v_in_res, i_vpix_res, v_cin_res = two_levels("function_residual.txt")
x_res = v_in_res - v_cin_res
residual = residual_current(x_res[:, 0], -i_vpix_res[:, 0], x_res[:, 1], -i_vpix_res[:, 1])
residual_code = int(np.argmax(np.abs(residual)))

# each source edge settles to its own dc final value within its window
time, (v_in, v_src) = load_wrdata(folder / "function_tran.txt", 2)
i_pin = (v_src - v_in) / R_SOURCE
if time[-1] < 64 * PERIOD * 0.999:
    sys.exit(f"transient ends at {time[-1]:.4g} s, before the last code")
results = []
current_results = []
for number in range(64):
    for start, end, sign in EDGES:
        window = (number * PERIOD + start, number * PERIOD + end)
        before, after = (v_low[number], v_high[number]) if sign > 0 else (v_high[number], v_low[number])
        seconds, settled = settle_time(time, v_in, *window, before, after)
        results.append((seconds, settled, number, sign))
        before, after = (i_low[number], i_high[number]) if sign > 0 else (i_high[number], i_low[number])
        seconds, settled = settle_time(time, i_pin, *window, before, after, band=CURRENT_BAND)
        current_results.append((seconds, settled, number, sign))
index, (seconds, settled, number, sign) = worst(results, key=lambda item: item[0])
unsettled = sum(not item[1] for item in results)
_, (current_seconds, _, current_number, _) = worst(current_results, key=lambda item: item[0])
current_unsettled = sum(not item[1] for item in current_results)

print(f"misses = {misses}")
print(f"settle_ns = {seconds * 1e9:.4g}")
print(f"unsettled_edges = {unsettled}")
print(f"settle_worst_code = {number}")
print(f"settle_current_ns = {current_seconds * 1e9:.4g}")
print(f"unsettled_current_edges = {current_unsettled}")
print(f"settle_current_worst_code = {current_number}")
print(f"residual_ua = {abs(residual[residual_code]) * 1e6:.4g}")
print(f"residual_signed_ua = {residual[residual_code] * 1e6:.4g}")
print(f"residual_worst_code = {residual_code}")
print(f"residual_span_mv = {np.abs(x_res).max() * 1e3:.4g}")
print(f"vcin_min = {v_cin.min():.4g}")
print(f"vcin_max = {v_cin.max():.4g}")
print(f"zin_code0_kohm = {1e-3 / yin[0]:.4g}")
print(f"zin_code63_kohm = {1e-3 / yin[63]:.4g}")
for text in detail["unreached"]:
    print(f"function: no code reaches {text}", file=sys.stderr)
for step in detail["steps"]:
    print(f"function: admittance does not fall from code {step[0]} to {step[1]}", file=sys.stderr)
