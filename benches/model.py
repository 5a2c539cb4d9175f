#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/model.py  model against the transistor channel
# ----------------------------------------------------------------
"""Builds the model from block simulations at the corner, at the code
that the trim search gives the transistors, and compares its -3 dB
corner and its attenuation at 1, 2 and 5 MHz with the transistor
channel's at that code. Then runs the sampled 12-bit records, and holds
their SNR against the transistors' estimate on the sampling capacitor
(benches/cs_noise.py). Both SNRs are estimates from .noise, because
ngspice has no periodic noise analysis."""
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
import cs_noise  # noqa: E402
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

# ---- attenuation held against the transistors ---------------------
STOPBAND = {"att1m_db": 1e6, "att2m_db": 2e6, "att5m_db": 5e6}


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
    figures["sinad_db"] = record.sinad_db(full, tone_cycles)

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
        **{name: response.attenuation_db(freq, at_out, hz, 10) for name, hz in STOPBAND.items()},
    }


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    base = os.environ["SIGNOFF_HEADER"]
    vccd = float(os.environ["SIGNOFF_VCCD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    code, _ = trim.search(work, base, netlist)
    head = trim.header(base)
    at_cs, _, _ = cs_noise.measure(work, head, netlist, code, vccd)
    built, freq, summary = blocks.channel(work, head, netlist, code, vccd, temp, at_cs["gate_length_um"])
    transistors = ch.measure(work, head, netlist, code, vccd)
    attenuation = {name: transistors[name] for name in STOPBAND}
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
    for name in ("att500k_db", *STOPBAND, "snr_db", "sinad_db", *ALIAS_TONES):
        print(f"{name} = {figures[name]:.4f}")

    # transistors beside the model
    print(f"snr_cs_db = {at_cs['snr_cs_db']:.4f}")
    print(f"snr_err_db = {abs(figures['snr_db'] - at_cs['snr_cs_db']):.4f}")
    errors = {}
    for name, value in attenuation.items():
        stem = name.removesuffix("_db")
        errors[f"{stem}_err_db"] = abs(figures[name] - value)
        print(f"{stem}_ch_db = {value:.4f}")
    for name, value in errors.items():
        print(f"{name} = {value:.4f}")
    print(f"att_err_db = {max(errors.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (trim.RunError, raw.RawError, response.MeasureError, ModelError, OSError) as failure:
        sys.exit(f"model: {failure}")
