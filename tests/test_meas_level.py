import numpy as np
import pytest

from enkir_meas import MeasurementError, level_errors

CODES = [0, 16, 31, 32, 48, 63]


def test_known_worst_offset_and_current():
    offset = [1e-3, -4e-3, 2e-3, 0.5e-3, 3e-3, -1e-3]
    current = [0.1e-6, 0.2e-6, -0.9e-6, 0.3e-6, 0.2e-6, 0.5e-6]
    (error, error_code), (largest, current_code) = level_errors(CODES, offset, current)
    assert error == pytest.approx(4e-3)
    assert error_code == 16
    assert largest == pytest.approx(0.9e-6)
    assert current_code == 31


def test_worst_in_both_orders():
    offset = np.array([2e-3, -5e-3, 1e-3, 0, 0, 0])
    current = np.array([-2e-6, 1e-6, 0, 0, 0, 0])
    first = level_errors(CODES, offset, current)
    second = level_errors(CODES[::-1], offset[::-1], current[::-1])
    assert first[0][0] == second[0][0] == pytest.approx(5e-3)
    assert first[0][1] == second[0][1] == 16
    assert first[1][0] == second[1][0] == pytest.approx(2e-6)
    assert first[1][1] == second[1][1] == 0


def test_sign_does_not_hide_a_negative_offset():
    (error, _), _ = level_errors([0, 63], [-3e-3, 1e-3], [0, 0])
    assert error == pytest.approx(3e-3)


@pytest.mark.parametrize("offset, current", [
    ([], []),
    ([1e-3, 2e-3], [0.0]),
    ([1e-3, float("nan")], [0.0, 0.0]),
    (["high", 1e-3], [0.0, 0.0]),
])
def test_garbled_input_fails(offset, current):
    with pytest.raises(MeasurementError):
        level_errors(list(range(len(offset))), offset, current)
