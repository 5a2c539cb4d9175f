#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/model_records.py  long model records outside CI
# ----------------------------------------------------------------
"""Usage: model_records.py RUN_FOLDER TABLE

Reads the model that one run of the model bench built (its
model_channel.pickle) and writes a table of long records: a long
spectrum of the full-scale tone and of the aliasing tones, and a
code-density run of an overdriven sine."""
import importlib.util
import pickle
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import ModelError, channel, record  # noqa: E402

# the bench script shares its name with the model package
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

LONG = 2 ** 18
DENSITY = 2 ** 20
DENSITY_CYCLES = 1021
OVERDRIVE = 0.52
SEED = 20241


def code_density(built, freq):
    """DNL and INL in LSB from the histogram of an overdriven sine, ends dropped."""
    rng = np.random.default_rng(SEED)
    hz = DENSITY_CYCLES * record.RATE / DENSITY
    _, at_cs = channel.response(built, np.array([hz]))
    volts = bench.MIDDLE + record.tone(hz, OVERDRIVE / abs(at_cs[0]), at_cs[0], DENSITY)
    bins, folded = record.folded_density(freq, channel.sampled_noise(built, freq), DENSITY)
    volts += record.noise_record(bins, folded, DENSITY, rng)
    volts += rng.standard_normal(DENSITY) * channel.ktc_rms(built)
    step = (record.HIGH - record.LOW) / 2 ** record.BITS
    codes = np.round((record.quantise(volts) - record.LOW) / step - 0.5).astype(int)
    hits = np.bincount(codes, minlength=2 ** record.BITS).astype(float)

    # a sine's code density: P(code) = (asin(upper) - asin(lower)) / pi
    edges = (record.LOW + np.arange(2 ** record.BITS + 1) * step - bench.MIDDLE) / OVERDRIVE
    expected = np.diff(np.arcsin(np.clip(edges, -1, 1))) / np.pi * DENSITY
    inner = slice(1, 2 ** record.BITS - 1)
    if np.any(expected[inner] <= 0):
        raise ModelError("overdrive does not reach every code")
    dnl = hits[inner] / expected[inner] - 1
    inl = np.cumsum(dnl)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    folder, table = Path(argv[1]), Path(argv[2])
    with open(folder / "model_channel.pickle", "rb") as handle:
        saved = pickle.load(handle)
    built, freq = saved["channel"], saved["freq"]

    short = bench.records(built, freq)
    long = bench.records(built, freq, count=LONG)
    dnl, inl = code_density(built, freq)

    rows = [("snr_db", "SNR, full-scale 1.34 kHz tone", "dB")]
    rows += [(name, f"alias of a 0.5 V tone near {multiple} MHz", "dBFS")
             for name, multiple in bench.ALIAS_TONES.items()]
    lines = ["| Figure | Record | " + f"{bench.COUNT} samples | {LONG} samples |", "|---|---|---|---|"]
    for name, words, unit in rows:
        lines.append(f"| {name} | {words} ({unit}) | {short[name]:.2f} | {long[name]:.2f} |")
    lines.append(f"| dnl_lsb | code density, {DENSITY} samples, worst DNL | | {dnl:.3f} |")
    lines.append(f"| inl_lsb | code density, {DENSITY} samples, worst INL | | {inl:.3f} |")
    table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ModelError as failure:
        sys.exit(f"model_records: {failure}")
