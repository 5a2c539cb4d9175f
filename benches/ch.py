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


def measure(work, head, netlist, code, vccd):
    channel = trim.CHANNEL.format(root=trim.ROOT, **trim.bits(code, vccd))
    # KLU for the sweep only: it breaks .noise
    trim.run(work, "response", "\n".join([
        f"* channel response\n{head}\n.include {netlist}", channel,
        ".option klu",
        ".control", "set filetype=binary", "ac dec 40 10 10meg", "write ac.raw v(out)", ".endc", ".end"]))
    trim.run(work, "noise", "\n".join([
        f"* channel noise\n{head}\n.include {netlist}", channel,
        ".control", "set filetype=binary", "noise v(out) vin dec 40 10 100k", "setplot noise1",
        "write noise.raw onoise_spectrum", ".endc", ".end"]))
    ac = raw.plot(work / "ac.raw", "AC")
    spectrum = raw.plot(work / "noise.raw", "Noise Spectral")
    freq, out = ac.scale.real, ac["v(out)"]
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
    channel = trim.CHANNEL.format(root=trim.ROOT, **trim.bits(trim.RESET_CODE, vccd))
    trim.run(work, "untrimmed", "\n".join([
        f"* channel response at the reset code\n{head}\n.include {netlist}", channel,
        ".option klu",
        ".control", "set filetype=binary", "ac dec 40 500 100k", "write untrimmed.raw v(out)", ".endc", ".end"]))
    ac = raw.plot(work / "untrimmed.raw", "AC")
    return response.corner_hz(ac.scale.real, ac["v(out)"], reference_hz=500)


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
