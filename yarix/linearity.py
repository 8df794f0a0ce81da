"""Linearity"""

import numpy as np


def fit_line(x, y):
    """Least-squares line y = slope * x + offset."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 3 or x.size != y.size:
        raise ValueError("a line fit needs at least three matching points")
    if np.ptp(x) == 0:
        raise ValueError("a line fit needs more than one input value")
    slope, offset = np.polyfit(x, y, 1)
    return float(slope), float(offset)


def inl_pct(x, y):
    """Largest deviation from the least-squares line, in % of the output span."""
    slope, offset = fit_line(x, y)
    y = np.asarray(y, float)
    span = np.ptp(y)
    if span == 0:
        raise ValueError("the output does not move")
    deviation = y - (slope * np.asarray(x, float) + offset)
    return float(np.max(np.abs(deviation)) / span * 100)
