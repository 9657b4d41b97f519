from pathlib import Path

import numpy as np

from .common import MeasurementError


def read_rows(path, tag, columns, count=None):
    """Numeric rows that a deck echoes as 'tag v1 v2 ...', one array per row."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != columns + 1:
            raise MeasurementError(f"{path}:{number}: {tag} has {len(words) - 1} values, {columns} expected")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {tag} row is not numeric: {line.strip()}") from None
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}:{number}: {tag} row holds NaN or inf")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: no {tag} rows")
    if count is not None and len(rows) != count:
        raise MeasurementError(f"{path}: {len(rows)} {tag} rows, {count} expected")
    return np.array(rows)


def zin_reach(yin):
    """The lesser of the largest positive Zin and the largest negative |Zin|."""
    yin = np.asarray(yin, dtype=float)
    positive, negative = yin[yin > 0], yin[yin < 0]
    if not positive.size or not negative.size:
        raise MeasurementError("the admittance does not change sign over the codes")
    return min(1 / positive.min(), 1 / -negative.max())
