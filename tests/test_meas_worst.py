import math

import numpy as np
import pytest

from enkir_meas import MeasurementError, worst


def test_largest_first():
    assert worst([9.0, 2.0, 5.0]) == (0, 9.0)


def test_largest_last():
    assert worst([2.0, 5.0, 9.0]) == (2, 9.0)


def test_negative_values():
    assert worst([-3.0, -1.0, -2.0]) == (1, -1.0)


def test_key():
    rows = [("code0", 12e-9), ("code1", 80e-9), ("code2", 45e-9)]
    assert worst(rows, key=lambda row: row[1]) == (1, ("code1", 80e-9))


def test_numpy_array():
    index, value = worst(np.array([1.0, 4.0, 3.0]))
    assert (index, float(value)) == (1, 4.0)


def test_empty():
    with pytest.raises(MeasurementError):
        worst([])


def test_nan():
    with pytest.raises(MeasurementError):
        worst([1.0, math.nan, 2.0])
    with pytest.raises(MeasurementError):
        worst([{"ns": 1.0}, {"ns": math.nan}], key=lambda row: row["ns"])
