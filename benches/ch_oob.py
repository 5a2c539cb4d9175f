#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/ch_oob.py  DC shift and residual of ch_oob's tones
# ----------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import raw, response, spectrum  # noqa: E402

SHORT = (25e-6, 45e-6)
LONG = (25e-6, 125e-6)
STEP = 1e-9
CLOCK = 1e6

TONES = [("100k", 100e3, SHORT), ("250k", 250e3, SHORT), ("500k", 500e3, SHORT),
         ("1m", 1e6, SHORT), ("5m", 5e6, SHORT), ("2m01", 2.01e6, LONG)]
LEAST_SPAN = (480e3, 10e6)
LEAST_WINDOW = LONG
RESIDUAL_FROM = 500e3


def window(plot, span):
    time = plot.scale.real
    if time[-1] < span[1] * (1 - 1e-9):
        raise response.MeasureError(f"record ends at {time[-1]:.3g} s, before its window")
    grid = np.linspace(*span, round((span[1] - span[0]) / STEP), endpoint=False)
    return np.interp(grid, time, plot["v(out)"].real)


def whole_cycles(freq, span):
    """Periods of freq in the window, refused unless whole, as are the clock's."""
    length = span[1] - span[0]
    for rate in (freq, CLOCK):
        cycles = rate * length
        if abs(cycles - round(cycles)) > 1e-6:
            raise response.MeasureError(f"{length * 1e6:g} us holds {cycles:.6f} periods of {rate:g} Hz")
    return round(freq * length)


def least_attenuation(low, sweep):
    """The .ac peak in LEAST_SPAN, its loss from DC in dB, and the tone rounded to its window."""
    freq, gain = sweep.scale.real, np.abs(sweep["v(out)"])
    if freq[0] > LEAST_SPAN[0] * (1 + 1e-9) or freq[-1] < LEAST_SPAN[1] * (1 - 1e-9):
        raise response.MeasureError(f"the .ac runs {freq[0]:g} to {freq[-1]:g} Hz, short of the span")
    inside = np.flatnonzero((freq >= LEAST_SPAN[0] * (1 - 1e-9)) & (freq <= LEAST_SPAN[1] * (1 + 1e-9)))
    best = inside[np.argmax(gain[inside])]
    loss = 20 * np.log10(abs(low["v(out)"][0]) / gain[best])
    length = LEAST_WINDOW[1] - LEAST_WINDOW[0]
    return freq[best], loss, round(freq[best] * length) / length


def deck_tone(work):
    """The least-attenuation tone that the deck ran, from its echo."""
    found = re.findall(r"(?m)^least_hz = (\S+)\s*$", (work / "ch_oob.log").read_text(errors="replace"))
    if len(found) != 1:
        raise response.MeasureError(f"ch_oob.log holds {len(found)} lines of 'least_hz', one expected")
    return float(found[0])


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    plots = raw.read(work / "ch_oob.raw")
    sweeps = [p for p in plots if p.name.lower().startswith("ac")]
    runs = [p for p in plots if p.name.lower().startswith("transient")]
    if len(sweeps) != 2 or len(runs) != 2 + len(TONES):
        sys.exit(f"ch_oob: {len(sweeps)} sweeps and {len(runs)} transient runs, 2 and {2 + len(TONES)} expected")

    # ---- least-attenuation tone ---------------------------------------
    # The deck picks the tone by its own loop, so the pick is made again
    # here from the same sweep and must agree.
    peak, loss, least = least_attenuation(*sweeps)
    ran = deck_tone(work)
    if abs(ran - least) > 1e-6 * least:
        sys.exit(f"ch_oob: the deck ran {ran:g} Hz, the .ac peak at {peak:g} Hz rounds to {least:g} Hz")
    print(f"ch_oob: least attenuation at {peak / 1e3:.1f} kHz ({loss:.2f} dB), tone 'least' rounded to "
          f"{least / 1e3:.0f} kHz, whole periods of {(LEAST_WINDOW[1] - LEAST_WINDOW[0]) * 1e6:g} us",
          file=sys.stderr)
    tones = TONES + [("least", least, LEAST_WINDOW)]

    # ---- shift and residual per tone ----------------------------------
    # the clock's own ripple at 1 MHz is taken out of the tone's bin
    reference = runs[0]
    shifts, residuals = [], []
    for (label, freq, span), plot in zip(tones, runs[1:]):
        cycles = whole_cycles(freq, span)
        record, quiet = window(plot, span), window(reference, span)
        shift = (record.mean() - quiet.mean()) * 1e3
        residual = abs(spectrum.tone(record, cycles) - spectrum.tone(quiet, cycles)) * 1e3
        print(f"shift_{label}_mv = {shift:.4f}")
        print(f"residual_{label}_mv = {residual:.4f}")
        shifts.append(abs(shift))
        # the least-attenuation tone counts wherever the sweep finds it,
        # 480 kHz included
        if freq >= RESIDUAL_FROM or label == "least":
            residuals.append(residual)

    print(f"least_ac_khz = {peak / 1e3:.3f}")
    print(f"least_att_db = {loss:.3f}")
    print(f"shift_mv = {max(shifts):.4f}")
    print(f"residual_mv = {max(residuals):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, response.MeasureError) as error:
        sys.exit(f"ch_oob: {error}")
