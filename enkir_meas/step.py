import math

import numpy as np

from .common import MeasurementError, as_vector, check_increasing, check_same_length


def settle_time(t, v, t_edge, t_end, v_before, v_after, tol=0.01, band=None):
    """Return (seconds after t_edge, settled) for entry into the final tolerance band.

    The band is tol times the step, or the absolute band given.
    """
    t = as_vector(t, "t")
    v = as_vector(v, "v")
    check_same_length(t=t, v=v)
    check_increasing(t, "t")
    if v_after == v_before:
        raise MeasurementError(f"no step: v_before and v_after are both {v_before!r}")
    if not (math.isfinite(tol) and tol > 0):
        raise MeasurementError(f"tolerance must be positive, got {tol!r}")
    if band is not None and not (math.isfinite(band) and band > 0):
        raise MeasurementError(f"band must be positive, got {band!r}")

    inside = (t >= t_edge) & (t <= t_end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(
            f"{np.count_nonzero(inside)} samples between {t_edge:g} s and {t_end:g} s, "
            "at least 2 are needed"
        )
    times = t[inside]
    error = v[inside] - v_after
    if not np.all(np.isfinite(error)):
        raise MeasurementError("v holds NaN or inf inside the window")

    if band is None:
        band = tol * abs(v_after - v_before)
    outside = np.abs(error) > band
    if outside[-1]:
        return t_end - t_edge, False
    if not outside.any():
        return 0.0, True

    # entry into the band after the last exceedance
    last = int(np.flatnonzero(outside)[-1])
    limit = math.copysign(band, error[last])
    fraction = (limit - error[last]) / (error[last + 1] - error[last])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return float(entry - t_edge), True
