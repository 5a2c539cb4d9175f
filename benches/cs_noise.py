#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/cs_noise.py  channel noise on the sampling capacitor
# ----------------------------------------------------------------
"""Noise on the sampling capacitor while the sampler tracks, from a
.noise run of the whole channel at the process's trim code.

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so the
closed transmission gate is replaced by kit poly resistors of its
on-resistance, measured in the same run at the channel's own bias, and
the sampling capacitor is the four MIM units of cells/sampler.sp. The
clock buffer and well switches only hold the gate and its wells, so
they go with it: their fully-on NMOS at Vds = 0 read as NaN in .noise
(notes/sampler-noise-nan.md).

ngspice has no periodic noise analysis, so vn_cs_uv and snr_cs_db are
estimates from .noise of the tracking phase, integrated over the whole
sweep, with the 12-bit quantiser added as LSB^2/12."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import trim  # noqa: E402
from meas import noise, raw, response  # noqa: E402

# ---- sweep and converter ---------------------------------------
SWEEP = "dec 40 10 10g"
AMPLITUDE = 0.5
LSB = 1.0 / 2 ** 12
PROBE_CURRENT = 10e-6

# ---- on-resistance stand-in --------------------------------------
CAL_LENGTHS = (5.0, 20.0)
CAL_CURRENT = 100e-6
SHORTEST = 2.0

# ---- contributors --------------------------------------------------
GROUPS = {
    "cmult":   r"xcore\.xcm[12]\.",
    "ota_buf": r"xcore\.xbuf\.",
    "adc_drv": r"xcore\.xdrv\.",
    "rf":      r"xcore\.xrf[12]_\d",
    "gate":    r"^r\.xron\d",
}

TRACKING = "vsamp sampsrc 0 {vdd}\nrsamp sampsrc samp 50"


def channel_without_sampler(code, vccd):
    """trim.CHANNEL at the code with its holding sampler taken out."""
    text = trim.CHANNEL.format(root=trim.ROOT, **trim.bits(code, vccd))
    kept, dropped = [], 0
    for line in text.splitlines():
        if re.match(r"(?i)^(vsamp|rsamp|xsamp)\s", line) or line.startswith("* the sampler holds"):
            dropped += 1
            continue
        kept.append(line)
    if dropped != 4:
        raise trim.RunError(f"channel deck: {dropped} sampler lines found, 4 expected")
    return "\n".join(kept)


def on_resistance(work, head, netlist, code, vccd):
    """On-resistance of the closed gate at the channel's bias, and the unit length that gives it."""
    deck = [f"* sampler on-resistance\n{head}\n.include {netlist}", channel_without_sampler(code, vccd),
            TRACKING, "xsamp out cs samp vdda 0 sampler", "iprobe 0 cs dc 0"]

    # calibration units, one a length
    for index, length in enumerate(CAL_LENGTHS):
        deck += [f"xcal{index} cal{index} 0 0 sky130_fd_pr__res_high_po w={blocks.GATE_WIDTH} l={length}",
                 f"ical{index} 0 cal{index} dc {CAL_CURRENT}"]

    deck += [".control", "set filetype=binary",
             f"dc iprobe {-PROBE_CURRENT} {PROBE_CURRENT} {2 * PROBE_CURRENT}",
             "write ron.raw v(out) v(cs) v(cal0) v(cal1)", ".endc", ".end", ""]
    (work / "ron.raw").unlink(missing_ok=True)
    trim.run(work, "ron", "\n".join(deck))

    sweep = blocks.plots(work / "ron.raw", 1)[0]
    drop = sweep["v(cs)"].real - sweep["v(out)"].real
    if len(drop) != 2:
        raise trim.RunError(f"ron.raw holds {len(drop)} points, 2 expected")
    ron = (drop[1] - drop[0]) / (2 * PROBE_CURRENT)
    units = [sweep[f"v(cal{i})"].real[0] / CAL_CURRENT for i in range(len(CAL_LENGTHS))]

    # a unit's resistance is linear in its length: heads plus body
    slope = (units[1] - units[0]) / (CAL_LENGTHS[1] - CAL_LENGTHS[0])
    if not (np.isfinite(ron) and ron > 0 and np.isfinite(slope) and slope > 0):
        raise trim.RunError(f"on-resistance {ron} Ohm or unit slope {slope} Ohm/um not read")
    length = CAL_LENGTHS[0] + (blocks.GATE_UNITS * ron - units[0]) / slope
    if length < SHORTEST:
        raise trim.RunError(f"unit length {length:.3f} um for {ron:.1f} Ohm is below {SHORTEST} um")
    return ron, length


def shares(plot):
    """Part of the power at cs, over the whole sweep, of each group of devices."""
    freq = plot.scale.real
    found, _ = noise.parts(plot, GROUPS, freq[0], freq[-1])
    return {group: found[group] for group in GROUPS}


def measure(work, head, netlist, code, vccd):
    """Density at cs while tracking, its rms over the whole sweep and the SNR of a full-scale sine."""
    ron, length = on_resistance(work, head, netlist, code, vccd)
    deck = [f"* channel noise at cs\n{head}\n.include {netlist}", channel_without_sampler(code, vccd),
            *blocks.gate_standin(length, "out", "cs"),
            ".control", "set filetype=binary", f"noise v(cs) vin {SWEEP} 1", "setplot noise1",
            "write cs_noise.raw all", ".endc", ".end", ""]
    (work / "cs_noise.raw").unlink(missing_ok=True)
    trim.run(work, "cs_noise", "\n".join(deck))

    plot = raw.plot(work / "cs_noise.raw", "Noise Spectral")
    freq = plot.scale.real
    density = plot["onoise_spectrum"].real
    rms = noise.sweep_rms(freq, density)
    signal = AMPLITUDE ** 2 / 2
    figures = {
        "ron_ohm": ron,
        "gate_length_um": length,
        "vn_cs_uv": rms * 1e6,
        "snr_cs_db": 10 * np.log10(signal / (rms ** 2 + LSB ** 2 / 12)),
    }
    figures.update({f"share_{group}_pct": part * 100 for group, part in shares(plot).items()})
    return figures, freq, density


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    base = os.environ["SIGNOFF_HEADER"]
    vccd = float(os.environ["SIGNOFF_VCCD"])

    code, _ = trim.search(work, base, netlist)
    figures, _, _ = measure(work, trim.header(base), netlist, code, vccd)

    print(f"code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (trim.RunError, raw.RawError, response.MeasureError) as error:
        sys.exit(f"ch_cs_noise: {error}")
