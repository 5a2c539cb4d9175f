#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/crossings.py  block benches at the crossings of the ranges
# ----------------------------------------------------------------
"""Usage: crossings.py OUTPUT [WORKERS]

Runs each block's shortest bench at every corner of
benches/crossings.toml, one signoff sim a run folder, and writes the
figures and every missed row to OUTPUT as a Markdown table."""
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
BENCHES = ["ch", "cmult_loop", "vcii_loop", "ota_loop", "drv_loop", "drv_settle", "samp_ron", "bias_check"]
SHOWN = {
    "ch": ["code", "f3db_khz", "gain_db", "att500k_db", "att5m_db", "stop_db", "image_db", "vn_uv"],
    "cmult_loop": ["pm_deg"],
    "vcii_loop": ["pm_deg"],
    "ota_loop": ["pm_deg"],
    "drv_loop": ["pm_deg"],
    "drv_settle": ["settle_ns", "hold_err_mv"],
    "samp_ron": None,
    "bias_check": None,
}


def corners():
    with open(ROOT / CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def simulate(job):
    bench, corner = job
    out = ROOT / "build" / "crossings" / f"{bench}.{corner}"
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    figures = {}
    if lines and ": " in lines[0] and result.returncode == 0:
        for pair in lines[0].split(": ", 1)[1].split(", "):
            name, _, value = pair.partition("=")
            figures[name.strip()] = value.strip()
    missed = [line for line in lines if re.match(r"row \S+, missed", line)]
    failed = result.returncode != 0 or not figures
    return bench, corner, figures, missed, (result.stdout + result.stderr).strip().splitlines()[-1:] if failed else []


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    workers = int(argv[2]) if len(argv) > 2 else 2
    jobs = [(bench, corner) for corner in corners() for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(simulate, jobs))

    rows = ["| Corner | Bench | Figures | Missed rows |", "|---|---|---|---|"]
    failures = 0
    for bench, corner, figures, missed, error in results:
        keys = SHOWN[bench] or sorted(figures)
        shown = ", ".join(f"{key} {figures[key]}" for key in keys if key in figures)
        if error:
            shown = "run failed: " + " ".join(error)
            failures += 1
        note = "; ".join(re.sub(r"^row (\S+), missed[^:]*: ", r"\1 ", line) for line in missed)
        failures += bool(missed)
        rows.append(f"| {corner} | {bench} | {shown} | {note} |")
    Path(argv[1]).write_text("\n".join(rows) + "\n")
    print(f"{len(results)} runs, {failures} with a failure or a missed row; table in {argv[1]}")


if __name__ == "__main__":
    main(sys.argv)
