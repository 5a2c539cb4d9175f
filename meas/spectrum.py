# ----------------------------------------------------------------
# meas/spectrum.py  tone gain and THD of a sampled record
# ----------------------------------------------------------------
import numpy as np

from .response import MeasureError, finite

# cycles of error that a record may hold before its leakage reaches -80 dBc
COHERENCE_CYCLES = 1e-4


def _record(record):
    record = np.asarray(record, dtype=float)
    finite("record", record)
    if len(record) < 8:
        raise MeasureError("record holds fewer than 8 samples")
    return record


def tone(record, cycles, harmonic=1):
    """Complex amplitude of one harmonic of a coherent record holding an integer number of cycles."""
    record = _record(record)
    count = len(record)
    if int(cycles) != cycles:
        raise MeasureError(f"{cycles} cycles is not a whole number")
    index = int(cycles) * harmonic
    if cycles < 1 or index >= count / 2:
        raise MeasureError(f"harmonic {harmonic} of {cycles} cycles is beyond Nyquist of {count} samples")
    basis = np.exp(-2j * np.pi * index * np.arange(count) / count)
    return 2 * np.dot(record - record.mean(), basis) / count


def fitted_cycles(record, cycles, harmonics=9, iterations=8):
    """Cycles of the fundamental in the record, from a sine fit with its harmonics, started at `cycles`.

    The harmonics are fitted with the fundamental, so that a distorted
    record of one cycle does not pull the estimate."""
    record = _record(record)
    phase = 2 * np.pi * np.arange(len(record)) / len(record)
    orders = np.arange(1, harmonics + 1)
    estimate = float(cycles)
    for _ in range(iterations):
        angle = np.outer(phase * estimate, orders)
        cos, sin = np.cos(angle), np.sin(angle)
        basis = np.column_stack([cos, sin, np.ones_like(phase)])
        weights, *_ = np.linalg.lstsq(basis, record, rcond=None)
        a, b = weights[:harmonics], weights[harmonics:2 * harmonics]
        slope = phase * ((-sin * a + cos * b) @ orders)
        weights, *_ = np.linalg.lstsq(np.column_stack([basis, slope]), record, rcond=None)
        estimate += weights[-1]
    return estimate


def thd_dbc(record, cycles, harmonics=9):
    """Total harmonic distortion of harmonics 2 to `harmonics` (folded back when they pass Nyquist), in dBc.

    The record must hold its fundamental coherently, carrying most of its
    AC power, and harmonics above the numerical floor."""
    record = _record(record)
    count = len(record)
    fundamental = abs(tone(record, cycles))
    ac_power = np.mean((record - record.mean()) ** 2)
    if fundamental ** 2 / 2 < 0.5 * ac_power or ac_power == 0:
        raise MeasureError("record holds no fundamental at its stated cycles")
    drift = fitted_cycles(record, cycles) - cycles
    if abs(drift) > COHERENCE_CYCLES:
        raise MeasureError(f"record is not coherent: the tone runs {cycles + drift:.5f} cycles, not {cycles}")
    spectrum = np.fft.rfft(record - record.mean()) * 2 / count
    power = 0.0
    for order in range(2, harmonics + 1):
        index = (order * cycles) % count
        index = min(index, count - index)
        if index == 0 or index == cycles:
            continue
        power += abs(spectrum[index]) ** 2
    if power <= (1e-12 * fundamental) ** 2:
        raise MeasureError("harmonics lie below the numerical floor of the record")
    return float(10 * np.log10(power / fundamental ** 2))
