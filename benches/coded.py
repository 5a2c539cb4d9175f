#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/coded.py  deck run at the process's trim code
# ----------------------------------------------------------------
"""Usage: coded.py DECK [POST ...]

Runs the trim search, sets the deck's '.param code=' line to the code
found, runs the deck at the corner and prints the figures that it
echoes, then runs POST in the same folder."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from meas import raw, response  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")


def defined(netlist):
    """Names of the subcircuits that signoff's netlist already holds."""
    text = Path(netlist).read_text()
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def coded_deck(path, code, head, netlist):
    lines = Path(path).read_text().splitlines()
    title, body = lines[0], lines[1:]
    cells = defined(netlist)
    found = 0
    for index, line in enumerate(body):
        if re.match(r"(?i)^\.param\s+code\s*=", line):
            body[index] = f".param code={code}"
            found += 1
        # a cell that signoff supplies (drawn and extracted, or schematic) is not read twice
        own = re.match(r"(?i)^\.include\s+cells/(\w+)\.sp\s*$", line)
        if own and own.group(1).lower() in cells:
            body[index] = f"* {line.strip()} supplied by signoff"
            continue
        body[index] = re.sub(r"(?i)^\.include\s+(cells|benches)/", rf".include {ROOT}/\1/", body[index])
    if found != 1:
        raise trim.RunError(f"{path} has {found} '.param code=' lines, one expected")
    return "\n".join([title, head, f".include {netlist}", *body, ""])


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    deck = Path(argv[1])
    work = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    base = os.environ["SIGNOFF_HEADER"]

    code, _ = trim.search(work, base, netlist)
    output = trim.run(work, deck.stem, coded_deck(deck, code, trim.header(base), netlist))
    print(f"code = {code}")
    for line in output.splitlines():
        if FIGURE.match(line):
            print(line.strip())

    if len(argv) > 2:
        result = subprocess.run(argv[2:], cwd=ROOT)
        if result.returncode != 0:
            sys.exit(f"{deck.stem}: {' '.join(argv[2:])} exited {result.returncode}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (trim.RunError, raw.RawError, response.MeasureError) as error:
        sys.exit(f"coded: {error}")
