import numpy as np

from .common import MeasurementError, as_vector, check_same_length, worst


def level_errors(codes, offset, current):
    """The largest abs(V(vx) - V(cin)) and the largest abs(pin current), each with its code,
    from the offsets V(vx) - V(cin) and the pin currents of the codes' DC solutions."""
    codes, offset, current = (as_vector(values, name) for values, name in
                              ((codes, "codes"), (offset, "offset"), (current, "current")))
    check_same_length(codes=codes, offset=offset, current=current)
    if not np.all(np.isfinite(np.concatenate([offset, current]))):
        raise MeasurementError("level: NaN or inf in the solutions")
    error_index, error = worst(np.abs(offset))
    current_index, largest = worst(np.abs(current))
    return (float(error), int(codes[error_index])), (float(largest), int(codes[current_index]))
