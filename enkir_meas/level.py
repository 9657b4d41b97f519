import numpy as np

from .common import finite_vectors, worst


def level_errors(codes, offset, current):
    """The largest abs(V(vx) - V(cin)) and the largest abs(pin current), each with its code,
    from the offsets V(vx) - V(cin) and the pin currents of the codes' DC solutions."""
    codes, offset, current = finite_vectors(codes=codes, offset=offset, current=current)
    error_index, error = worst(np.abs(offset))
    current_index, largest = worst(np.abs(current))
    return (float(error), int(codes[error_index])), (float(largest), int(codes[current_index]))
