#!/usr/bin/env python3
# ----------------------------------------------------------------
# benches/logic_flow.py  trim register through the stock OpenROAD flow
# ----------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "rtl" / "flow" / "config.mk"
DESIGN = "sky130hd/trim_reg/base"
TOOLS = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")

# Every count that the flow reports as a violation after routing.
ROUTE_COUNTS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)
FINISH_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
)


def fail(message):
    print(f"logic_flow: {message}", file=sys.stderr)
    sys.exit(1)


def metrics(path, names):
    if not path.is_file():
        fail(f"no report {path}")
    data = json.loads(path.read_text())
    missing = [name for name in names if name not in data]
    if missing:
        fail(f"{path.name} lacks {', '.join(missing)}")
    return {name: data[name] for name in names}


def corner_slack(path):
    """Worst setup and hold slack of each corner, derated, from the
    report that rtl/flow/corner_slack.tcl writes."""
    if not path.is_file():
        fail(f"no report {path}")
    slack = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+)\s+(setup|hold)\s+([-+]?\d+\.\d+)", line.strip())
        if not match:
            fail(f"unread line in {path.name}: {line!r}")
        slack[match.group(1), match.group(2)] = float(match.group(3))
    expected = {(corner, check) for corner in CORNERS for check in ("setup", "hold")}
    if set(slack) != expected:
        fail(f"{path.name} holds {sorted(slack)}, expected {sorted(expected)}")
    return slack


def main():
    # ---- tools and kit ------------------------------------------------
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        fail(f"missing tool: {', '.join(missing)}")
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        fail(f"no ORFS Makefile under FLOW_HOME ({flow_home})")
    if not Path(os.environ.get("PDK_ROOT", ""), "sky130A").is_dir():
        fail("no sky130A under PDK_ROOT")

    # ---- flow ---------------------------------------------------------
    # The work folder is emptied first, so a report left from an earlier
    # run can never stand in for this one.
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "logic_flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    start = time.monotonic()
    with log.open("w") as stream:
        result = subprocess.run(
            ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
             f"WORK_HOME={work}"],
            cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        sys.stderr.write("".join(log.read_text().splitlines(keepends=True)[-40:]))
        fail(f"the flow stopped with exit code {result.returncode}, see {log}")
    print(f"logic_flow: flow took {minutes:.1f} min", file=sys.stderr)

    results = work / "results" / DESIGN
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {name}")

    # ---- figures ------------------------------------------------------
    logs = work / "logs" / DESIGN
    counts = metrics(logs / "5_2_route.json", ROUTE_COUNTS)
    counts.update(metrics(logs / "6_report.json", FINISH_COUNTS))
    for name, value in counts.items():
        if not isinstance(value, int) or value < 0:
            fail(f"{name} is {value!r}, not a count")
        print(f"{name} {value}", file=sys.stderr)

    slack = corner_slack(work / "reports" / DESIGN / "6_corner_slack.rpt")
    for (corner, check), value in sorted(slack.items()):
        print(f"{corner} {check} slack {value:.4f} ns", file=sys.stderr)

    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {min(slack[corner, 'setup'] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slack[corner, 'hold'] for corner in CORNERS):.3f}")


if __name__ == "__main__":
    main()
