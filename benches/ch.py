#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/ch.py  channel trim search, response and noise
# ----------------------------------------------------------------
"""The trim code is chosen at 27 C and 3.3 V for the corner's process,
nearest a 20 kHz corner, then held at the corner's own supply and
temperature for the .ac and .noise runs."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import noise, raw, response  # noqa: E402

TARGET_HZ = 20e3
CODES = range(16)

CHANNEL = """
* ---- channel and its loads --------------------------------------
.include {root}/cells/cmult.sp
.include {root}/cells/ormcap.sp
vdd   vdda 0 {{vdd}}
vin   src 0 dc 1.7 ac 1
rsrc  src in 200
vvcm  vcmsrc 0 1.7
rvcm  vcmsrc vcm 10
iref  vdda iref 10u
vt3   t3 0 {t3}
vt2   t2 0 {t2}
vt1   t1 0 {t1}
vt0   t0 0 {t0}
rt3   t3 trim3 1k
rt2   t2 trim2 1k
rt1   t1 trim1 1k
rt0   t0 trim0 1k
xdut  in out vcm iref trim3 trim2 trim1 trim0 vdda 0 ormcap
* the sampler holds, so no closed switch adds its noise at out
vsamp sampsrc 0 0
rsamp sampsrc samp 50
xsamp out cs samp vdda 0 sampler
"""


def bits(code, high):
    return {f"t{b}": (high if code >> b & 1 else 0.0) for b in range(4)}


def header(path, temp=None, vdd=None, vccd=None):
    text = Path(path).read_text()
    if temp is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    if vdd is not None:
        text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
    if vccd is not None:
        text = re.sub(r"(?m)^\.param vccd=.*$", f".param vccd={vccd}", text)
    return text


def run(work, name, text):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    log = work / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"{name}: ngspice exited {result.returncode}, see {log}")
    for line in log.read_text().splitlines():
        if re.search(r"\berror\b", line, re.I) and "errors" not in line.lower():
            sys.exit(f"{name}: {line.strip()} (see {log})")


def trim_search(work, head, netlist, vccd):
    lines = [f"* trim search\n{head}\n.include {netlist}", CHANNEL.format(root=ROOT, **bits(0, 0.0))]
    lines.append(".control\nset filetype=binary\nset appendwrite")
    for code in CODES:
        for name, value in bits(code, vccd).items():
            lines.append(f"alter v{name} dc={value}")
        lines.append("ac dec 50 100 200k\nwrite trim.raw v(out)")
    lines.append(".endc\n.end\n")
    (work / "trim.raw").unlink(missing_ok=True)
    run(work, "trim", "\n".join(lines))

    plots = raw.read(work / "trim.raw")
    if len(plots) != len(CODES):
        sys.exit(f"trim search wrote {len(plots)} of {len(CODES)} sweeps")
    corners = [response.corner_hz(p.scale.real, p["v(out)"]) for p in plots]
    code = min(CODES, key=lambda c: abs(corners[c] - TARGET_HZ))
    return code, corners


def measure(work, head, netlist, code, vccd):
    text = "\n".join([
        f"* channel response and noise\n{head}\n.include {netlist}",
        CHANNEL.format(root=ROOT, **bits(code, vccd)),
        ".control",
        "set filetype=binary",
        "ac dec 40 10 10meg",
        "write ac.raw v(out)",
        "noise v(out) vin dec 40 10 100k",
        "setplot noise1",
        "write noise.raw onoise_spectrum",
        ".endc",
        ".end",
    ])
    run(work, "measure", text)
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


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    base = os.environ["SIGNOFF_HEADER"]
    vccd = float(os.environ["SIGNOFF_VCCD"])

    code, corners = trim_search(work, header(base, temp=27, vdd=3.3, vccd=1.8), netlist, 1.8)
    figures = measure(work, header(base), netlist, code, vccd)

    (work / "trim_corners.txt").write_text("".join(f"{c} {f / 1e3:.3f}\n" for c, f in enumerate(corners)))
    print(f"code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, response.MeasureError) as error:
        sys.exit(f"ch: {error}")
