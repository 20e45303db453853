from __future__ import annotations

import math

import numpy as np


def _finite(name: str, array: np.ndarray) -> np.ndarray:
    # an array has no place in the file; Group.table refuses such a number at its own
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a number that is not finite: {array.tolist()}")
    return array


def _index(name: str, index) -> np.ndarray:
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or index.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence, got shape {index.shape}")
    _finite(name, index)
    if not np.all(np.diff(index) > 0):
        raise ValueError(f"{name} must be strictly increasing: {index.tolist()}")
    return index


def _result(value: float, *point: float) -> float:
    if not math.isfinite(value):
        raise ValueError(f"the table at {', '.join(f'{x:g}' for x in point)} gives {value}, which is not finite")
    return value


def _interval(index: np.ndarray, x: float) -> tuple[int, float]:
    """Lower entry of the interval used for `x` and the fraction into it; the end intervals outside."""
    if index.size == 1:
        return 0, 0.0
    lower = int(np.searchsorted(index, x, side="right")) - 1
    lower = min(max(lower, 0), index.size - 2)
    # python floats run over to inf without numpy's warning, and the result is refused then
    low, high = float(index[lower]), float(index[lower + 1])
    return lower, (x - low) / (high - low)


def lookup_1d(index_1, values, x: float) -> float:
    """Linear interpolation in a 1-D table, linear extrapolation outside it."""
    index_1 = _index("index_1", index_1)
    values = np.asarray(values, dtype=float)
    if values.shape != index_1.shape:
        raise ValueError(f"values shape {values.shape} does not match index_1 ({index_1.size})")
    _finite("values", values)
    x = float(_finite("x", np.asarray(x, dtype=float)))
    i, t = _interval(index_1, x)
    next_i = min(i + 1, index_1.size - 1)
    return _result((1 - t) * float(values[i]) + t * float(values[next_i]), x)


def lookup(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear interpolation in a 2-D table, extrapolation from the nearest interval outside it."""
    index_1 = _index("index_1", index_1)
    index_2 = _index("index_2", index_2)
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise ValueError(
            f"values shape {values.shape} does not match index_1 x index_2 ({index_1.size}, {index_2.size})"
        )
    _finite("values", values)
    x = float(_finite("x", np.asarray(x, dtype=float)))
    y = float(_finite("y", np.asarray(y, dtype=float)))
    i, t = _interval(index_1, x)
    j, u = _interval(index_2, y)
    next_i = min(i + 1, index_1.size - 1)
    next_j = min(j + 1, index_2.size - 1)
    value = (
        (1 - t) * (1 - u) * float(values[i, j])
        + t * (1 - u) * float(values[next_i, j])
        + (1 - t) * u * float(values[i, next_j])
        + t * u * float(values[next_i, next_j])
    )
    return _result(value, x, y)
