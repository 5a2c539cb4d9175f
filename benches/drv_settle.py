#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/drv_settle.py  settling and hold figures of drv_settle
# ----------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import raw, response, settle  # noqa: E402

TOLERANCE = 200e-6
REST = (300e-9, 395e-9)
QUIET = 500e-9
DIRECTIONS = (("up", "u", 1.2), ("down", "d", 2.2))


def value_at(time, wave, instant):
    if not time[0] <= instant <= time[-1]:
        raise response.MeasureError(f"{instant:.3g} s lies outside the record")
    return float(np.interp(instant, time, wave))


def close_time(time, samp, vdd):
    """The sampling switch's edge: samp's first rise through half the supply."""
    above = np.nonzero(samp >= vdd / 2)[0]
    if len(above) == 0 or above[0] == 0:
        raise response.MeasureError("samp never rises through half the supply")
    index = above[0]
    fraction = (vdd / 2 - samp[index - 1]) / (samp[index] - samp[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def rest_value(time, out, start):
    """Mean of out before the switch closes; it must hold still there."""
    if REST[1] >= start:
        raise response.MeasureError("the switch closes inside the rest window")
    window = (time >= REST[0]) & (time <= REST[1])
    if np.count_nonzero(window) < 10:
        raise response.MeasureError("too few points before the switch closes")
    rest = out[window].mean()
    if np.max(np.abs(out[window] - rest)) > TOLERANCE / 4:
        raise response.MeasureError("out still moves before the switch closes")
    return float(rest)


def hold_error(run, time, start, suffix, preset):
    """Drift of a held cs from its preset just before the switch closes."""
    cs = run[f"v(cs{suffix})"].real
    return abs(value_at(time, cs, start - 1e-9) - preset) * 1e3


def settling(run, time, start, suffix):
    """Later of out and cs onto the channel's output at rest, and the kick at n2."""
    out = run[f"v(out{suffix})"].real
    cs = run[f"v(cs{suffix})"].real
    node = run[f"v(xdut{suffix}.n2)"].real

    # The record must stay inside the band for QUIET after settling, or it is refused.
    rest = rest_value(time, out, start)
    settled = max(settle.settling_time(time, wave, start, TOLERANCE, final=rest) for wave in (out, cs))
    if start + settled > time[-1] - QUIET:
        raise response.MeasureError(f"out{suffix} settles {settled * 1e9:.0f} ns after the edge, too near the record's end")

    after = time >= start
    kick_mv = np.max(np.abs(node[after] - value_at(time, node, REST[1]))) * 1e3
    return settled * 1e9, kick_mv


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = raw.plot(work / "drv_settle.raw", "Transient")
    time = run.scale.real
    start = close_time(time, run["v(samp)"].real, vdd)

    # hold first, so a leaking switch is reported even when settling is refused
    holds = []
    for name, suffix, preset in DIRECTIONS:
        holds.append(hold_error(run, time, start, suffix, preset))
        print(f"hold_{name}_mv = {holds[-1]:.4f}")
    print(f"hold_err_mv = {max(holds):.4f}")

    # A refused settling figure is left unprinted, so its rows read as not
    # measured and fail, while the hold figures above still count.
    settles = []
    for name, suffix, _ in DIRECTIONS:
        try:
            settled, kick_mv = settling(run, time, start, suffix)
        except response.MeasureError as error:
            print(f"drv_settle: {name}: {error}", file=sys.stderr)
            continue
        print(f"settle_{name}_ns = {settled:.2f}")
        print(f"kick_{name}_mv = {kick_mv:.2f}")
        settles.append(settled)
    if len(settles) == len(DIRECTIONS):
        print(f"settle_ns = {max(settles):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, response.MeasureError) as error:
        sys.exit(f"drv_settle: {error}")
