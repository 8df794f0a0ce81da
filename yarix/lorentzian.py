"""Noise as a sum of Lorentzians

Each Lorentzian is a first-order filtered white process of rms sigma and time
constant tau, as in "1/f Noise Measurement in CMOS Image Sensors", Sections II
and III, so a sum of them spread over the decades stands for 1/f noise.
"""

import numpy as np
from scipy.optimize import least_squares, nnls


def density(frequency, rms, tau):
    """One-sided density in V^2/Hz of a sum of Lorentzians, each 4 sigma^2 tau / (1 + (2 pi f tau)^2)."""
    frequency = np.asarray(frequency, float)[:, None]
    rms, tau = np.atleast_1d(np.asarray(rms, float)), np.atleast_1d(np.asarray(tau, float))
    if rms.shape != tau.shape or np.any(tau <= 0):
        raise ValueError("each Lorentzian needs one rms and a positive time constant")
    return np.sum(4 * rms ** 2 * tau / (1 + (2 * np.pi * frequency * tau) ** 2), axis=1)


def check_spectrum(frequency, measured):
    frequency, measured = np.asarray(frequency, float), np.asarray(measured, float)
    if frequency.size < 4 or frequency.size != measured.size:
        raise ValueError("a noise spectrum needs four or more matching points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.diff(frequency) > 0) and frequency[0] > 0):
        raise ValueError("the frequencies must be positive and rise")
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise ValueError("the noise density must be finite and positive")
    return frequency, measured


def fit(frequency, measured, corners):
    """rms and tau of Lorentzians fitted to a one-sided density in V^2/Hz, slowest first.

    One Lorentzian starts at each corner frequency, weighted by non-negative
    least squares on the relative error. Those left with any power are then
    freed, rms and tau together, on the logarithm of the density.
    """
    frequency, measured = check_spectrum(frequency, measured)
    corners = np.asarray(corners, float)
    if corners.size == 0 or np.any(corners <= 0):
        raise ValueError("the fit needs positive corner frequencies")

    # Weigh the fixed corners
    tau = 1 / (2 * np.pi * corners)
    basis = 4 * tau / (1 + (2 * np.pi * frequency[:, None] * tau) ** 2) / measured[:, None]
    power, _ = nnls(basis, np.ones(frequency.size))
    used = power > 0
    if not used.any():
        raise ValueError("no Lorentzian takes any power")
    start = np.concatenate([0.5 * np.log(power[used]), np.log(tau[used])])

    # Free every rms and tau
    count = int(used.sum())
    lowest, highest = np.log(1 / (2 * np.pi * frequency[-1] * 10)), np.log(10 / (2 * np.pi * frequency[0]))
    bounds = ([-np.inf] * count + [lowest] * count, [np.inf] * count + [highest] * count)
    start[count:] = np.clip(start[count:], lowest, highest)

    def error(values):
        return np.log(density(frequency, np.exp(values[:count]), np.exp(values[count:])) / measured)

    solution = least_squares(error, start, bounds=bounds, max_nfev=2000)
    rms, tau = np.exp(solution.x[:count]), np.exp(solution.x[count:])
    order = np.argsort(tau)[::-1]
    return rms[order], tau[order]


def worst_db(frequency, measured, rms, tau):
    """Largest deviation of the fitted density from the measured one, in dB."""
    frequency, measured = check_spectrum(frequency, measured)
    return float(np.max(np.abs(10 * np.log10(density(frequency, rms, tau) / measured))))
