import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkir_meas import f3db, load_wrdata

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
# at code 32 the balanced loop can hold k = 1 past the sweep's end; that code's bandwidth is
# then at least the sweep's top and only the other codes can set the worst
edges, beyond = [], []
for code in (0, 32, 63):
    frequency, (gain,) = load_wrdata(folder / f"loop_gain_{code}.txt", 1)
    edge = f3db(frequency, gain, gain[0])
    print(f"k_code{code} = {gain[0]:.5g}")
    if edge is None:
        beyond.append(frequency[-1])
        print(f"bw_code{code}_beyond_mhz = {frequency[-1] / 1e6:.4g}")
    else:
        edges.append(edge)
        print(f"bw_code{code}_mhz = {edge / 1e6:.4g}")
if not edges or min(edges) > min(beyond, default=float("inf")):
    sys.exit("the current gain stays within 3 dB to the sweep's end at every code that could set the worst")
print(f"bw_mhz = {min(edges) / 1e6:.4g}")
