#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/trim_cosim.py  Icarus image of the trim register for d_cosim
# ----------------------------------------------------------------
"""Usage: trim_cosim.py COMMAND ...

Compiles the trim register into trim_cosim.vvp in the run folder, where
a deck's d_cosim model finds it, then runs COMMAND."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "trim_cosim.sv", ROOT / "rtl" / "trim_reg.sv"]
IMAGE = "trim_cosim.vvp"


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    work = Path(os.environ["SIGNOFF_DIR"])

    # Icarus given no image hangs ngspice, so a failed compile stops here.
    compiler = shutil.which("iverilog")
    if compiler is None:
        sys.exit("trim_cosim: missing tool: iverilog")
    (work / IMAGE).unlink(missing_ok=True)
    result = subprocess.run([compiler, "-g2012", "-Wall", "-Wno-timescale", "-s", "trim_cosim",
                             "-o", str(work / IMAGE), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not (work / IMAGE).is_file():
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"trim_cosim: iverilog exited {result.returncode}")

    sys.exit(subprocess.run(argv[1:], cwd=ROOT).returncode)


if __name__ == "__main__":
    main(sys.argv)
