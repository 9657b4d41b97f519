from dataclasses import dataclass

import numpy as np

from .common import MeasurementError, check_increasing, finite_vectors


@dataclass(frozen=True)
class Window:
    """Input window of one DC sweep, voltages in V and Zin in ohm.

    low and high are the band's ends; low_open or high_open is set where the band reached
    the end of the sweep, so that end is the sweep's and the band may reach further.
    sign_low and sign_high are the nearest levels below and above v_x where the incremental
    Zin changes sign, or None.
    """

    v_x: float
    v_cin: float
    z_x: float
    low: float
    high: float
    low_open: bool
    high_open: bool
    sign_low: float | None
    sign_high: float | None

    @property
    def tightest(self):
        """The narrower side of the band about v_x, as (side, width)."""
        below, above = self.v_x - self.low, self.high - self.v_x
        return ("low", below) if below < above else ("high", above)


def input_window(v_in, i_in, v_cin, tolerance=0.1):
    """Window of the incremental input impedance about V_X from a DC sweep.

    i_in is the current into the pin and v_in must rise through the sweep. V_X is the level
    where i_in crosses zero (of several crossings, the one nearest V(cin)). The window is the
    band about V_X in which dV/dI stays within tolerance of its value at V_X.
    """
    v_in, i_in, v_cin = finite_vectors(v_in=v_in, i_in=i_in, v_cin=v_cin)
    if v_in.size < 3:
        raise MeasurementError(f"{v_in.size} points, at least 3 are needed")
    check_increasing(v_in, "v_in")
    if not 0 < tolerance < 1:
        raise MeasurementError(f"tolerance must lie between 0 and 1, got {tolerance!r}")

    # zero of the pin current nearest v(cin)
    crossings = _zeros(v_in, i_in)
    if not crossings:
        raise MeasurementError(
            f"the pin current does not cross zero between {v_in[0]:g} and {v_in[-1]:g} V")
    offsets = [abs(v - np.interp(v, v_in, v_cin)) for v in crossings]
    v_x = crossings[int(np.argmin(offsets))]

    conductance = np.gradient(i_in, v_in, edge_order=2)
    g_x = float(np.interp(v_x, v_in, conductance))
    if g_x == 0:
        raise MeasurementError(f"dI/dV is zero at V_X = {v_x:g} V")

    # admittance ratio, so that zin through infinity stays continuous
    ratio = conductance / g_x
    below = np.flatnonzero(v_in < v_x)[::-1]
    above = np.flatnonzero(v_in > v_x)
    bounds = (1 / (1 + tolerance), 1 / (1 - tolerance))
    low, low_open = _band_end(v_in, ratio, v_x, below, bounds)
    high, high_open = _band_end(v_in, ratio, v_x, above, bounds)

    return Window(
        v_x=float(v_x),
        v_cin=float(np.interp(v_x, v_in, v_cin)),
        z_x=1 / g_x,
        low=low,
        high=high,
        low_open=low_open,
        high_open=high_open,
        sign_low=_sign_change(v_in, ratio, v_x, below),
        sign_high=_sign_change(v_in, ratio, v_x, above),
    )


def _zeros(v, y):
    found = []
    for index in range(len(v) - 1):
        a, b = y[index], y[index + 1]
        if a == 0:
            found.append(float(v[index]))
        elif a * b < 0:
            found.append(float(v[index] + a * (v[index + 1] - v[index]) / (a - b)))
    if y[-1] == 0:
        found.append(float(v[-1]))
    return found


def _band_end(v, ratio, v_x, outward, bounds):
    """First crossing of a bound of the ratio, walking outward from v_x."""
    previous_v, previous_r = v_x, 1.0
    for index in outward:
        r = ratio[index]
        for bound in bounds:
            if (r - bound) * (previous_r - bound) < 0 or r == bound:
                fraction = (bound - previous_r) / (r - previous_r)
                return float(previous_v + fraction * (v[index] - previous_v)), False
        previous_v, previous_r = v[index], r
    return float(previous_v), True


def _sign_change(v, ratio, v_x, outward):
    previous_v, previous_r = v_x, 1.0
    for index in outward:
        r = ratio[index]
        if r <= 0:
            return float(previous_v + previous_r * (v[index] - previous_v) / (previous_r - r))
        previous_v, previous_r = v[index], r
    return None
