import numpy as np


class LookupError_(RuntimeError):
    pass


def lookup(index_1, index_2, values, x, y):
    """Bilinear lookup of a Liberty table, as timers do inside the grid; it never extrapolates."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise LookupError_(f"table of shape {values.shape} does not match indices {index_1.size} x {index_2.size}")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise LookupError_(f"point ({x}, {y}) lies outside the table")
    i = min(np.searchsorted(index_1, x, side="right") - 1, index_1.size - 2)
    j = min(np.searchsorted(index_2, y, side="right") - 1, index_2.size - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])
