import numpy as np
import pytest

from enkir_meas import MeasurementError, thd_percent

FREQ = 1e6
PERIOD = 1 / FREQ


def irregular_times(periods, seed=7, shortest=PERIOD / 100, longest=PERIOD / 30):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, size=int(periods * 120))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= periods * PERIOD]


def tone(t, second=0.0, third=0.0):
    phase = 2 * np.pi * FREQ * t
    return (
        0.05 * np.sin(phase + 0.3)
        + 0.05 * second * np.sin(2 * phase + 1.1)
        + 0.05 * third * np.sin(3 * phase + 2.0)
        + 1.65
    )


def test_harmonic_mix():
    t = irregular_times(12)
    expected = 100 * np.hypot(0.01, 0.005)
    assert thd_percent(t, tone(t, 0.01, 0.005), FREQ, 2 * PERIOD) == pytest.approx(expected, rel=0.01)


def test_second_only():
    t = irregular_times(12, seed=3)
    assert thd_percent(t, tone(t, second=0.02), FREQ, 2 * PERIOD) == pytest.approx(2.0, rel=0.01)


def test_pure_sine():
    t = irregular_times(12)
    assert thd_percent(t, tone(t), FREQ, 2 * PERIOD) < 1e-3


def test_interpolation_adds_no_distortion():
    for seed in range(5):
        t = irregular_times(12, seed=seed)
        assert thd_percent(t, tone(t), FREQ, 2 * PERIOD) < 1e-4


def test_partial_period_window():
    t = irregular_times(9.37)
    y = tone(t, 0.01, 0.005)
    assert thd_percent(t, y, FREQ, 1.2 * PERIOD) == pytest.approx(1.118, rel=0.01)


def test_settling_before_start_is_skipped():
    t = irregular_times(12)
    y = tone(t, 0.01, 0.005) + 0.2 * np.exp(-t / (0.3 * PERIOD))
    assert thd_percent(t, y, FREQ, 5 * PERIOD) == pytest.approx(1.118, rel=0.01)


def test_double_frequency_differs():
    t = irregular_times(12)
    y = tone(t, 0.01, 0.005)
    right = thd_percent(t, y, FREQ, 2 * PERIOD)
    wrong = thd_percent(t, y, 2 * FREQ, 2 * PERIOD)
    assert abs(wrong - right) > 0.5 * right


def test_fewer_than_two_periods():
    t = irregular_times(12)
    with pytest.raises(MeasurementError):
        thd_percent(t, tone(t), FREQ, t[-1] - 1.9 * PERIOD)


def test_not_increasing():
    t = irregular_times(12)
    t[50] = t[49]
    with pytest.raises(MeasurementError):
        thd_percent(t, tone(t), FREQ, 2 * PERIOD)


def test_length_mismatch():
    t = irregular_times(12)
    with pytest.raises(MeasurementError):
        thd_percent(t, tone(t)[:-1], FREQ, 2 * PERIOD)


def test_empty():
    with pytest.raises(MeasurementError):
        thd_percent([], [], FREQ, 0.0)


def test_zero_fundamental():
    t = irregular_times(12)
    with pytest.raises(MeasurementError):
        thd_percent(t, np.full_like(t, 1.65), FREQ, 2 * PERIOD)
