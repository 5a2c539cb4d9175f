#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/ch.py  channel trim search, response and noise
# ----------------------------------------------------------------
"""Response and noise at the process's trim code, held at the
corner's own supply and temperature."""
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from meas import noise, raw, response  # noqa: E402


def sweep(work, head, netlist, code, vccd, deck, written, analysis):
    """Frequency and v(out) of one .ac run of the channel at the code."""
    channel = trim.CHANNEL.format(root=trim.ROOT, **trim.bits(code, vccd))
    # KLU for the sweep only: it breaks .noise
    trim.run(work, deck, "\n".join([
        f"* channel response\n{head}\n.include {netlist}", channel,
        ".option klu",
        ".control", "set filetype=binary", analysis, f"write {written} v(out)", ".endc", ".end"]))
    ac = raw.plot(work / written, "AC")
    return ac.scale.real, ac["v(out)"]


# ---- stopband ----------------------------------------------------
# A 1 MS/s converter folds k x 1 MHz +- 20 kHz straight into the band.
STOP_BAND = (480e3, 10.02e6)
STOP_PER_DECADE = 1000
RATE_HZ = 1e6
BAND_HZ = 20e3
IMAGES = range(1, 11)
IMAGE_POINTS = 41


def stopband(work, head, netlist, code, vccd, reference_db):
    """Least attenuation over the stopband and over the converter's image bands, with where each lies."""
    channel = trim.CHANNEL.format(root=trim.ROOT, **trim.bits(code, vccd))
    control = [f"ac dec {STOP_PER_DECADE} {STOP_BAND[0]:g} {STOP_BAND[1]:g}", "write stop.raw v(out)"]
    for image in IMAGES:
        centre = image * RATE_HZ
        control += [f"ac lin {IMAGE_POINTS} {centre - BAND_HZ:g} {centre + BAND_HZ:g}", "write stop.raw v(out)"]
    trim.run(work, "stopband", "\n".join([
        f"* channel stopband\n{head}\n.include {netlist}", channel,
        ".option klu",
        ".control", "set filetype=binary", "set appendwrite", *control, ".endc", ".end"]))
    plots = [plot for plot in raw.read(work / "stop.raw") if plot.name.lower().startswith("ac")]
    if len(plots) != 1 + len(IMAGES):
        raise raw.RawError(f"stop.raw holds {len(plots)} sweeps, {1 + len(IMAGES)} expected")

    wide = plots[0]
    points = int(STOP_PER_DECADE * math.log10(STOP_BAND[1] / STOP_BAND[0]))
    stop_db, stop_hz = response.least_attenuation_db(wide.scale.real, wide["v(out)"], *STOP_BAND, reference_db, points)
    images = []
    for image, plot in zip(IMAGES, plots[1:]):
        centre = image * RATE_HZ
        images.append(response.least_attenuation_db(plot.scale.real, plot["v(out)"], centre - BAND_HZ,
                                                    centre + BAND_HZ, reference_db, IMAGE_POINTS))
    image_db, image_hz = min(images)
    return {"stop_db": stop_db, "stop_mhz": stop_hz / 1e6, "image_db": image_db, "image_mhz": image_hz / 1e6}


# ---- noise shares at out -------------------------------------------
# The first pattern that a device matches names its part; both
# multipliers count together. The drawn multiplier's devices carry the
# extractor's flat names, so the multipliers are one part here; the
# split inside them is in notes/cmult-noise-budget.md, from the schematic.
PARTS = {
    "cmult":     r"xcore\.xcm[12]\.",
    "rf":        r"xcore\.xrf[12]_\d",
    "pole":      r"xcore\.xrp1_\d",
    "ota_buf":   r"xcore\.xbuf\.",
    "adc_drv":   r"xcore\.xdrv\.",
    "bias_tree": r"xcore\.xbias\.",
}
# The holding sampler's fully-on well switches read as NaN in .noise
# (notes/sampler-noise-nan.md); they are the only vectors that may be left out.
DROPPABLE = re.compile(r"^onoise\.m\.xsamp\.")


def parts(plot, low_hz, high_hz):
    """Share and density of each part of the noise at out, after checking what the reader left out."""
    for name in plot.dropped:
        if not DROPPABLE.search(name.lower()):
            raise response.MeasureError(f"noise vector {name} is not finite")
    return noise.parts(plot, PARTS, low_hz, high_hz)


def measure(work, head, netlist, code, vccd):
    freq, out = sweep(work, head, netlist, code, vccd, "response", "ac.raw", "ac dec 40 10 10meg")
    channel = trim.CHANNEL.format(root=trim.ROOT, **trim.bits(code, vccd))
    trim.run(work, "noise", "\n".join([
        f"* channel noise\n{head}\n.include {netlist}", channel,
        ".control", "set filetype=binary", "noise v(out) vin dec 40 10 100k 1", "setplot noise1",
        "write noise.raw all", ".endc", ".end"]))
    spectrum = raw.plot(work / "noise.raw", "Noise Spectral", drop_nonfinite=True)
    shares, _ = parts(spectrum, 10, 100e3)
    return {
        "f3db_khz": response.corner_hz(freq, out, reference_hz=10) / 1e3,
        "gain_db": response.gain_db(freq, out, 10),
        "att500k_db": response.attenuation_db(freq, out, 500e3, 10),
        "att1m_db": response.attenuation_db(freq, out, 1e6, 10),
        "att2m_db": response.attenuation_db(freq, out, 2e6, 10),
        "att5m_db": response.attenuation_db(freq, out, 5e6, 10),
        "vn_uv": noise.integrated_rms(spectrum.scale.real, spectrum["onoise_spectrum"].real, 10, 100e3) * 1e6,
        **stopband(work, head, netlist, code, vccd, response.gain_db(freq, out, 10)),
        **{f"share_{part}_pct": share * 100 for part, share in shares.items()},
    }


def untrimmed_hz(work, head, netlist, vccd):
    """The corner at the trim register's reset code, before the code found at test is written."""
    freq, out = sweep(work, head, netlist, trim.RESET_CODE, vccd, "untrimmed", "untrimmed.raw", "ac dec 40 500 100k")
    return response.corner_hz(freq, out, reference_hz=500)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    base = os.environ["SIGNOFF_HEADER"]
    vccd = float(os.environ["SIGNOFF_VCCD"])

    code, _ = trim.search(work, base, netlist)
    figures = measure(work, trim.header(base), netlist, code, vccd)
    figures["f3db_untrimmed_khz"] = untrimmed_hz(work, trim.header(base), netlist, vccd) / 1e3

    print(f"code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (trim.RunError, raw.RawError, response.MeasureError) as error:
        sys.exit(f"ch: {error}")
