import math

import numpy as np


class MeasurementError(Exception):
    """Raised for any input that cannot be measured."""


def as_vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    return array


def check_same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        listed = ", ".join(f"{name}={length}" for name, length in lengths.items())
        raise MeasurementError(f"lengths differ: {listed}")


def finite_vectors(**named):
    """Named vectors of one length, all finite, in the order given."""
    vectors = {name: as_vector(values, name) for name, values in named.items()}
    check_same_length(**vectors)
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} holds NaN or inf")
    return list(vectors.values())


def check_increasing(array, name):
    steps = np.diff(array)
    if not np.all(steps > 0):
        index = int(np.argmax(~(steps > 0)))
        raise MeasurementError(
            f"{name} is not strictly increasing at index {index + 1} "
            f"({array[index]!r} then {array[index + 1]!r})"
        )


def worst(values, key=None):
    """Return (index, value) of the largest element, by key if given."""
    items = list(values)
    if not items:
        raise MeasurementError("worst of an empty sequence")

    scores = [key(item) if key is not None else item for item in items]
    for index, score in enumerate(scores):
        if _is_nan(score):
            raise MeasurementError(f"worst: NaN at index {index}")

    index = 0
    for candidate in range(1, len(scores)):
        if scores[candidate] > scores[index]:
            index = candidate
    return index, items[index]


def _is_nan(score):
    try:
        return math.isnan(score)
    except TypeError:
        return score != score
