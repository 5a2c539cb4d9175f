# ----------------------------------------------------------------
# meas/settle.py  settling time of a waveform
# ----------------------------------------------------------------
import numpy as np

from .response import MeasureError


def settling_time(time, value, start, tolerance, final=None):
    """Time from start until value last leaves final +- tolerance (final: the last sample by default)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the waveform")
    if final is None:
        final = value[-1]
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("waveform has not settled by its end")
    # edge crossing between the last sample outside and the next one inside
    v0, v1 = value[last] - final, value[last + 1] - final
    bound = tolerance if v0 > 0 else -tolerance
    fraction = (v0 - bound) / (v0 - v1) if v0 != v1 else 0.0
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(crossing - start, 0.0))
