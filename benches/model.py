#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/model.py  model against the transistor channel
# ----------------------------------------------------------------
"""Builds the model from block simulations at the corner, at the code
that the trim search gives the transistors, and compares its -3 dB
corner with the transistor channel's at that code. Then runs the
sampled 12-bit records."""
import json
import os
import pickle
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import blocks  # noqa: E402
import ch  # noqa: E402
import trim  # noqa: E402
from meas import noise, raw, response  # noqa: E402
from model import ModelError, channel, record  # noqa: E402

# ---- sampled records ------------------------------------------------
COUNT = 8192
SEED = 20240
TONE_CYCLES = 11                 # 1.34 kHz
ALIAS_CYCLES = 83                # every aliasing tone lands at 10.13 kHz
FULL_SCALE = 0.5                 # 1 Vpp about the middle of the span
MIDDLE = 1.7
ALIAS_AMPLITUDE = 0.5
ALIAS_TONES = {"alias1m_dbfs": 1, "alias5m_dbfs": 5}


def tone_hz(cycles, count=COUNT):
    return cycles * record.RATE / count


def sampled(built, freq, tones, count, rng):
    """One record at the converter: tones through the model, folded noise, kT/C and the quantiser.

    The noise on the sampling capacitor is an estimate: the channel's
    density up to the end of the block sweeps, folded by the sampler,
    and kT/C of the capacitor as white noise, because ngspice has no
    periodic noise analysis."""
    _, at_cs = channel.response(built, np.array([hz for hz, _ in tones]))
    volts = np.full(count, MIDDLE)
    for (hz, amplitude), gain in zip(tones, at_cs):
        volts += record.tone(hz, amplitude, gain, count)
    bins, folded = record.folded_density(freq, channel.sampled_noise(built, freq), count)
    volts += record.noise_record(bins, folded, count, rng)
    volts += rng.standard_normal(count) * channel.ktc_rms(built)
    return record.quantise(volts)


def cycles(base, count):
    """Cycles in a record of count samples for about the tone of base cycles in COUNT, odd so that they stay coherent."""
    return base * count // COUNT | 1


def records(built, freq, count=COUNT, seed=SEED):
    rng = np.random.default_rng(seed)
    figures = {}
    tone_cycles = cycles(TONE_CYCLES, count)
    full = sampled(built, freq, [(tone_hz(tone_cycles, count), FULL_SCALE)], count, rng)
    figures["snr_db"] = record.snr_db(full, tone_cycles)

    for name, multiple in ALIAS_TONES.items():
        hz = multiple * record.RATE + tone_hz(cycles(ALIAS_CYCLES, count), count)
        landed = sampled(built, freq, [(hz, ALIAS_AMPLITUDE)], count, rng)
        where = record.alias_bin(hz, count)
        figures[name] = 20 * np.log10(record.spectrum(landed)[where] / FULL_SCALE)
    return figures


def model_figures(built, freq):
    at_out, _ = channel.response(built, freq)
    density = np.sqrt(channel.output_noise(built, freq))
    return {
        "f3db_khz": response.corner_hz(freq, at_out, reference_hz=10) / 1e3,
        "vn_uv": noise.integrated_rms(freq, density, 10, 100e3) * 1e6,
        "att500k_db": response.attenuation_db(freq, at_out, 500e3, 10),
        "att1m_db": response.attenuation_db(freq, at_out, 1e6, 10),
        "att5m_db": response.attenuation_db(freq, at_out, 5e6, 10),
    }


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    base = os.environ["SIGNOFF_HEADER"]
    vccd = float(os.environ["SIGNOFF_VCCD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    code, _ = trim.search(work, base, netlist)
    head = trim.header(base)
    built, freq, summary = blocks.channel(work, head, netlist, code, vccd, temp)
    transistors = ch.measure(work, head, netlist, code, vccd)
    figures = model_figures(built, freq)
    figures.update(records(built, freq))

    # the parameters of this run stay beside its decks for the long records
    summary.update(code=code, corner=os.environ.get("SIGNOFF_CORNER", ""), temp=temp)
    (work / "model_summary.json").write_text(json.dumps(summary, indent=1))
    with open(work / "model_channel.pickle", "wb") as handle:
        pickle.dump({"channel": built, "freq": freq}, handle)

    error = abs(figures["f3db_khz"] - transistors["f3db_khz"]) / transistors["f3db_khz"] * 100
    print(f"code = {code}")
    print(f"f3db_err_pct = {error:.4f}")
    print(f"f3db_khz = {figures['f3db_khz']:.4f}")
    print(f"f3db_ch_khz = {transistors['f3db_khz']:.4f}")
    print(f"vn_uv = {figures['vn_uv']:.4f}")
    print(f"vn_ch_uv = {transistors['vn_uv']:.4f}")
    for name in ("att500k_db", "att1m_db", "att5m_db", "snr_db", *ALIAS_TONES):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (trim.RunError, raw.RawError, response.MeasureError, ModelError, OSError) as failure:
        sys.exit(f"model: {failure}")
