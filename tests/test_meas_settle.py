import numpy as np
import pytest

from enkir_meas import MeasurementError, settle_time

TAU = 10e-9
EDGE = 50e-9
END = 500e-9
EXPECTED = TAU * np.log(100)


def exponential(v_before, v_after, tau=TAU, points=20001):
    t = np.linspace(0, END, points)
    rise = np.where(t >= EDGE, 1 - np.exp(-(t - EDGE) / tau), 0.0)
    return t, v_before + (v_after - v_before) * rise


def test_rising_edge():
    t, v = exponential(1.65, 1.66)
    seconds, settled = settle_time(t, v, EDGE, END, 1.65, 1.66)
    assert settled
    assert seconds == pytest.approx(EXPECTED, rel=0.01)


def test_falling_edge():
    t, v = exponential(1.66, 1.65)
    seconds, settled = settle_time(t, v, EDGE, END, 1.66, 1.65)
    assert settled
    assert seconds == pytest.approx(EXPECTED, rel=0.01)


def test_irregular_samples():
    rng = np.random.default_rng(11)
    t = np.sort(rng.uniform(0, END, 4000))
    v = 1.65 + 0.01 * np.where(t >= EDGE, 1 - np.exp(-(t - EDGE) / TAU), 0.0)
    seconds, settled = settle_time(t, v, EDGE, END, 1.65, 1.66)
    assert settled
    assert seconds == pytest.approx(EXPECTED, rel=0.01)


def test_slow_tail_not_settled():
    # 3% off at the window end
    tau = (END - EDGE) / np.log(1 / 0.03)
    t, v = exponential(1.65, 1.66, tau=tau)
    seconds, settled = settle_time(t, v, EDGE, END, 1.65, 1.66)
    assert not settled
    assert seconds == pytest.approx(END - EDGE)


def test_late_ringing_exit():
    t, v = exponential(1.65, 1.66)
    late = (t > 300e-9) & (t < 310e-9)
    v = v + np.where(late, 0.003 * np.sin(np.pi * (t - 300e-9) / 10e-9), 0.0)
    seconds, settled = settle_time(t, v, EDGE, END, 1.65, 1.66)
    exit_time = 300e-9 + 10e-9 * (1 - np.arcsin(1 / 30) / np.pi)
    assert settled
    assert seconds == pytest.approx(exit_time - EDGE, abs=0.1e-9)


def test_ringing_about_final_value():
    t = np.linspace(0, END, 50001)
    x = np.clip(t - EDGE, 0, None)
    v = 1.66 - 0.01 * np.exp(-x / 40e-9) * np.cos(2 * np.pi * x / 20e-9)
    seconds, settled = settle_time(t, v, EDGE, END, 1.65, 1.66)
    error = np.abs(v - 1.66)
    last_exit = t[np.flatnonzero(error > 1e-4)[-1]] - EDGE
    assert settled
    assert last_exit <= seconds <= last_exit + (t[1] - t[0])
    assert seconds > 0.9 * 40e-9 * np.log(100) - 20e-9


def test_swapped_levels_never_settle():
    t, v = exponential(1.65, 1.66)
    assert settle_time(t, v, EDGE, END, 1.66, 1.65) == pytest.approx((END - EDGE, False))


def test_never_leaves_band():
    t = np.linspace(0, END, 101)
    v = np.full_like(t, 1.66)
    assert settle_time(t, v, EDGE, END, 1.65, 1.66) == (0.0, True)


def test_samples_after_end_ignored():
    t, v = exponential(1.65, 1.66)
    v = np.where(t > 400e-9, 2.0, v)
    seconds, settled = settle_time(t, v, EDGE, 400e-9, 1.65, 1.66)
    assert settled
    assert seconds == pytest.approx(EXPECTED, rel=0.01)


def test_no_step():
    t, v = exponential(1.65, 1.66)
    with pytest.raises(MeasurementError):
        settle_time(t, v, EDGE, END, 1.66, 1.66)


def test_short_window():
    t, v = exponential(1.65, 1.66, points=11)
    with pytest.raises(MeasurementError):
        settle_time(t, v, 51e-9, 99e-9, 1.65, 1.66)


def test_not_increasing():
    t, v = exponential(1.65, 1.66)
    t[100] = t[99]
    with pytest.raises(MeasurementError):
        settle_time(t, v, EDGE, END, 1.65, 1.66)


def test_absolute_band():
    # a 0.5 uA step settling into a 10 nA band: 2% of the step
    t, i = exponential(0.0, 0.5e-6)
    seconds, settled = settle_time(t, i, EDGE, END, 0.0, 0.5e-6, band=10e-9)
    assert settled
    assert seconds == pytest.approx(TAU * np.log(50), rel=0.01)


def test_absolute_band_wider_than_step():
    t, i = exponential(0.0, 0.5e-6)
    seconds, settled = settle_time(t, i, EDGE, END, 0.0, 0.5e-6, band=1e-6)
    assert settled
    assert seconds == 0.0


def test_band_must_be_positive():
    t, v = exponential(1.65, 1.66)
    with pytest.raises(MeasurementError, match="band"):
        settle_time(t, v, EDGE, END, 1.65, 1.66, band=0.0)
