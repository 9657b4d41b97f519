import math

import numpy as np
from scipy.interpolate import CubicSpline

from .common import MeasurementError, as_vector, check_increasing, check_same_length


def thd_percent(t, y, freq, t_start, harmonics=9, points_per_period=512):
    """THD in percent over the last whole periods of 1/freq after t_start."""
    t = as_vector(t, "t")
    y = as_vector(y, "y")
    check_same_length(t=t, y=y)
    check_increasing(t, "t")
    if not np.all(np.isfinite(y)):
        raise MeasurementError("y holds NaN or inf")
    if not (math.isfinite(freq) and freq > 0):
        raise MeasurementError(f"frequency must be positive, got {freq!r}")
    if harmonics < 2:
        raise MeasurementError(f"at least harmonic 2 is needed, got {harmonics}")
    if points_per_period <= 2 * harmonics:
        raise MeasurementError(
            f"{points_per_period} points per period cannot resolve harmonic {harmonics}"
        )

    # whole periods ending at the last sample
    period = 1.0 / freq
    start = max(t_start, t[0])
    periods = math.floor((t[-1] - start) * freq * (1 + 1e-12))
    if periods < 2:
        raise MeasurementError(
            f"{(t[-1] - start) * freq:.3g} periods of {freq:g} Hz after t = {start:g} s, "
            "at least 2 are needed"
        )
    window_start = t[-1] - periods * period

    # uniform grid, end point left out so the window wraps
    total = periods * points_per_period
    grid = window_start + np.arange(total) * (period / points_per_period)
    first = max(int(np.searchsorted(t, window_start, side="right")) - 3, 0)
    spline = CubicSpline(t[first:], y[first:])
    samples = spline(grid)
    samples -= samples.mean()

    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[periods]
    if not fundamental > 1e-12 * np.max(np.abs(samples)) * total:
        raise MeasurementError(f"no fundamental at {freq:g} Hz")
    bins = [periods * order for order in range(2, harmonics + 1)]
    distortion = math.sqrt(float(np.sum(spectrum[bins] ** 2)))
    return 100.0 * distortion / fundamental
