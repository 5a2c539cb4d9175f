#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/cmult_kick.py  ringing of n after the current kick
# ----------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import raw, response  # noqa: E402

KICK = 2e-6
END = 12e-6


def main():
    run = raw.plot(Path(os.environ["SIGNOFF_DIR"]) / "kick.raw", "Transient")
    time, node = run.scale.real, run["v(n)"].real
    rest = node[(time > KICK / 2) & (time < KICK)].mean()
    after = time >= KICK
    deviation = node[after] - rest
    excursion = deviation.max()
    if excursion <= 0:
        sys.exit("cmult_kick: the kick did not move n")

    # the rest value is left from above, so each sign change is a rebound
    signs = np.sign(deviation[deviation != 0])
    crossings = int(np.count_nonzero(signs[1:] != signs[:-1]))
    rebound = max(0.0, -deviation.min()) / excursion

    print(f"excursion_mv = {excursion * 1e3:.3f}")
    print(f"rebound_pct = {rebound * 100:.2f}")
    print(f"crossings = {crossings}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, response.MeasureError) as error:
        sys.exit(f"cmult_kick: {error}")
