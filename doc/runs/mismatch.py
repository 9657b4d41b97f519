import datetime
import re
import sys
from pathlib import Path

import numpy as np

# codes of the level output's record, the pixel source at v(vx)
CODES = (0, 32, 63)


def samples(root, count, log, names):
    """The named figures of each sample folder's log, in sample order, as arrays."""
    folders = sorted(root.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) != count:
        raise SystemExit(f"{root}: {len(folders)} samples, {count} expected")
    pattern = re.compile(rf"^({'|'.join(names)}) = (\S+)$")
    rows = []
    for folder in folders:
        figures = {}
        for line in (folder / log).read_text(errors="replace").splitlines():
            match = pattern.match(line.strip())
            if match:
                figures[match[1]] = float(match[2])
        if set(figures) != set(names):
            raise SystemExit(f"{folder}: {' or '.join(names)} missing")
        rows.append(figures)
    return folders, {name: np.array([row[name] for row in rows]) for name in names}


def main():
    levels = [f"vx_{kind}_code{code}_{unit}" for code in CODES for kind, unit in (("offset", "mv"), ("current", "ua"))]
    folders, figures = samples(Path(sys.argv[1]), int(sys.argv[2]), "run.log",
                               ("k_mid", "residual_code32_ua", *levels))
    k, residual = figures["k_mid"], figures["residual_code32_ua"]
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
    for name in levels:
        values = figures[name]
        print(f"{name}_mean = {values.mean():.4f}")
        print(f"{name}_sigma = {values.std(ddof=1):.4f}")
        print(f"{name}_worst = {values[np.argmax(np.abs(values))]:.4f}")


if __name__ == "__main__":
    main()
