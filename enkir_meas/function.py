import numpy as np

from .common import MeasurementError, as_vector, finite_vectors


def yin_steps(v_plus, i_plus, v_minus, i_minus):
    """Input admittance per code from two DC solutions, current into the input pin."""
    v_plus, i_plus, v_minus, i_minus = finite_vectors(
        v_plus=v_plus, i_plus=i_plus, v_minus=v_minus, i_minus=i_minus)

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
    x_a, i_a, x_b, i_b = finite_vectors(x_a=x_a, i_a=i_a, x_b=x_b, i_b=i_b)

    span = x_b - x_a
    if np.any(span == 0):
        codes = np.flatnonzero(span == 0).tolist()
        raise MeasurementError(f"x_a equals x_b at codes {codes}")
    return i_a - x_a * (i_b - i_a) / span


def core_hybrid_parameters(current_in, voltage_out, current_out, voltage_in):
    """Hybrid parameters of the core per code from two small-signal solutions.

    The core obeys voltage_in = r current_in + a voltage_out and
    current_out = k current_in + g voltage_out; returns (k, g, r, a).
    Each argument holds the two solutions, per code.
    """
    c1, c2, v1, v2, o1, o2, n1, n2 = finite_vectors(
        current_in_1=current_in[0], current_in_2=current_in[1],
        voltage_out_1=voltage_out[0], voltage_out_2=voltage_out[1],
        current_out_1=current_out[0], current_out_2=current_out[1],
        voltage_in_1=voltage_in[0], voltage_in_2=voltage_in[1])

    det = c1 * v2 - c2 * v1
    scale = np.abs(c1 * v2) + np.abs(c2 * v1)
    if np.any(np.abs(det) <= 1e-9 * scale):
        codes = np.flatnonzero(np.abs(det) <= 1e-9 * scale).tolist()
        raise MeasurementError(f"the two solutions are not independent at codes {codes}")
    k = (o1 * v2 - o2 * v1) / det
    g = (c1 * o2 - c2 * o1) / det
    r = (n1 * v2 - n2 * v1) / det
    a = (c1 * n2 - c2 * n1) / det
    return k, g, r, a


def core_two_port(current_in, voltage_out, current_out, voltage_in):
    """Current gain k and input resistance r of the core from two small-signal solutions.

    The core obeys current_out = k current_in + g voltage_out and
    voltage_in = r current_in + a voltage_out; each argument holds the two
    solutions, per code, which must differ in current_in against voltage_out.
    """
    k, _, r, _ = core_hybrid_parameters(current_in, voltage_out, current_out, voltage_in)
    return k, r
