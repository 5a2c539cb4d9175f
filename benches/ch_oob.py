#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/ch_oob.py  DC shift and residual of ch_oob's tones
# ----------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import raw, response, spectrum  # noqa: E402

TONES = [("100k", 100e3), ("250k", 250e3), ("500k", 500e3), ("1m", 1e6), ("5m", 5e6)]
WINDOW = (25e-6, 45e-6)
POINTS = 20000


def window(plot):
    time = plot.scale.real
    if time[-1] < WINDOW[1] * (1 - 1e-9):
        raise response.MeasureError(f"record ends at {time[-1]:.3g} s, before its window")
    grid = np.linspace(*WINDOW, POINTS, endpoint=False)
    return np.interp(grid, time, plot["v(out)"].real)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    plots = [p for p in raw.read(work / "ch_oob.raw") if p.name.lower().startswith("transient")]
    if len(plots) != 1 + len(TONES):
        sys.exit(f"ch_oob: {len(plots)} transient runs, {1 + len(TONES)} expected")

    # 20 us holds whole periods of every tone and of the 1 MS/s clock
    # the clock's own ripple at 1 MHz is taken out of the tone's bin
    reference = window(plots[0])
    shifts, residuals = [], []
    for (label, freq), plot in zip(TONES, plots[1:]):
        record = window(plot)
        cycles = round(freq * (WINDOW[1] - WINDOW[0]))
        shift = (record.mean() - reference.mean()) * 1e3
        residual = abs(spectrum.tone(record, cycles) - spectrum.tone(reference, cycles)) * 1e3
        print(f"shift_{label}_mv = {shift:.4f}")
        print(f"residual_{label}_mv = {residual:.4f}")
        shifts.append(abs(shift))
        residuals.append(residual)

    print(f"shift_mv = {max(shifts):.4f}")
    print(f"residual_mv = {max(residuals[2:]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, response.MeasureError) as error:
        sys.exit(f"ch_oob: {error}")
