"""Linear range past the knee"""

import numpy as np

from . import linearity


def linear_range(fd, out, full_scale=0.8, limit_pct=2.0):
    """FD swing where the output first leaves the line fitted up to full scale.

    The line is the least-squares fit over the points up to full_scale, and
    the limit is limit_pct of that line's output at full scale. Returns the
    interpolated swing, or None if the sweep never leaves the band.
    """
    fd, out = np.asarray(fd, float), np.asarray(out, float)
    if fd.size != out.size or np.any(np.diff(fd) <= 0):
        raise ValueError("the FD swing must rise from point to point")
    inside = fd <= full_scale * 1.0001
    slope, offset = linearity.fit_line(fd[inside], out[inside])
    if slope <= 0:
        raise ValueError("the output falls with the FD swing")
    band = limit_pct / 100 * slope * full_scale
    deviation = np.abs(out - (slope * fd + offset))
    outside = np.nonzero((deviation > band) & (fd > full_scale))[0]
    if outside.size == 0:
        return None
    last = outside[0]
    d0, d1 = deviation[last - 1], deviation[last]
    return float(fd[last - 1] + (band - d0) / (d1 - d0) * (fd[last] - fd[last - 1]))
