import math

import numpy as np

from .common import MeasurementError


def load_wrdata(path, count):
    """Read an ngspice wrdata file holding count vectors; return (x, [y1, ...])."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise MeasurementError(f"{path}: vector count must be a positive integer, got {count!r}")

    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # header from set wr_vecnames
    first_tokens = lines[0][1]
    if not any(_is_number(token) for token in first_tokens):
        lines = lines[1:]
    if not lines:
        raise MeasurementError(f"{path}: no data rows")

    columns = 2 * count
    rows = []
    for number, tokens in lines:
        if len(tokens) != columns:
            raise MeasurementError(
                f"{path}: line {number} has {len(tokens)} columns, "
                f"expected {columns} for {count} vectors"
            )
        row = []
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise MeasurementError(f"{path}: line {number}: {token!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: line {number}: non-finite value {token!r}")
            row.append(value)
        rows.append(row)

    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data row, at least 2 are needed")

    table = np.array(rows, dtype=float)
    x = table[:, 0].copy()
    values = [table[:, 2 * index + 1].copy() for index in range(count)]
    return x, values


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
