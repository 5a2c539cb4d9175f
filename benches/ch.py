#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/ch.py  channel trim search, response and noise
# ----------------------------------------------------------------
"""Response and noise at the process's trim code, held at the
corner's own supply and temperature."""
import os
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


def measure(work, head, netlist, code, vccd):
    freq, out = sweep(work, head, netlist, code, vccd, "response", "ac.raw", "ac dec 40 10 10meg")
    channel = trim.CHANNEL.format(root=trim.ROOT, **trim.bits(code, vccd))
    trim.run(work, "noise", "\n".join([
        f"* channel noise\n{head}\n.include {netlist}", channel,
        ".control", "set filetype=binary", "noise v(out) vin dec 40 10 100k", "setplot noise1",
        "write noise.raw onoise_spectrum", ".endc", ".end"]))
    spectrum = raw.plot(work / "noise.raw", "Noise Spectral")
    return {
        "f3db_khz": response.corner_hz(freq, out, reference_hz=10) / 1e3,
        "gain_db": response.gain_db(freq, out, 10),
        "att500k_db": response.attenuation_db(freq, out, 500e3, 10),
        "att1m_db": response.attenuation_db(freq, out, 1e6, 10),
        "att5m_db": response.attenuation_db(freq, out, 5e6, 10),
        "vn_uv": noise.integrated_rms(spectrum.scale.real, spectrum["onoise_spectrum"].real, 10, 100e3) * 1e6,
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
