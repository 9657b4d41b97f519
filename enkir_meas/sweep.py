import numpy as np

from .common import MeasurementError, as_vector, check_increasing, check_same_length

# a sweep end computed by logspace can miss a round f_max by a few ulp
FREQUENCY_SLACK = 1e-9


def flatness(f, z, f_max, z_dc):
    """Worst deviation in dB of abs(z) from abs(z_dc) over f <= f_max."""
    f, gain = _gain_db(f, z, z_dc)
    if f_max > f[-1] * (1 + FREQUENCY_SLACK):
        raise MeasurementError(f"f_max {f_max:g} Hz lies beyond the sweep end {f[-1]:g} Hz")
    band = f <= f_max * (1 + FREQUENCY_SLACK)
    if not band.any():
        raise MeasurementError(f"no sweep point at or below {f_max:g} Hz")
    return float(np.max(np.abs(gain[band])))


def f3db(f, z, z_dc):
    """First frequency where abs(z) departs 3 dB from abs(z_dc), or None."""
    f, gain = _gain_db(f, z, z_dc)
    if not f[0] > 0:
        raise MeasurementError(f"f3db needs positive frequencies, the sweep starts at {f[0]!r}")
    reached = np.flatnonzero(np.abs(gain) >= 3.0)
    if reached.size == 0:
        return None
    index = int(reached[0])
    if index == 0:
        return float(f[0])

    # interpolate in log frequency towards the side that was crossed
    target = np.copysign(3.0, gain[index])
    fraction = (target - gain[index - 1]) / (gain[index] - gain[index - 1])
    low, high = np.log10(f[index - 1]), np.log10(f[index])
    return float(10 ** (low + fraction * (high - low)))


def _gain_db(f, z, z_dc):
    f = as_vector(f, "f")
    magnitude = np.abs(np.asarray(z))
    if magnitude.ndim != 1 or magnitude.size == 0:
        raise MeasurementError("z must be a non-empty one-dimensional sweep")
    check_same_length(f=f, z=magnitude)
    check_increasing(f, "f")
    if not np.all(np.isfinite(magnitude)):
        raise MeasurementError("z holds NaN or inf")
    if np.any(magnitude == 0):
        raise MeasurementError(f"z is zero at {f[np.argmax(magnitude == 0)]:g} Hz")
    reference = abs(z_dc)
    if not (np.isfinite(reference) and reference > 0):
        raise MeasurementError(f"z_dc must be finite and non-zero, got {z_dc!r}")
    return f, 20 * np.log10(magnitude / reference)
