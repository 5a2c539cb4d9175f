# ----------------------------------------------------------------
# meas/response.py  corner, gain and attenuation of a response
# ----------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


def _magnitude_db(response):
    return 20 * np.log10(np.abs(np.asarray(response)))


def gain_db(freq, response, at_hz):
    """Gain in dB at one frequency, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz} Hz lies outside the sweep {freq[0]} to {freq[-1]} Hz")
    return float(np.interp(np.log10(at_hz), np.log10(freq), _magnitude_db(response)))


def corner_hz(freq, response, drop_db=10 * np.log10(2), reference_hz=None):
    """First frequency where the gain falls to half power below its value at reference_hz (default: the first point)."""
    freq = np.asarray(freq, dtype=float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("sweep must rise and hold two points or more")
    magnitude = _magnitude_db(response)
    reference = magnitude[0] if reference_hz is None else gain_db(freq, response, reference_hz)
    relative = magnitude - reference
    start = 0 if reference_hz is None else np.searchsorted(freq, reference_hz)
    below = np.nonzero(relative[start:] <= -drop_db)[0]
    if len(below) == 0:
        raise MeasureError(f"response never falls {drop_db} dB within the sweep")
    upper = start + below[0]
    if upper == 0:
        raise MeasureError("response starts below the corner")
    lower = upper - 1
    x0, x1 = np.log10(freq[lower]), np.log10(freq[upper])
    y0, y1 = relative[lower], relative[upper]
    return float(10 ** (x0 + (-drop_db - y0) * (x1 - x0) / (y1 - y0)))


def attenuation_db(freq, response, at_hz, reference_hz):
    """Loss at at_hz relative to reference_hz, positive for a loss."""
    return gain_db(freq, response, reference_hz) - gain_db(freq, response, at_hz)


def phase_margins(freq, loop_gain):
    """Margin 180 - |phase| at every unity crossing of a loop gain T (closed loop A / (1 + T)), with its frequency."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain)
    magnitude = _magnitude_db(loop_gain)
    phase = np.unwrap(np.angle(loop_gain))
    margins = []
    for lower in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        upper = lower + 1
        fraction = magnitude[lower] / (magnitude[lower] - magnitude[upper])
        at_crossing = phase[lower] + fraction * (phase[upper] - phase[lower])
        wrapped = np.angle(np.exp(1j * at_crossing)) * 180 / np.pi
        x = np.log10(freq[lower]) + fraction * (np.log10(freq[upper]) - np.log10(freq[lower]))
        margins.append((float(180 - abs(wrapped)), float(10 ** x)))
    if not margins:
        raise MeasureError("loop gain never crosses unity within the sweep")
    return margins


def phase_margin_deg(freq, loop_gain):
    """The worst margin over every unity crossing, and where it lies."""
    return min(phase_margins(freq, loop_gain))
