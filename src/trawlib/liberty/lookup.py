from __future__ import annotations

import numpy as np


def _index(name: str, index) -> np.ndarray:
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or index.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence, got shape {index.shape}")
    if not np.all(np.diff(index) > 0):
        raise ValueError(f"{name} must be strictly increasing: {index.tolist()}")
    return index


def _interval(index: np.ndarray, x: float) -> tuple[int, float]:
    """Lower entry of the interval used for `x` and the fraction into it; the end intervals outside."""
    if index.size == 1:
        return 0, 0.0
    lower = int(np.searchsorted(index, x, side="right")) - 1
    lower = min(max(lower, 0), index.size - 2)
    return lower, (x - index[lower]) / (index[lower + 1] - index[lower])


def lookup_1d(index_1, values, x: float) -> float:
    """Linear interpolation in a 1-D table, linear extrapolation outside it."""
    index_1 = _index("index_1", index_1)
    values = np.asarray(values, dtype=float)
    if values.shape != index_1.shape:
        raise ValueError(f"values shape {values.shape} does not match index_1 ({index_1.size})")
    i, t = _interval(index_1, float(x))
    next_i = min(i + 1, index_1.size - 1)
    return float((1 - t) * values[i] + t * values[next_i])


def lookup(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear interpolation in a 2-D table, extrapolation from the nearest interval outside it."""
    index_1 = _index("index_1", index_1)
    index_2 = _index("index_2", index_2)
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise ValueError(
            f"values shape {values.shape} does not match index_1 x index_2 ({index_1.size}, {index_2.size})"
        )
    i, t = _interval(index_1, float(x))
    j, u = _interval(index_2, float(y))
    next_i = min(i + 1, index_1.size - 1)
    next_j = min(j + 1, index_2.size - 1)
    return float(
        (1 - t) * (1 - u) * values[i, j]
        + t * (1 - u) * values[next_i, j]
        + (1 - t) * u * values[i, next_j]
        + t * u * values[next_i, next_j]
    )
