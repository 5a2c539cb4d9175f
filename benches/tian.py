#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/tian.py  phase margins from Tian probe sweeps
# ----------------------------------------------------------------
"""Usage: tian.py RAW LABEL:FORWARD:RETURN:SOURCE ...

For each loop the deck writes two AC plots to RAW, in the order of the
arguments: first with the probe's series source SOURCE (from FORWARD to
RETURN) at 1 V, then with 1 A injected into RETURN. Prints the margin of
each loop as pm_LABEL_deg, its crossover as fc_LABEL_mhz, and the worst
margin as pm_deg."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import loop, raw, response  # noqa: E402


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / argv[1]
    plots = [p for p in raw.read(path) if p.name.lower().startswith("ac")]
    loops = [spec.split(":") for spec in argv[2:]]
    if any(len(spec) != 4 for spec in loops):
        sys.exit("each loop is LABEL:FORWARD:RETURN:SOURCE")
    if len(plots) != 2 * len(loops):
        sys.exit(f"{path} holds {len(plots)} AC plots, {2 * len(loops)} expected")

    worst = None
    for index, (label, forward, back, source) in enumerate(loops):
        voltage_run, current_run = plots[2 * index], plots[2 * index + 1]
        gain = loop.loop_gain(voltage_run[f"v({forward})"], voltage_run[f"v({back})"], -current_run[f"i({source})"])
        margin, crossing = response.phase_margin_deg(voltage_run.scale.real, gain)
        print(f"pm_{label}_deg = {margin:.2f}")
        print(f"fc_{label}_mhz = {crossing / 1e6:.4f}")
        worst = margin if worst is None else min(worst, margin)
    print(f"pm_deg = {worst:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (raw.RawError, response.MeasureError) as error:
        sys.exit(f"tian: {error}")
