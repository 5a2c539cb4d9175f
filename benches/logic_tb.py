#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/logic_tb.py  Icarus run of the trim register's testbench
# ----------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "logic_tb.sv", ROOT / "rtl" / "trim_reg.sv"]
FIGURES = ("failures", "unknown_outputs")
END = "end of logic_tb"


def fail(message):
    print(f"logic_tb: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    result = subprocess.run(command, cwd=log.parent, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_tb")
    work.mkdir(parents=True, exist_ok=True)

    # ---- tools --------------------------------------------------------
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        fail(f"missing tool: {', '.join(missing)}")

    # ---- compile and run ----------------------------------------------
    image = work / "logic_tb.vvp"
    image.unlink(missing_ok=True)
    run([tools["iverilog"], "-g2012", "-Wall", "-Wno-timescale", "-s", "logic_tb", "-o", str(image),
         *map(str, SOURCES)], work / "iverilog.log")
    output = run([tools["vvp"], "-n", str(image)], work / "vvp.log")

    # ---- figures ------------------------------------------------------
    # The figures count only if the testbench reached its last line, so
    # a run cut short prints none.
    lines = output.splitlines()
    if END not in lines:
        sys.stderr.write(output)
        fail("the simulation did not reach its end")
    values = {}
    for name in FIGURES:
        found = [line for line in lines if re.fullmatch(rf"{name} = \d+", line)]
        if len(found) != 1:
            fail(f"{len(found)} lines of '{name} = N', one expected")
        values[name] = int(found[0].split("=")[1])

    for line in lines:
        if not line.startswith(FIGURES) and line != END:
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
