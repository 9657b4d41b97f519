import numpy as np
import pytest

from enkir_meas import MeasurementError, residual_current


def line(offset, slope, x):
    return offset + slope * np.asarray(x)


@pytest.mark.parametrize("offset", [0.8e-6, -0.8e-6])
def test_known_offset_both_signs(offset):
    slope = 1 / 20e3
    x_a = np.array([-0.22, -0.004, 0.003])
    x_b = x_a + 0.01
    found = residual_current(x_a, line(offset, slope, x_a), x_b, line(offset, slope, x_b))
    assert np.allclose(found, offset, rtol=1e-9, atol=0)


def test_negative_slope_and_swapped_points():
    offset, slope = -0.3e-6, -1 / 50e3
    x_a, x_b = np.array([0.012]), np.array([0.002])
    found = residual_current(x_a, line(offset, slope, x_a), x_b, line(offset, slope, x_b))
    assert found[0] == pytest.approx(offset, rel=1e-9)


def test_point_at_zero_returns_its_current():
    found = residual_current([0.0], [0.25e-6], [0.01], [0.75e-6])
    assert found[0] == pytest.approx(0.25e-6, rel=1e-12)


def test_curvature_is_not_removed():
    # a line through two points far from x = 0 keeps the error of the curve
    offset, slope, bend = 0.1e-6, 1e-4, 5e-5
    x_a, x_b = np.array([-0.22]), np.array([-0.21])
    curve = lambda x: offset + slope * x + bend * x ** 2
    found = residual_current(x_a, curve(x_a), x_b, curve(x_b))
    assert found[0] == pytest.approx(offset - bend * 0.22 * 0.21, rel=1e-9)


def test_equal_points_fail():
    with pytest.raises(MeasurementError, match="codes \\[1\\]"):
        residual_current([0.0, 0.01], [0.0, 1e-6], [0.01, 0.01], [1e-6, 2e-6])


def test_nan_fails():
    with pytest.raises(MeasurementError, match="i_b"):
        residual_current([0.0], [0.0], [0.01], [np.nan])


def test_lengths_must_agree():
    with pytest.raises(MeasurementError):
        residual_current([0.0, 0.1], [0.0], [0.01], [1e-6])
