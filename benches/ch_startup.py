#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/ch_startup.py  settling of out after the supply ramp
# ----------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import raw, response, settle  # noqa: E402

RAMP_END = 10e-6
TOLERANCE = 1e-3
INPUT = 1.7


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    run = raw.plot(work / "ch_startup.raw", "Transient")
    time, out = run.scale.real, run["v(out)"].real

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
