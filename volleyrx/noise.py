import numpy as np
from scipy.integrate import trapezoid

SMOOTH = 0.1
LOBES = 1000
POINTS_PER_LOBE = 64
LOG_POINTS = 4001


def window_rms(frequency, density, window):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if window <= 0:
        raise ValueError("the window must be positive")
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(density <= 0):
        raise ValueError("the noise density must be positive")

    log_frequency = np.log(frequency)
    log_psd = 2 * np.log(density)

    def psd(grid):
        return np.exp(np.interp(np.log(grid), log_frequency, log_psd))

    low, high = frequency[0], frequency[-1]
    knee, far = SMOOTH / window, LOBES / window
    variance = 0.0

    # main lobe
    if min(high, knee) > low:
        grid = np.geomspace(low, min(high, knee), LOG_POINTS)
        variance += trapezoid(psd(grid) * np.sinc(grid * window) ** 2, grid)

    # side lobes, sampled finely enough to resolve the nulls
    start, stop = max(low, knee), min(high, far)
    if stop > start:
        count = int(np.ceil((stop - start) * window * POINTS_PER_LOBE)) + 1
        grid = np.linspace(start, stop, count)
        variance += trapezoid(psd(grid) * np.sinc(grid * window) ** 2, grid)

    # far tail, where sin^2 is replaced by its mean of 1/2
    if high > max(low, far):
        grid = np.geomspace(max(low, far), high, LOG_POINTS)
        variance += trapezoid(psd(grid) / (2 * (np.pi * grid * window) ** 2), grid)

    return np.sqrt(variance)
