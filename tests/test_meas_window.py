import numpy as np
import pytest

from enkir_meas import MeasurementError, input_window

SWEEP = np.linspace(0.8, 2.4, 321)
V0 = 1.5123


def bent(z0, slope, v=SWEEP):
    """Pin current whose conductance is 1/z0 at V0 and changes by slope per volt, relative."""
    x = np.asarray(v) - V0
    return (x + slope / 2 * x ** 2) / z0


def cin(v=SWEEP, level=1.52):
    return np.full(len(v), level)


def test_positive_zin_known_window():
    found = input_window(SWEEP, bent(20e3, 1.0), cin())
    assert found.v_x == pytest.approx(V0, abs=1e-5)
    assert found.v_cin == 1.52
    assert found.z_x == pytest.approx(20e3, rel=1e-4)
    assert found.low == pytest.approx(V0 - 0.1 / 1.1, abs=1e-4)
    assert found.high == pytest.approx(V0 + 0.1 / 0.9, abs=1e-4)
    assert not found.low_open and not found.high_open
    assert found.sign_low is None and found.sign_high is None


def test_negative_zin_loses_sign_above():
    found = input_window(SWEEP, bent(-12e3, -1.5), cin())
    assert found.z_x == pytest.approx(-12e3, rel=1e-4)
    assert found.low == pytest.approx(V0 - 0.1 / 0.9 / 1.5, abs=1e-4)
    assert found.high == pytest.approx(V0 + 0.1 / 1.1 / 1.5, abs=1e-4)
    assert found.sign_high == pytest.approx(V0 + 1 / 1.5, abs=1e-4)
    assert found.sign_low is None


@pytest.mark.parametrize("slope, side, width", [(-1.5, "high", 0.1 / 1.1 / 1.5),
                                                (1.5, "low", 0.1 / 1.1 / 1.5)])
def test_tightest_side_either_way(slope, side, width):
    found = input_window(SWEEP, bent(-12e3, slope), cin())
    assert found.tightest[0] == side
    assert found.tightest[1] == pytest.approx(width, abs=1e-4)


def test_tolerance_scales_the_band():
    wide = input_window(SWEEP, bent(20e3, 1.0), cin(), tolerance=0.2)
    assert wide.high == pytest.approx(V0 + 0.2 / 0.8, abs=1e-4)
    assert wide.low == pytest.approx(V0 - 0.2 / 1.2, abs=1e-4)


def test_uneven_steps():
    steps = np.random.default_rng(7).uniform(0.002, 0.008, 300)
    v = 0.8 + np.concatenate(([0.0], np.cumsum(steps)))
    found = input_window(v, bent(20e3, 1.0, v), cin(v))
    assert found.z_x == pytest.approx(20e3, rel=1e-4)
    assert found.low == pytest.approx(V0 - 0.1 / 1.1, abs=1e-4)
    assert found.high == pytest.approx(V0 + 0.1 / 0.9, abs=1e-4)


def test_flat_zin_reaches_both_ends():
    found = input_window(SWEEP, (SWEEP - V0) / 50e3, cin())
    assert found.z_x == pytest.approx(50e3, rel=1e-9)
    assert (found.low, found.high) == (SWEEP[0], SWEEP[-1])
    assert found.low_open and found.high_open


@pytest.mark.parametrize("level, v_x, z_x", [(1.25, 1.2, -125e3), (1.9, 2.0, 125e3)])
def test_crossing_nearest_cin(level, v_x, z_x):
    current = 1e-5 * (SWEEP - 1.2) * (SWEEP - 2.0)
    found = input_window(SWEEP, current, cin(level=level))
    assert found.v_x == pytest.approx(v_x, abs=1e-6)
    assert found.z_x == pytest.approx(z_x, rel=1e-4)
    sign = found.sign_high if v_x < 1.6 else found.sign_low
    assert sign == pytest.approx(1.6, abs=1e-4)


def test_no_zero_crossing_fails():
    with pytest.raises(MeasurementError, match="does not cross zero"):
        input_window(SWEEP, bent(20e3, 1.0) + 1e-3, cin())


def test_falling_sweep_fails():
    with pytest.raises(MeasurementError, match="v_in"):
        input_window(SWEEP[::-1], bent(20e3, 1.0)[::-1], cin())


def test_nan_fails():
    current = bent(20e3, 1.0)
    current[100] = np.nan
    with pytest.raises(MeasurementError, match="i_in"):
        input_window(SWEEP, current, cin())


def test_garbled_and_short_inputs_fail():
    with pytest.raises(MeasurementError, match="not numeric"):
        input_window(["0.8", "1.5x", "2.4"], [-1e-6, 0.0, 1e-6], [1.5, 1.5, 1.5])
    with pytest.raises(MeasurementError, match="lengths differ"):
        input_window(SWEEP, bent(20e3, 1.0)[:-1], cin())
    with pytest.raises(MeasurementError, match="at least 3"):
        input_window([1.4, 1.6], [-1e-6, 1e-6], [1.5, 1.5])
    with pytest.raises(MeasurementError, match="empty"):
        input_window([], [], [])


@pytest.mark.parametrize("tolerance", [0, 1, -0.1])
def test_bad_tolerance_fails(tolerance):
    with pytest.raises(MeasurementError, match="tolerance"):
        input_window(SWEEP, bent(20e3, 1.0), cin(), tolerance=tolerance)
