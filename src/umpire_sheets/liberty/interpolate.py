import math
from bisect import bisect_right

import numpy as np


def _bracket(axis, x):
    """The grid points around x and the weight of the upper one."""
    if not math.isfinite(x):
        raise ValueError(f"cannot look up a table at {x}")
    if len(axis) == 1:
        return 0, 0, 0.0
    if any(low >= high for low, high in zip(axis, axis[1:])):
        raise ValueError(f"table axis {axis} does not increase")

    # the end intervals carry on past the grid, as in OpenSTA
    low = min(max(bisect_right(axis, x) - 1, 0), len(axis) - 2)
    return low, low + 1, (x - axis[low]) / (axis[low + 1] - axis[low])


def lookup(table, x1, x2=None):
    values = np.asarray(table.values, dtype=float)
    if np.isnan(values).any():
        raise ValueError(f"table on {table.template} holds NaN")
    if (x2 is None) != (values.ndim == 1):
        raise ValueError(f"a {values.ndim}-D table on {table.template} needs {values.ndim} coordinates")

    row_low, row_high, row_weight = _bracket(table.index[0], x1)
    if values.ndim == 1:
        return float((1 - row_weight) * values[row_low] + row_weight * values[row_high])

    column_low, column_high, column_weight = _bracket(table.index[1], x2)
    low = (1 - column_weight) * values[row_low, column_low] + column_weight * values[row_low, column_high]
    high = (1 - column_weight) * values[row_high, column_low] + column_weight * values[row_high, column_high]
    return float((1 - row_weight) * low + row_weight * high)
