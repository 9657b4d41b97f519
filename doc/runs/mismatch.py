import datetime
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(k_mid|residual_code32_ua) = (\S+)$")


def sample_figures(folder):
    figures = {}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    if set(figures) != {"k_mid", "residual_code32_ua"}:
        raise SystemExit(f"{folder}: k_mid or residual_code32_ua missing")
    return figures


def main():
    root = Path(sys.argv[1])
    folders = sorted(root.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) != int(sys.argv[2]):
        raise SystemExit(f"{root}: {len(folders)} samples, {sys.argv[2]} expected")
    rows = [sample_figures(folder) for folder in folders]
    k = np.array([row["k_mid"] for row in rows])
    residual = np.array([row["residual_code32_ua"] for row in rows])
    worst = int(np.argmax(np.abs(k - k.mean())))
    print(f"date = {datetime.date.today()}")
    print(f"samples = {k.size}")
    print(f"k32_mean = {k.mean():.5f}")
    print(f"k32_sigma_over_mean = {k.std(ddof=1) / k.mean():.5f}")
    print(f"k32_worst = {k[worst]:.5f} (sample {folders[worst].name.rsplit('_', 1)[1]})")
    print(f"k32_min = {k.min():.5f}")
    print(f"k32_max = {k.max():.5f}")
    print(f"residual32_mean_ua = {residual.mean():.4f}")
    print(f"residual32_sigma_ua = {residual.std(ddof=1):.4f}")
    print(f"residual32_worst_ua = {residual[np.argmax(np.abs(residual))]:.4f}")


if __name__ == "__main__":
    main()
