# Input vector checks

import numpy as np

from .errors import MeasureError


def real_vector(name, values, min_length=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{name} needs at least {min_length} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array


def complex_vector(name, values, min_length=1):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{name} needs at least {min_length} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array


def real_scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        listing = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise MeasureError(f"vector lengths differ: {listing}")


def time_axis(name, values, min_length=2):
    axis = real_vector(name, values, min_length)
    if np.any(np.diff(axis) < 0):
        raise MeasureError(f"{name} runs backwards")
    if axis[-1] <= axis[0]:
        raise MeasureError(f"{name} does not advance")
    return axis
