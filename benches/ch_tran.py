#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/ch_tran.py  THD, tone gain and power of ch_tran
# ----------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import raw, response, spectrum  # noqa: E402

SETTLE = 100e-6
PERIOD = 1e-6
HOLD_MIDDLE = 750e-9
COUNT = 1000
CYCLES = 1
AMPLITUDE = 0.4


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = raw.plot(work / "ch_tran.raw", "Transient")
    time = run.scale.real
    instants = SETTLE + np.arange(COUNT) * PERIOD + HOLD_MIDDLE
    if instants[-1] > time[-1]:
        sys.exit("ch_tran: record ends before the last sample")

    # each sample is cs in the middle of its hold phase
    record = np.interp(instants, time, run["v(cs)"].real)
    tone = spectrum.tone(record, CYCLES)
    window = time >= SETTLE
    current = -run["i(vdd)"].real
    power = np.trapezoid(current[window], time[window]) / (time[-1] - SETTLE) * vdd

    print(f"gain_db = {20 * np.log10(abs(tone) / AMPLITUDE):.4f}")
    print(f"thd_dbc = {spectrum.thd_dbc(record, CYCLES):.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"offset_mv = {(record.mean() - 1.7) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, response.MeasureError) as error:
        sys.exit(f"ch_tran: {error}")
