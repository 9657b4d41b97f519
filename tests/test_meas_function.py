import numpy as np
import pytest

from enkir_meas import MeasurementError, function_misses, yin_steps

CODES = 64


def monotone(top=60e-6, bottom=-61e-6):
    return np.linspace(top, bottom, CODES)


def test_yin_steps_known_admittance():
    yin = monotone()
    v_plus = np.full(CODES, 1.655)
    v_minus = np.full(CODES, 1.645)
    i_plus = 1e-6 + yin * 0.005
    i_minus = 1e-6 - yin * 0.005
    assert np.allclose(yin_steps(v_plus, i_plus, v_minus, i_minus), yin, rtol=1e-9, atol=0)


def test_yin_steps_sign():
    # current into the pin rises with voltage for a positive impedance
    assert yin_steps([1.7], [2e-6], [1.6], [-3e-6])[0] == pytest.approx(50e-6)
    assert yin_steps([1.7], [-3e-6], [1.6], [2e-6])[0] == pytest.approx(-50e-6)


def test_yin_steps_solutions_swapped():
    forward = yin_steps([1.7, 1.7], [2e-6, 1e-6], [1.6, 1.6], [-3e-6, 4e-6])
    reverse = yin_steps([1.6, 1.6], [-3e-6, 4e-6], [1.7, 1.7], [2e-6, 1e-6])
    assert np.allclose(forward, reverse)


def test_yin_steps_errors():
    with pytest.raises(MeasurementError):
        yin_steps([1.7, 1.7], [1e-6], [1.6, 1.6], [0.0, 0.0])
    with pytest.raises(MeasurementError):
        yin_steps([], [], [], [])
    with pytest.raises(MeasurementError):
        yin_steps([1.7, 1.6], [1e-6, 1e-6], [1.6, 1.6], [0.0, 0.0])


def test_monotone_sweep_passes():
    misses, detail = function_misses(monotone())
    assert misses == 0
    assert detail["steps"] == []
    assert detail["unreached"] == []


def test_one_rising_step():
    yin = monotone()
    yin[20] = yin[19] + 0.5e-6
    yin[21:] = np.linspace(yin[20] - 1e-6, -61e-6, CODES - 21)
    misses, detail = function_misses(yin)
    assert misses == 1
    assert detail["steps"] == [(19, 20)]


def test_equal_step_counts():
    yin = monotone()
    yin[31] = yin[30]
    misses, detail = function_misses(yin)
    assert misses == 1
    assert detail["steps"] == [(30, 31)]


@pytest.mark.parametrize("code", [0, 10, 31, 62])
def test_swapped_pair(code):
    yin = monotone()
    yin[[code, code + 1]] = yin[[code + 1, code]]
    misses, detail = function_misses(yin)
    assert misses == 1
    assert detail["steps"] == [(code, code + 1)]


def test_reversed_order():
    misses, detail = function_misses(monotone()[::-1])
    assert misses == CODES - 1
    assert detail["unreached"] == []


def test_short_of_positive_low_end():
    misses, detail = function_misses(monotone(top=45e-6))
    assert misses == 1
    assert detail["steps"] == []
    assert detail["unreached"] == ["+20 kohm"]


def test_short_of_negative_low_end():
    misses, detail = function_misses(monotone(bottom=-45e-6))
    assert misses == 1
    assert detail["unreached"] == ["-20 kohm"]


def test_gap_at_high_ends():
    # no code between -5 uS and +5 uS
    yin = np.concatenate([np.linspace(60e-6, 6e-6, 32), np.linspace(-6e-6, -60e-6, 32)])
    misses, detail = function_misses(yin)
    assert misses == 2
    assert detail["unreached"] == ["+200 kohm", "-200 kohm"]


def test_positive_only():
    misses, detail = function_misses(np.linspace(60e-6, 1e-6, CODES))
    assert misses == 2
    assert detail["unreached"] == ["-200 kohm", "-20 kohm"]


def test_boundaries_count_as_reached():
    yin = np.array([1 / 20e3, 1 / 200e3, -1 / 200e3, -1 / 20e3])
    assert function_misses(yin) == (0, {"steps": [], "unreached": []})


def test_function_errors():
    with pytest.raises(MeasurementError):
        function_misses([50e-6])
    with pytest.raises(MeasurementError):
        function_misses([50e-6, np.nan, -50e-6])
