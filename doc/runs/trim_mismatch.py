import datetime
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(k_code32|trim_code) = (\S+)$")


def sample_figures(folder):
    figures = {}
    for line in (folder / "command.log").read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    if set(figures) != {"k_code32", "trim_code"}:
        raise SystemExit(f"{folder}: k_code32 or trim_code missing")
    return figures


def main():
    root = Path(sys.argv[1])
    folders = sorted(root.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) != int(sys.argv[2]):
        raise SystemExit(f"{root}: {len(folders)} samples, {sys.argv[2]} expected")
    rows = [sample_figures(folder) for folder in folders]
    k = np.array([row["k_code32"] for row in rows])
    codes = np.array([row["trim_code"] for row in rows])
    error = np.abs(k - 1)
    worst = int(np.argmax(error))
    print(f"date = {datetime.date.today()}")
    print(f"samples = {k.size}")
    print(f"k32_mean = {k.mean():.5f}")
    print(f"k32_sigma = {k.std(ddof=1):.5f}")
    print(f"err_pct_worst = {error[worst] * 100:.4f} (sample {folders[worst].name.rsplit('_', 1)[1]})")
    print(f"err_pct_over_limit = {int(np.count_nonzero(error > 0.005))}")
    print(f"trim_code_min = {int(codes.min())}")
    print(f"trim_code_max = {int(codes.max())}")


if __name__ == "__main__":
    main()
