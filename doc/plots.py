#!/usr/bin/env python3
# ----------------------------------------------------------------
# doc/plots.py  datasheet curves from a sign-off run
# ----------------------------------------------------------------
"""Usage: plots.py RUN_FOLDER RUN_NAME

RUN_FOLDER is the build/signoff/ormcap folder of a `signoff run`
(or a copy of it). The PNGs in doc/ are written by this script, and
each names RUN_NAME in its title."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import ch  # noqa: E402
from meas import raw  # noqa: E402
from meas.noise import integrated_rms  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
STYLE = {"tt": "k-", "ss_cold": "b--", "ss_hot": "b-", "ff_cold": "r--", "ff_hot": "r-"}
SIZE = (6.0, 3.6)
DPI = 90

# ch_tran's record: one cycle of 1 kHz, 1000 samples from 100 us
SETTLE = 100e-6
PERIOD = 1e-6
HOLD_MIDDLE = 750e-9
COUNT = 1000


def bench_file(run, bench, corner, name):
    path = run / "spec" / bench / corner / name
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    return path


def code_of(run, bench, corner):
    for line in bench_file(run, bench, corner, "command.log").read_text().splitlines():
        if line.startswith("code = "):
            return int(line.split("=")[1])
    raise SystemExit(f"plots: no code in {bench}/{corner}/command.log")


def finish(figure, axis, name, title, xlabel, ylabel, legend=True):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    if legend:
        axis.legend(fontsize=7)
    save(figure, name)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    plt.close(figure)


# ---- response over the corners -----------------------------------
def response(run, title):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        ac = raw.plot(bench_file(run, "ch", corner, "ac.raw"), "AC")
        freq, out = ac.scale.real, np.abs(ac["v(out)"])
        axis.semilogx(freq, 20 * np.log10(out), STYLE[corner],
                      label=f"{corner}, code {code_of(run, 'ch', corner)}")
    axis.axvline(20e3, color="grey", linewidth=0.6)
    axis.axvline(500e3, color="grey", linewidth=0.6)
    axis.set_xlim(100, 10e6)
    axis.set_ylim(-100, 5)
    finish(figure, axis, "response.png", f"Response at the trimmed code, extracted multiplier ({title})",
           "frequency (Hz)", "gain (dB)")


# ---- stopband and the converter's image bands ---------------------
def stopband(run, title):
    figure, axis = plt.subplots(figsize=SIZE)
    for image in range(1, 11):
        axis.axvspan(image * 1e6 - 20e3, image * 1e6 + 20e3, color="0.85", linewidth=0)
    for corner in CORNERS:
        ac = raw.plot(bench_file(run, "ch", corner, "ac.raw"), "AC")
        dense = raw.read(bench_file(run, "ch", corner, "stop.raw"))[0]
        reference = np.abs(ac["v(out)"][0])
        low = (ac.scale.real >= 10e3) & (ac.scale.real < dense.scale.real[0])
        freq = np.concatenate([ac.scale.real[low], dense.scale.real])
        out = np.concatenate([np.abs(ac["v(out)"][low]), np.abs(dense["v(out)"])])
        axis.semilogx(freq, 20 * np.log10(reference / out), STYLE[corner],
                      label=f"{corner}, code {code_of(run, 'ch', corner)}")
    axis.axhline(40, color="grey", linewidth=0.8)
    axis.set_xlim(10e3, 10.02e6)
    axis.set_ylim(-5, 120)
    finish(figure, axis, "stopband.png",
           f"Attenuation, image bands of 1 MS/s shaded, extracted multiplier ({title})",
           "frequency (Hz)", "attenuation (dB)")


# ---- output noise density -----------------------------------------
# Left: the total at every corner. Right: each part's density at the
# corner of the most noise in band, as ch groups them.
PART_LABELS = {"cmult": "both multipliers", "rf": "RF sections", "pole": "pole before ota_buf",
               "ota_buf": "ota_buf", "adc_drv": "adc_drv", "bias_tree": "bias_tree"}


def noise(run, title):
    figure, (total, split) = plt.subplots(1, 2, figsize=(2 * SIZE[0], SIZE[1]), sharey=True)
    plots = {corner: raw.plot(bench_file(run, "ch", corner, "noise.raw"), "Noise Spectral", drop_nonfinite=True)
             for corner in CORNERS}
    rms = {}
    for corner, plot in plots.items():
        freq = plot.scale.real
        total.loglog(freq, plot["onoise_spectrum"].real * 1e9, STYLE[corner], label=corner)
        rms[corner] = integrated_rms(freq, plot["onoise_spectrum"].real, 10, 100e3)
    worst = max(rms, key=rms.get)
    _, density = ch.parts(plots[worst], 10, 100e3)
    freq = plots[worst].scale.real
    split.loglog(freq, plots[worst]["onoise_spectrum"].real * 1e9, "k-", label="total")
    for part, label in PART_LABELS.items():
        split.loglog(freq, density[part] * 1e9, label=label)
    split.set_title(f"each part at {worst}", fontsize=9)
    split.set_xlabel("frequency (Hz)")
    split.grid(True, which="both", linewidth=0.3)
    split.legend(fontsize=7)
    finish(figure, total, "noise.png", f"Output noise density, extracted multiplier ({title})",
           "frequency (Hz)", "noise at out (nV/rtHz)")


# ---- sampled 1 kHz record -----------------------------------------
def spectrum(run, title):
    tran = raw.plot(bench_file(run, "ch_tran", "tt", "ch_tran.raw"), "Transient")
    time = tran.scale.real
    instants = SETTLE + np.arange(COUNT) * PERIOD + HOLD_MIDDLE
    if instants[-1] > time[-1]:
        raise SystemExit("plots: ch_tran's record ends before its last sample")
    record = np.interp(instants, time, tran["v(cs)"].real)
    bins = np.abs(np.fft.rfft(record - record.mean())) / (COUNT / 2)
    level = 20 * np.log10(np.maximum(bins, 1e-12) / bins[1])
    figure, axis = plt.subplots(figsize=SIZE)
    shown = np.arange(1, 51)
    axis.vlines(shown, -160, level[shown], colors="k", linewidth=1.2)
    axis.set_xlim(0, 50)
    axis.set_ylim(-160, 5)
    finish(figure, axis, "spectrum.png", f"1 kHz, 800 mVpp sampled at 1 MS/s on cs, tt ({title})",
           "frequency (kHz)", "level (dBc)", legend=False)


# ---- driver settling on the sampling capacitor ----------------------
def settling(run, title):
    tran = raw.plot(bench_file(run, "drv_settle", "tt", "drv_settle.raw"), "Transient")
    time = tran.scale.real
    samp = tran["v(samp)"].real
    closed = np.nonzero(samp >= samp.max() / 2)[0]
    if len(closed) == 0:
        raise SystemExit("plots: samp never closes the switch in drv_settle")
    start = time[closed[0]]
    figure, axis = plt.subplots(figsize=SIZE)
    after = time >= start
    for name, style, label in (("v(csu)", "b-", "rising"), ("v(csd)", "r-", "falling")):
        cs = tran[name].real
        axis.semilogy((time[after] - start) * 1e9, np.abs(cs[after] - cs[-1]) * 1e3, style, label=label)
    axis.axhline(0.2, color="grey", linewidth=0.8)
    axis.set_xlim(0, 300)
    axis.set_ylim(1e-3, 2e3)
    finish(figure, axis, "settling.png", f"1 V steps on the 5 pF sampling capacitor, tt ({title})",
           "time after the switch closes (ns)", "|cs - final value| (mV)")


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    run, title = Path(argv[1]), f"run {argv[2]}"
    for draw in (response, stopband, noise, spectrum, settling):
        draw(run, title)


if __name__ == "__main__":
    main(sys.argv)
