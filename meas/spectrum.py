# ----------------------------------------------------------------
# meas/spectrum.py  tone gain and THD of a sampled record
# ----------------------------------------------------------------
import numpy as np

from .response import MeasureError


def tone(record, cycles, harmonic=1):
    """Complex amplitude of one harmonic of a coherent record holding an integer number of cycles."""
    record = np.asarray(record, dtype=float)
    count = len(record)
    index = cycles * harmonic
    if cycles < 1 or index >= count / 2:
        raise MeasureError(f"harmonic {harmonic} of {cycles} cycles is beyond Nyquist of {count} samples")
    basis = np.exp(-2j * np.pi * index * np.arange(count) / count)
    return 2 * np.dot(record - record.mean(), basis) / count


def thd_dbc(record, cycles, harmonics=9):
    """Total harmonic distortion of harmonics 2 to `harmonics` (folded back when they pass Nyquist), in dBc."""
    record = np.asarray(record, dtype=float)
    count = len(record)
    fundamental = abs(tone(record, cycles))
    if fundamental == 0:
        raise MeasureError("record holds no fundamental")
    spectrum = np.fft.rfft(record - record.mean()) * 2 / count
    power = 0.0
    for order in range(2, harmonics + 1):
        index = (order * cycles) % count
        index = min(index, count - index)
        if index == 0 or index == cycles:
            continue
        power += abs(spectrum[index]) ** 2
    if power == 0:
        return -300.0
    return float(10 * np.log10(power / fundamental ** 2))
