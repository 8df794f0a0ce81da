"""Tracking of the differential output"""

import numpy as np


def track_error_pct(charge_difference, output_difference):
    """Worst deviation from the line through the origin, in % of full scale.

    Full scale is the fitted line's output at the largest charge difference.
    Returns 100 when the fitted slope is not positive.
    """
    charge = np.asarray(charge_difference, float)
    output = np.asarray(output_difference, float)
    if charge.size < 2 or charge.size != output.size:
        raise ValueError("tracking needs two or more matching reads")
    if not np.any(charge):
        raise ValueError("every charge difference is zero")
    slope = float(np.dot(charge, output) / np.dot(charge, charge))
    if slope <= 0:
        return 100.0
    full_scale = slope * np.max(np.abs(charge))
    return float(np.max(np.abs(output - slope * charge)) / full_scale * 100)
