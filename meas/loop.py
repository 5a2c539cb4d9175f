# ----------------------------------------------------------------
# meas/loop.py  loop gain from a Tian probe
# ----------------------------------------------------------------
import numpy as np

from .response import MeasureError


def loop_gain(v_forward, v_return, i_forward):
    """Loop gain T (closed loop A / (1 + T)) from the probe's two runs.

    v_forward, v_return: node voltages on either side of the probe's
    series source with 1 V across it; i_forward: the current that flows
    into the forward side when 1 A is injected at the return side.
    Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2), with
    Tv = -v_return / v_forward and Ti = (1 - i_forward) / i_forward,
    is cleared of fractions so an ideal current-source return does not
    divide by zero."""
    v_forward, v_return, i_forward = (np.asarray(x) for x in (v_forward, v_return, i_forward))
    gain = (-v_return * (1 - i_forward) - v_forward * i_forward) / (-v_return * i_forward + v_forward * (1 + i_forward))
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain is not finite")
    return gain
