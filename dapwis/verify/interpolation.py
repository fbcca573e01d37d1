import numpy as np

from .readback import VerifyError


# INTERPOLATION

def interpolate(index_1, index_2, values, x, y):
    # Bilinear on the linear axes, as an STA tool reads the table; no extrapolation.
    index_1, index_2 = np.asarray(index_1), np.asarray(index_2)
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise VerifyError(f"point ({x}, {y}) lies outside the table")
    i = min(max(np.searchsorted(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(np.searchsorted(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def interpolate_3(index_1, index_2, index_3, values, x, y, z):
    # Trilinear: bilinear on the two index_3 planes around z, then linear between them.
    index_3 = np.asarray(index_3)
    if not index_3[0] <= z <= index_3[-1]:
        raise VerifyError(f"width {z} lies outside the table")
    k = min(max(np.searchsorted(index_3, z) - 1, 0), len(index_3) - 2)
    w = (z - index_3[k]) / (index_3[k + 1] - index_3[k])
    values = np.asarray(values)
    low = interpolate(index_1, index_2, values[:, :, k], x, y)
    high = interpolate(index_1, index_2, values[:, :, k + 1], x, y)
    return (1 - w) * low + w * high


def axis_value(axis, position):
    # Geometric position between grid points, since the axes are geometric.
    low = int(np.floor(position))
    if low == position:
        return float(axis[low])
    fraction = position - low
    return float(axis[low] * (axis[low + 1] / axis[low]) ** fraction)


def interval(axis, where):
    # The interval that holds the geometric middle or first quarter of the axis, or the first or
    # last one.
    axis = np.asarray(axis, dtype=float)
    if where == "last":
        return len(axis) - 2
    if where == "first":
        return 0
    share = {"middle": 0.5, "quarter": 0.25}[where]
    value = axis[0] * (axis[-1] / axis[0]) ** share
    return int(min(max(np.searchsorted(axis, value) - 1, 0), len(axis) - 2))
