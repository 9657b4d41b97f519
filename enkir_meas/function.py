import numpy as np

from .common import MeasurementError, as_vector, check_same_length


def yin_steps(v_plus, i_plus, v_minus, i_minus):
    """Input admittance per code from two DC solutions, current into the input pin."""
    v_plus = as_vector(v_plus, "v_plus")
    i_plus = as_vector(i_plus, "i_plus")
    v_minus = as_vector(v_minus, "v_minus")
    i_minus = as_vector(i_minus, "i_minus")
    check_same_length(v_plus=v_plus, i_plus=i_plus, v_minus=v_minus, i_minus=i_minus)
    for name, values in (("v_plus", v_plus), ("i_plus", i_plus),
                         ("v_minus", v_minus), ("i_minus", i_minus)):
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} holds NaN or inf")

    step = v_plus - v_minus
    if np.any(step == 0):
        codes = np.flatnonzero(step == 0).tolist()
        raise MeasurementError(f"v_plus equals v_minus at codes {codes}")
    return (i_plus - i_minus) / step


def function_misses(yin, z_low=20e3, z_high=200e3):
    """Count code steps against the admittance direction plus unreached span ends."""
    yin = as_vector(yin, "yin")
    if yin.size < 2:
        raise MeasurementError(f"{yin.size} code, at least 2 are needed")
    if np.any(np.isnan(yin)):
        raise MeasurementError(f"yin is NaN at codes {np.flatnonzero(np.isnan(yin)).tolist()}")
    if not 0 < z_low < z_high:
        raise MeasurementError(f"span needs 0 < z_low < z_high, got {z_low!r} and {z_high!r}")

    # admittance must fall as the code rises
    rising = np.flatnonzero(yin[1:] >= yin[:-1])
    steps = [(int(code), int(code) + 1) for code in rising]

    low, high = 1.0 / z_low, 1.0 / z_high
    reached = {
        f"+{z_low / 1e3:g} kohm": np.any(yin >= low),
        f"+{z_high / 1e3:g} kohm": np.any((yin > 0) & (yin <= high)),
        f"-{z_high / 1e3:g} kohm": np.any((yin < 0) & (yin >= -high)),
        f"-{z_low / 1e3:g} kohm": np.any(yin <= -low),
    }
    unreached = [end for end, hit in reached.items() if not hit]

    return len(steps) + len(unreached), {"steps": steps, "unreached": unreached}
