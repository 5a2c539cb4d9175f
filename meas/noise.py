# ----------------------------------------------------------------
# meas/noise.py  integrated noise from a .noise density
# ----------------------------------------------------------------
import numpy as np

from .response import MeasureError, finite


def integrated_rms(freq, density, low_hz, high_hz):
    """RMS of a noise density in V/sqrt(Hz) from low_hz to high_hz, trapezoidal on the density squared in log frequency."""
    freq = np.asarray(freq, dtype=float)
    finite("noise density", freq, density)
    density = np.abs(np.asarray(density, dtype=float))
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or len(density) != len(freq):
        raise MeasureError("noise sweep must rise, hold two points or more and match its density")
    if low_hz < freq[0] * (1 - 1e-9) or high_hz > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low_hz} to {high_hz} Hz is not inside the sweep {freq[0]} to {freq[-1]} Hz")
    grid = np.geomspace(low_hz, high_hz, 4000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density ** 2 + 1e-300)))
    return float(np.sqrt(np.trapezoid(power, grid)))
