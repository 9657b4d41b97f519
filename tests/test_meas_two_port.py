import numpy as np
import pytest

from enkir_meas import MeasurementError, core_two_port


def solutions(k, g, r, a, drives):
    currents, voltages = zip(*drives)
    outputs = tuple(k * c + g * v for c, v in drives)
    inputs = tuple(r * c + a * v for c, v in drives)
    return dict(current_in=currents, voltage_out=voltages, current_out=outputs, voltage_in=inputs)


def test_known_two_port():
    k = np.array([0.31, 1.0, 2.0])
    g = np.array([0.4e-6, -0.2e-6, 0.5e-6])
    r = np.array([850.0, 870.0, 880.0])
    a = np.array([1e-3, -2e-4, 5e-4])
    drives = [(np.array([8e-5, 1e-6, -6e-5]), np.array([0.94, 0.99, 1.07])),
              (np.array([0.955, 0.93, 0.91]), np.array([320.0, -15000.0, -900.0]))]
    found_k, found_r = core_two_port(**solutions(k, g, r, a, drives))
    assert np.allclose(found_k, k, rtol=1e-9)
    assert np.allclose(found_r, r, rtol=1e-9)


def test_output_conductance_taken_out():
    # one solution alone would read k + g v / c
    k, g, r, a = 0.3, 0.5e-6, 800.0, 0.0
    drives = [(8e-5, 0.94), (0.955, 320.0)]
    parts = solutions(k, g, r, a, [(np.array([c]), np.array([v])) for c, v in drives])
    found_k, _ = core_two_port(**parts)
    assert found_k[0] == pytest.approx(k, rel=1e-9)
    assert parts["current_out"][1][0] / drives[1][0] != pytest.approx(k, rel=1e-4)


def test_dependent_solutions_fail():
    drives = [(np.array([1e-4]), np.array([1.0])), (np.array([2e-4]), np.array([2.0]))]
    with pytest.raises(MeasurementError, match="not independent"):
        core_two_port(**solutions(0.5, 0.0, 800.0, 0.0, drives))


def test_nan_fails():
    drives = [(np.array([1e-4]), np.array([1.0])), (np.array([np.nan]), np.array([2.0]))]
    with pytest.raises(MeasurementError, match="NaN"):
        core_two_port(**solutions(0.5, 0.0, 800.0, 0.0, drives))
