# ----------------------------------------------------------------
# meas/noise.py  integrated noise from a .noise density
# ----------------------------------------------------------------
import re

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


# ---- shares of a .noise run with every device written ---------------
# ngspice names each device's total "onoise.PATH" (MOS) or "onoise_PATH"
# (resistors, sources), and each of its generators the same with a suffix.
GENERATOR = re.compile(r"(\.(rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|id|1overf|igs|igd|igb|corl)|_(thermal|1overf))$")
PARTS_TOLERANCE = 0.01


def parts(plot, groups, low_hz, high_hz):
    """Power share of each group of devices from low_hz to high_hz, and each group's density.

    plot holds onoise_spectrum and every device's total; a device goes to
    the first group whose pattern it matches, or to "other". The shares
    must add up to the total within PARTS_TOLERANCE."""
    freq = plot.scale.real
    total = integrated_rms(freq, plot["onoise_spectrum"].real, low_hz, high_hz) ** 2
    power = {group: np.zeros(len(freq)) for group in (*groups, "other")}
    for name in plot.names[1:]:
        lowered = name.lower()
        if lowered in ("onoise_spectrum", "inoise_spectrum") or GENERATOR.search(lowered):
            continue
        device = lowered.removeprefix("onoise.").removeprefix("onoise_")
        group = next((group for group, pattern in groups.items() if re.search(pattern, device)), "other")
        power[group] += plot[name].real ** 2
    density = {group: np.sqrt(value) for group, value in power.items()}
    shares = {group: (integrated_rms(freq, value, low_hz, high_hz) ** 2 / total if np.any(value > 0) else 0.0)
              for group, value in density.items()}
    if abs(sum(shares.values()) - 1) > PARTS_TOLERANCE:
        raise MeasureError(f"noise parts add up to {sum(shares.values()):.4f} of the total")
    return shares, density
