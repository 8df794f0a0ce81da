"""Tests of the knee sweep's linear range"""

import numpy as np
import pytest

from yarix import bench_knee, knee, records


def clipped(fd, gain=1.74, top=2.2):
    """Port output that follows the FD swing until it meets a hard limit."""
    return np.minimum(gain * np.asarray(fd), top)


FD = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.8, 2.0])


def test_finds_the_knee_of_a_hard_limit():
    print("knee: hard limit at 2.2 V out, gain 1.74")
    # The limit's swing is 1.2644 V, between points 0.1 V apart
    found = knee.linear_range(FD, clipped(FD))
    assert found == pytest.approx(2.2 / 1.74, abs=0.05)


def test_knee_scales_with_the_swing_not_the_gain():
    print("knee: doubling the gain and the limit together keeps the knee")
    assert knee.linear_range(FD, clipped(FD, 3.48, 4.4)) == pytest.approx(knee.linear_range(FD, clipped(FD)), rel=1e-9)
    print("knee: halving the limit moves the knee below the first")
    assert knee.linear_range(FD, clipped(FD, top=1.8)) < 1.1


def test_no_knee_inside_the_sweep():
    print("knee: a straight line has none")
    assert knee.linear_range(FD, 1.74 * FD) is None


def test_rejects_a_falling_output_and_a_garbled_swing():
    print("knee: a swapped sign and a swing that runs backwards must fail")
    with pytest.raises(ValueError):
        knee.linear_range(FD, -clipped(FD))
    with pytest.raises(ValueError):
        knee.linear_range(FD[::-1], clipped(FD)[::-1])


def test_bench_needs_every_point():
    print("knee: a sweep with a point missing must fail")
    points = np.column_stack([FD, FD, FD, clipped(FD), clipped(FD)])
    assert bench_knee.figures(points)["fd_linear_v"] > 1.2
    with pytest.raises(records.RecordError):
        bench_knee.figures(points[:-1])
