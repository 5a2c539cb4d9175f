# ----------------------------------------------------------------
# meas/response.py  corner, gain and attenuation of a response
# ----------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


def finite(name, *arrays):
    """Refuse a NaN or infinity anywhere in the arrays."""
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array))):
            raise MeasureError(f"{name}: input holds a NaN or infinity")


def _magnitude_db(response):
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude == 0):
        raise MeasureError("response is exactly zero at some frequency")
    return 20 * np.log10(magnitude)


def _sweep(freq, response):
    freq = np.asarray(freq, dtype=float)
    finite("sweep", freq, response)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("sweep must rise from above 0 Hz and hold two points or more")
    if len(np.asarray(response)) != len(freq):
        raise MeasureError("response and sweep differ in length")
    return freq


def gain_db(freq, response, at_hz):
    """Gain in dB at one frequency, interpolated in log frequency."""
    freq = _sweep(freq, response)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz} Hz lies outside the sweep {freq[0]} to {freq[-1]} Hz")
    return float(np.interp(np.log10(at_hz), np.log10(freq), _magnitude_db(response)))


def corner_hz(freq, response, reference_hz, drop_db=10 * np.log10(2), flat_db=0.05):
    """First frequency above reference_hz where the gain falls drop_db below its value there.

    The response must be flat within flat_db from the sweep's start to
    twice reference_hz, or the reference already lies on the slope (a
    sweep that starts above the corner) and the corner is refused."""
    freq = _sweep(freq, response)
    magnitude = _magnitude_db(response)
    if not (freq[0] <= reference_hz and 2 * reference_hz <= freq[-1]):
        raise MeasureError(f"reference {reference_hz} Hz and its octave do not lie inside the sweep")
    reference = gain_db(freq, response, reference_hz)
    relative = magnitude - reference
    flat = freq <= 2 * reference_hz
    slope = abs(gain_db(freq, response, 2 * reference_hz) - reference)
    if np.max(np.abs(relative[flat])) > flat_db or slope > flat_db:
        raise MeasureError(f"response is not flat about the reference {reference_hz} Hz")
    start = np.searchsorted(freq, reference_hz)
    below = np.nonzero(relative[start:] <= -drop_db)[0]
    if len(below) == 0:
        raise MeasureError(f"response never falls {drop_db} dB within the sweep")
    upper = start + below[0]
    lower = upper - 1
    x0, x1 = np.log10(freq[lower]), np.log10(freq[upper])
    y0, y1 = relative[lower], relative[upper]
    return float(10 ** (x0 + (-drop_db - y0) * (x1 - x0) / (y1 - y0)))


def attenuation_db(freq, response, at_hz, reference_hz):
    """Loss at at_hz relative to reference_hz, positive for a loss."""
    return gain_db(freq, response, reference_hz) - gain_db(freq, response, at_hz)


def least_attenuation_db(freq, response, low_hz, high_hz, reference_db, min_points):
    """Least loss between low_hz and high_hz below a reference gain in dB, with its frequency.

    The band must lie inside the sweep and hold min_points or more, so
    that a notch or peak between two points is not read past."""
    freq = _sweep(freq, response)
    if not np.isfinite(reference_db):
        raise MeasureError("reference gain is not finite")
    if not low_hz < high_hz:
        raise MeasureError(f"band {low_hz} to {high_hz} Hz is empty or given in the wrong order")
    if not (freq[0] <= low_hz * (1 + 1e-9) and high_hz * (1 - 1e-9) <= freq[-1]):
        raise MeasureError(f"band {low_hz} to {high_hz} Hz lies outside the sweep {freq[0]} to {freq[-1]} Hz")
    inside = (freq >= low_hz * (1 - 1e-9)) & (freq <= high_hz * (1 + 1e-9))
    if np.count_nonzero(inside) < min_points:
        raise MeasureError(f"band {low_hz} to {high_hz} Hz holds {np.count_nonzero(inside)} points, {min_points} needed")
    loss = reference_db - _magnitude_db(response)[inside]
    worst = int(np.argmin(loss))
    return float(loss[worst]), float(freq[inside][worst])


def phase_margins(freq, loop_gain):
    """Margin 180 - |phase| at every unity crossing of a loop gain T (closed loop A / (1 + T)), with its frequency.

    The phase is unwrapped from the sweep's first point, which must lie
    within 135 degrees of the positive real axis (a loop that starts as a
    differentiator leads by 90). A crossing whose phase has turned by 180
    degrees or more is refused: the loop is unstable, and wrapping would
    read it as a margin."""
    freq = _sweep(freq, loop_gain)
    loop_gain = np.asarray(loop_gain)
    magnitude = _magnitude_db(loop_gain)
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) > 0.75 * np.pi:
        raise MeasureError(f"loop gain starts at {np.degrees(phase[0]):.1f} degrees, so the feedback is not negative")
    margins = []
    for lower in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        upper = lower + 1
        fraction = magnitude[lower] / (magnitude[lower] - magnitude[upper])
        turned = abs(np.degrees(phase[lower] + fraction * (phase[upper] - phase[lower])))
        x = np.log10(freq[lower]) + fraction * (np.log10(freq[upper]) - np.log10(freq[lower]))
        if turned >= 180:
            raise MeasureError(f"loop phase has turned {turned:.1f} degrees at its crossing near {10 ** x:.4g} Hz")
        margins.append((float(180 - turned), float(10 ** x)))
    if not margins:
        raise MeasureError("loop gain never crosses unity within the sweep")
    return margins


def phase_margin_deg(freq, loop_gain):
    """The worst margin over every unity crossing, and where it lies."""
    return min(phase_margins(freq, loop_gain))
