# ----------------------------------------------------------------
# model/grid.py  checked parameters on a frequency grid
# ----------------------------------------------------------------
import numpy as np

from . import ModelError


def value(name, number, positive=True, infinite=False):
    """A finite scalar, positive unless told otherwise; +inf only where infinite is allowed (an open port)."""
    if number is None:
        raise ModelError(f"{name} is missing")
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {number!r}")
    if infinite and number == np.inf:
        return number
    if not np.isfinite(number) or (positive and number <= 0):
        raise ModelError(f"{name} = {number} is not a finite positive value")
    return number


class Sweep:
    """Complex or real quantities that a block bench gave on one rising grid.

    Values between grid points are interpolated linearly in log frequency,
    real and imaginary parts apart. Nothing is extrapolated: a frequency
    outside the sweep is refused."""

    def __init__(self, name, freq, **series):
        freq = np.asarray(freq, dtype=float)
        if freq.ndim != 1 or len(freq) < 2:
            raise ModelError(f"{name}: sweep holds fewer than two points")
        if not np.all(np.isfinite(freq)) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
            raise ModelError(f"{name}: sweep must rise from above 0 Hz")
        self.name = name
        self.freq = freq
        self.series = {}
        for key, data in series.items():
            if data is None:
                raise ModelError(f"{name}: {key} is missing")
            data = np.asarray(data)
            if data.shape != freq.shape:
                raise ModelError(f"{name}: {key} holds {data.size} points, the sweep {freq.size}")
            if not np.all(np.isfinite(data)):
                raise ModelError(f"{name}: {key} holds a NaN or infinity")
            self.series[key] = data

    def at(self, key, freq):
        freq = np.asarray(freq, dtype=float)
        if key not in self.series:
            raise ModelError(f"{self.name}: {key} is missing")
        low, high = self.freq[0] * (1 - 1e-9), self.freq[-1] * (1 + 1e-9)
        if np.any(freq < low) or np.any(freq > high):
            raise ModelError(f"{self.name}: {freq.min():.4g} to {freq.max():.4g} Hz lies outside "
                             f"the sweep {self.freq[0]:.4g} to {self.freq[-1]:.4g} Hz")
        data = self.series[key]
        x = np.log(np.clip(freq, self.freq[0], self.freq[-1]))
        grid = np.log(self.freq)
        if np.iscomplexobj(data):
            return np.interp(x, grid, data.real) + 1j * np.interp(x, grid, data.imag)
        return np.interp(x, grid, data)
