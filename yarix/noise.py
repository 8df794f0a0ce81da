"""Read noise with the CDS transfer"""

import numpy as np
from scipy.integrate import trapezoid

BOLTZMANN = 1.380649e-23


def cds_transfer(frequency, interval):
    """Power transfer of correlated double sampling, two samples the interval apart."""
    return 4 * np.sin(np.pi * np.asarray(frequency, float) * interval) ** 2


def cds_transfer_between(low, high, interval):
    """Mean of the CDS power transfer over each frequency step.

    A log-spaced spectrum steps far wider than the transfer's ripple at high
    frequency, so each step takes the exact mean of 4 sin^2 over its width.
    """
    low, high = np.asarray(low, float), np.asarray(high, float)
    phase = 2 * np.pi * interval
    return 2 - 2 * (np.sin(phase * high) - np.sin(phase * low)) / (phase * (high - low))


def integrated_rms(frequency, density, interval=None):
    """RMS of a noise density in V/sqrt(Hz), with the CDS transfer if an interval is given."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.size != density.size:
        raise ValueError("a noise spectrum needs two or more matching points")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies must rise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the noise density must be finite and not negative")
    power = density ** 2
    if interval is None:
        return float(np.sqrt(trapezoid(power, frequency)))
    steps = (power[:-1] + power[1:]) / 2 * np.diff(frequency)
    return float(np.sqrt(np.sum(steps * cds_transfer_between(frequency[:-1], frequency[1:], interval))))


def sampled_ktc(capacitance, temperature_c):
    """RMS voltage of kT/C noise sampled on a capacitance."""
    if capacitance <= 0:
        raise ValueError("the capacitance must be positive")
    return float(np.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance))


def quadrature(*terms):
    """Root sum of squares."""
    return float(np.sqrt(np.sum(np.square(terms))))


def sampled_difference(frequency, later, earlier, interval):
    """RMS of one noise process seen through two transfers at two instants an interval apart.

    later and earlier are the densities (V/sqrt(Hz)) that the process gives the
    result at the later and at the earlier instant. Their low-frequency parts
    cancel as far as they are equal. Phases are taken as equal, which holds
    below either transfer's bandwidth, and above it the cross term averages
    out over each step.
    """
    frequency = np.asarray(frequency, float)
    later, earlier = np.asarray(later, float), np.asarray(earlier, float)
    if frequency.size < 2 or later.size != frequency.size or earlier.size != frequency.size:
        raise ValueError("a noise spectrum needs two or more matching points")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies must rise")
    for density in (later, earlier):
        if np.any(density < 0) or not np.all(np.isfinite(density)):
            raise ValueError("the noise density must be finite and not negative")
    if interval <= 0:
        raise ValueError("the interval must be positive")
    low, high = frequency[:-1], frequency[1:]
    phase = 2 * np.pi * interval
    cosine = (np.sin(phase * high) - np.sin(phase * low)) / (phase * (high - low))
    step = np.diff(frequency)
    power = (later[:-1] ** 2 + later[1:] ** 2 + earlier[:-1] ** 2 + earlier[1:] ** 2) / 2
    cross = later[:-1] * earlier[:-1] + later[1:] * earlier[1:]
    return float(np.sqrt(np.sum((power - cross * cosine) * step)))


def noise_gain(frequency, closed, follower, low, high):
    """Median ratio of a source's density in a closed loop to its density in unity gain, over a band."""
    frequency = np.asarray(frequency, float)
    closed, follower = np.asarray(closed, float), np.asarray(follower, float)
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 3:
        raise ValueError(f"fewer than three points from {low:g} to {high:g} Hz")
    ratio = closed[band] / follower[band]
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise ValueError("the densities must be finite and positive over the band")
    return float(np.median(ratio))
