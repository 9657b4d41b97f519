import datetime
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mismatch import samples


def main():
    folders, figures = samples(Path(sys.argv[1]), int(sys.argv[2]), "command.log", ("k_code32", "trim_code"))
    k, codes = figures["k_code32"], figures["trim_code"]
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
