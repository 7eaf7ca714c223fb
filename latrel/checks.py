import numpy as np


def as_vector(values, name, length=None, minimum_length=1):
    """Return values as a finite one-dimensional float array or raise ValueError."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not numeric") from exc
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if length is not None and array.size != length:
        raise ValueError(f"{name} must have {length} values, got {array.size}")
    if array.size < minimum_length:
        raise ValueError(f"{name} needs at least {minimum_length} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def as_integers(values, name, low, high, minimum_length=1):
    """Return values as an int64 array with every entry in low..high."""
    array = as_vector(values, name, minimum_length=minimum_length)
    if np.any(array != np.round(array)):
        raise ValueError(f"{name} must hold whole numbers")
    if np.any((array < low) | (array > high)):
        raise ValueError(f"{name} must lie in {low}..{high}")
    return array.astype(np.int64)


def as_bits(values, name="bits", minimum_length=1):
    return as_integers(values, name, 0, 1, minimum_length).astype(np.uint8)


def as_indices(values, name="level indices", minimum_length=1):
    return as_integers(values, name, 0, 3, minimum_length)


def as_time_axis(time, name="time"):
    """Return a sample time axis that never runs backwards."""
    array = as_vector(time, name, minimum_length=2)
    if np.any(np.diff(array) < 0):
        raise ValueError(f"{name} runs backwards")
    if array[-1] <= array[0]:
        raise ValueError(f"{name} spans no time")
    return array


def as_count(value, name, minimum=0):
    """Return value as a Python int of at least minimum, refusing bools and floats."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)
