import numpy as np
import pytest
from scipy.optimize import brentq

from enkir_meas import MeasurementError, f3db, flatness

Z_DC = 20e3
POLE = 10e6


def single_pole(f):
    return Z_DC / (1 + 1j * f / POLE)


def second_order(f, f0=20e6, q=2.0):
    x = f / f0
    return Z_DC / (1 - x**2 + 1j * x / q)


def sweep(points_per_decade=100, stop=9):
    return np.logspace(3, stop, 6 * points_per_decade + 1)


def test_single_pole_flatness():
    f = sweep()
    assert flatness(f, single_pole(f), 10e6, Z_DC) == pytest.approx(3.0103, abs=0.005)


def test_single_pole_f3db():
    f = sweep()
    assert f3db(f, single_pole(f), Z_DC) == pytest.approx(POLE, rel=0.01)


def test_magnitude_input():
    f = sweep()
    z = np.abs(single_pole(f))
    assert f3db(f, z, -Z_DC) == pytest.approx(POLE, rel=0.01)
    assert flatness(f, z, 1e6, Z_DC) == pytest.approx(10 * np.log10(1.01), rel=0.01)


def test_flatness_below_pole():
    f = sweep()
    assert flatness(f, single_pole(f), 1e6, Z_DC) == pytest.approx(0.0432, rel=0.01)


def test_peaking_reads_peak():
    f = sweep(points_per_decade=2000)
    q = 2.0
    peak_db = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q**2)))
    assert flatness(f, second_order(f, q=q), 25e6, Z_DC) == pytest.approx(peak_db, rel=0.001)


def test_peaking_f3db_on_rise():
    f = sweep()
    z = second_order(f)
    excess = lambda frequency: 20 * np.log10(abs(second_order(frequency)) / Z_DC) - 3
    expected = brentq(excess, 1e6, 20e6)
    found = f3db(f, z, Z_DC)
    assert found == pytest.approx(expected, rel=0.01)
    assert found < 20e6


def test_flat_response_has_no_f3db():
    f = sweep()
    assert f3db(f, np.full(f.size, Z_DC), Z_DC) is None


def test_first_point_already_off():
    f = sweep()
    assert f3db(f, np.full(f.size, 2 * Z_DC), Z_DC) == pytest.approx(f[0])


def test_f_max_beyond_sweep():
    f = sweep(stop=7)
    with pytest.raises(MeasurementError):
        flatness(f, single_pole(f), 30e6, Z_DC)


def test_f_max_at_sweep_end():
    f = sweep(stop=7)
    assert flatness(f, single_pole(f), 10e6, Z_DC) == pytest.approx(3.0103, abs=0.005)


def test_empty_sweep():
    with pytest.raises(MeasurementError):
        flatness([], [], 10e6, Z_DC)
    with pytest.raises(MeasurementError):
        f3db([], [], Z_DC)


def test_zero_reference():
    f = sweep()
    with pytest.raises(MeasurementError):
        flatness(f, single_pole(f), 10e6, 0.0)
    with pytest.raises(MeasurementError):
        f3db(f, single_pole(f), 0.0)
