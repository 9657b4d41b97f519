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


def residual_current(x_a, i_a, x_b, i_b):
    """Pin current at x = 0 per code, on the line through two DC solutions.

    x is V(in) - V(cin), the voltage across Z, so x = 0 means no current in Z.
    """
    x_a = as_vector(x_a, "x_a")
    i_a = as_vector(i_a, "i_a")
    x_b = as_vector(x_b, "x_b")
    i_b = as_vector(i_b, "i_b")
    check_same_length(x_a=x_a, i_a=i_a, x_b=x_b, i_b=i_b)
    for name, values in (("x_a", x_a), ("i_a", i_a), ("x_b", x_b), ("i_b", i_b)):
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} holds NaN or inf")

    span = x_b - x_a
    if np.any(span == 0):
        codes = np.flatnonzero(span == 0).tolist()
        raise MeasurementError(f"x_a equals x_b at codes {codes}")
    return i_a - x_a * (i_b - i_a) / span


def core_two_port(current_in, voltage_out, current_out, voltage_in):
    """Current gain k and input resistance r of the core from two small-signal solutions.

    The core obeys current_out = k current_in + g voltage_out and
    voltage_in = r current_in + a voltage_out; each argument holds the two
    solutions, per code, which must differ in current_in against voltage_out.
    """
    c1, c2 = (as_vector(value, "current_in") for value in current_in)
    v1, v2 = (as_vector(value, "voltage_out") for value in voltage_out)
    o1, o2 = (as_vector(value, "current_out") for value in current_out)
    n1, n2 = (as_vector(value, "voltage_in") for value in voltage_in)
    check_same_length(c1=c1, c2=c2, v1=v1, v2=v2, o1=o1, o2=o2, n1=n1, n2=n2)
    for values in (c1, c2, v1, v2, o1, o2, n1, n2):
        if not np.all(np.isfinite(values)):
            raise MeasurementError("a small-signal solution holds NaN or inf")

    det = c1 * v2 - c2 * v1
    scale = np.abs(c1 * v2) + np.abs(c2 * v1)
    if np.any(np.abs(det) <= 1e-9 * scale):
        codes = np.flatnonzero(np.abs(det) <= 1e-9 * scale).tolist()
        raise MeasurementError(f"the two solutions are not independent at codes {codes}")
    k = (o1 * v2 - o2 * v1) / det
    r = (n1 * v2 - n2 * v1) / det
    return k, r
