import numpy as np


def worst(values):
    """The value of largest magnitude with its sign, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])
