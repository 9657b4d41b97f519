import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkir_meas import f3db, load_wrdata

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
worst = None
for code in (0, 32, 63):
    frequency, (gain,) = load_wrdata(folder / f"loop_gain_{code}.txt", 1)
    edge = f3db(frequency, gain, gain[0])
    if edge is None:
        sys.exit(f"code {code}: the current gain stays within 3 dB of its low-frequency value to {frequency[-1]:g} Hz")
    print(f"k_code{code} = {gain[0]:.5g}")
    print(f"bw_code{code}_mhz = {edge / 1e6:.4g}")
    worst = edge if worst is None else min(worst, edge)
print(f"bw_mhz = {worst / 1e6:.4g}")
