# ----------------------------------------------------------------
# meas/settle.py  settling time of a waveform
# ----------------------------------------------------------------
import numpy as np

from .response import MeasureError, finite


def settling_time(time, value, start, tolerance, final=None, tail=0.2):
    """Time from start until value last leaves final +- tolerance.

    Without a final value, the mean of the record's last fifth stands for
    it, and that tail must itself stay within a quarter of the tolerance
    of its mean, or the record has not settled and is refused."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    finite("settling record", time, value)
    if len(time) < 2 or np.any(np.diff(time) <= 0) or len(value) != len(time):
        raise MeasureError("settling record must rise in time and match its values")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the waveform")
    if final is None:
        ending = time >= time[-1] - tail * (time[-1] - start)
        final = value[ending].mean()
        if np.max(np.abs(value[ending] - final)) > tolerance / 4:
            raise MeasureError("waveform still moves in the last fifth of its record")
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
    fraction = (v0 - bound) / (v0 - v1)
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(crossing - start, 0.0))
