#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/ch_startup.py  settling of out after the supply ramp
# ----------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import raw, response, settle  # noqa: E402

RAMP_END = 10e-6
TOLERANCE = 1e-3
INPUT = 1.7
RESET_CODE = 5
BEFORE_WRITE = 14e-6
BETWEEN_WRITES = 15.035e-6


def pin_code(run, at, high):
    """The code that trim3 to trim0 carry at the time given."""
    time = run.scale.real
    code = 0
    for bit in range(4):
        level = np.interp(at, time, run[f"v(t{bit})"].real)
        if min(level, high - level) > 0.1 * high:
            raise response.MeasureError(f"t{bit} at {level:.3f} V is no logic level at {at * 1e6:.1f} us")
        code |= int(level > high / 2) << bit
    return code


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    run = raw.plot(work / "ch_startup.raw", "Transient")
    time, out = run.scale.real, run["v(out)"].real

    # reset code, then the complement of the process's code, then the code
    written = re.findall(r"(?m)^\.param code=(\d+)\s*$", (work / "ch_startup.sp").read_text())
    if len(written) != 1:
        sys.exit("ch_startup: the deck has no single '.param code=' line")
    code = int(written[0])
    high = float(os.environ["SIGNOFF_VCCD"])
    for at, wanted in ((BEFORE_WRITE, RESET_CODE), (BETWEEN_WRITES, 15 - code), (time[-1], code)):
        seen = pin_code(run, at, high)
        if seen != wanted:
            sys.exit(f"ch_startup: the trim pins carry code {seen} at {at * 1e6:.3f} us, not {wanted}")

    # the last 50 us must be flat and near the input, or the channel never started
    tail = time >= time[-1] - 50e-6
    final = out[tail].mean()
    if np.ptp(out[tail]) > 0.2 * TOLERANCE:
        sys.exit(f"ch_startup: out still moves {np.ptp(out[tail]) * 1e3:.3f} mV in the last 50 us")
    if abs(final - INPUT) > 0.1:
        sys.exit(f"ch_startup: out ends at {final:.4f} V, not near the {INPUT} V input")

    print(f"settle_us = {settle.settling_time(time, out, RAMP_END, TOLERANCE, final) * 1e6:.3f}")
    print(f"out_final_v = {final:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, response.MeasureError) as error:
        sys.exit(f"ch_startup: {error}")
