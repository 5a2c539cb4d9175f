# ----------------------------------------------------------------
# meas/noise.py  integrated noise from a .noise density
# ----------------------------------------------------------------
import numpy as np

from .response import MeasureError, finite

# power that a sweep may leave beyond its end, as a fraction of the
# total: 2 % of the power is 1 % of the rms
TAIL_LIMIT = 0.02


def _sweep(freq, density):
    freq = np.asarray(freq, dtype=float)
    finite("noise density", freq, density)
    density = np.abs(np.asarray(density, dtype=float))
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or len(density) != len(freq) or freq[0] <= 0:
        raise MeasureError("noise sweep must rise from above 0 Hz, hold two points or more and match its density")
    return freq, density


def integrated_rms(freq, density, low_hz, high_hz):
    """RMS of a noise density in V/sqrt(Hz) from low_hz to high_hz, trapezoidal on the density squared in log frequency."""
    freq, density = _sweep(freq, density)
    if not (np.isfinite(low_hz) and np.isfinite(high_hz) and 0 < low_hz < high_hz):
        raise MeasureError(f"band {low_hz} to {high_hz} Hz must rise from above 0 Hz")
    if low_hz < freq[0] * (1 - 1e-9) or high_hz > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low_hz} to {high_hz} Hz is not inside the sweep {freq[0]} to {freq[-1]} Hz")
    inside = np.count_nonzero((freq >= low_hz * (1 - 1e-9)) & (freq <= high_hz * (1 + 1e-9)))
    if inside < 2:
        raise MeasureError(f"sweep holds {inside} point from {low_hz} to {high_hz} Hz, two or more needed")
    grid = np.geomspace(low_hz, high_hz, 4000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density ** 2 + 1e-300)))
    return float(np.sqrt(np.trapezoid(power, grid)))


def sweep_rms(freq, density, tail_limit=TAIL_LIMIT):
    """RMS over the whole sweep, refused unless the density has rolled off by its end.

    Beyond the end the density is taken to fall as 1/f, as after a
    single pole, which leaves S(f_end) f_end of power."""
    freq, density = _sweep(freq, density)
    rms = integrated_rms(freq, density, freq[0], freq[-1])
    tail = density[-1] ** 2 * freq[-1]
    if rms == 0 or tail > tail_limit * rms ** 2:
        raise MeasureError(f"density has not rolled off by {freq[-1]:.4g} Hz: "
                           f"{tail / max(rms ** 2, 1e-300):.3g} of the power would lie beyond the sweep")
    return rms
