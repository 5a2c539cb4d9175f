# ----------------------------------------------------------------
# benches/trim.py  trim search and ngspice runs of the channel
# ----------------------------------------------------------------
"""The trim code is chosen at 27 C and 3.3 V for the corner's process,
nearest a 20 kHz corner, then held at the corner's own supply and
temperature. Every bench whose figure depends on the code calls
search() in its own run folder."""
import re
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import raw, response  # noqa: E402

TARGET_HZ = 20e3
CODES = range(16)
RESET_CODE = 5
SEARCH_TEMP = 27
SEARCH_VDD = 3.3
SEARCH_VCCD = 1.8

CHANNEL = """
* ---- channel and its loads --------------------------------------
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


class RunError(RuntimeError):
    pass


def bits(code, high):
    return {f"t{b}": (high if code >> b & 1 else 0.0) for b in range(4)}


def header(path, temp=None, vdd=None, vccd=None):
    """signoff's corner header, with temperature and supplies replaced where given."""
    text = Path(path).read_text()
    for key, value, pattern in (("temp", temp, r"(?m)^\.temp .*$"),
                                ("vdd", vdd, r"(?m)^\.param vdd=.*$"),
                                ("vccd", vccd, r"(?m)^\.param vccd=.*$")):
        if value is None:
            continue
        line = f".temp {value}" if key == "temp" else f".param {key}={value}"
        text, count = re.subn(pattern, line, text)
        if count != 1:
            raise RunError(f"header {path} has {count} lines for {key}")
    return text


def run(work, name, text):
    """Write and run one deck in batch mode; the log is returned, and any error raises."""
    deck = Path(work) / f"{name}.sp"
    deck.write_text(text)
    log = Path(work) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exited {result.returncode}, see {log}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.I) and "errors" not in line.lower():
            raise RunError(f"{name}: {line.strip()} (see {log})")
    return output


def search(work, base_header, netlist):
    """The code nearest TARGET_HZ at 27 C and 3.3 V of this process, and the corner of every code.

    A code whose corner lies beyond 45 kHz, the end of its sweep, is
    not chosen."""
    head = header(base_header, temp=SEARCH_TEMP, vdd=SEARCH_VDD, vccd=SEARCH_VCCD)
    lines = [f"* trim search\n{head}\n.include {netlist}", CHANNEL.format(root=ROOT, **bits(0, 0.0))]
    lines.append(".option klu\n.control\nset filetype=binary\nset appendwrite")
    for code in CODES:
        for name, value in bits(code, SEARCH_VCCD).items():
            lines.append(f"alter v{name} dc={value}")
        lines.append("ac dec 40 500 45k\nwrite trim.raw v(out)")
    lines.append(".endc\n.end\n")
    (Path(work) / "trim.raw").unlink(missing_ok=True)
    run(work, "trim", "\n".join(lines))

    plots = raw.read(Path(work) / "trim.raw")
    if len(plots) != len(CODES):
        raise RunError(f"trim search wrote {len(plots)} of {len(CODES)} sweeps")
    corners = []
    for plot in plots:
        try:
            corners.append(response.corner_hz(plot.scale.real, plot["v(out)"], reference_hz=500))
        except response.MeasureError:
            corners.append(None)
    found = [code for code in CODES if corners[code] is not None]
    if not found:
        raise RunError("no code has its corner below 45 kHz")
    code = min(found, key=lambda c: abs(corners[c] - TARGET_HZ))
    (Path(work) / "trim_corners.txt").write_text(
        "".join(f"{c} {'outside' if f is None else f'{f / 1e3:.3f}'}\n" for c, f in enumerate(corners)))
    return code, corners
