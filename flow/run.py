#!/usr/bin/env python3
"""Controller through the stock OpenROAD flow on sky130hd, with its routing and timing figures."""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "controller"
CORNERS = ("slow", "fast")
CORNER_REPORT = "6_corner_slack.rpt"

# The flow's own metrics hold only the worst slack over all corners, so the
# final report's session also writes the worst slack of each corner.
CORNER_HOOK = """\
set report [open $::env(REPORTS_DIR)/%s w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [format %%.4f [sta::worst_slack -corner $corner -max]]"
  puts $report "$corner hold [format %%.4f [sta::worst_slack -corner $corner -min]]"
}
close $report
""" % CORNER_REPORT

SLACK_LINE = re.compile(r"^(\S+)\s+(setup|hold)\s+([-+]?\d+(?:\.\d+)?)$")

# OpenSTA gives 1e30 where no path is constrained.
UNCONSTRAINED_NS = 1e6

# Rounding of the corner report against the flow's metric
AGREEMENT_NS = 5e-4


def read_route_violations(text):
    metrics = json.loads(text)
    value = metrics.get("detailedroute__route__drc_errors")
    if value is None:
        raise ValueError("no detailedroute__route__drc_errors in the route metrics")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"route violations read as {value!r}, not a count")
    return value


def read_corner_slacks(text):
    """Worst setup and hold slack in ns over the corners of a corner report."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ValueError(f"unread line in the corner report: {line.strip()!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in slacks:
            raise ValueError(f"{corner} {check} slack given twice")
        if abs(value) >= UNCONSTRAINED_NS:
            raise ValueError(f"no constrained {check} path at the {corner} corner")
        slacks[corner, check] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise ValueError("corner report lacks " + ", ".join(missing))
    setup = min(slacks[corner, "setup"] for corner in CORNERS)
    hold = min(slacks[corner, "hold"] for corner in CORNERS)
    return setup, hold


def check_final_metrics(text, setup, hold):
    """The flow's own worst slack must be the worst of the corners."""
    metrics = json.loads(text)
    for key, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        flow_value = metrics.get(key)
        if isinstance(flow_value, bool) or not isinstance(flow_value, (int, float)) or not math.isfinite(flow_value):
            raise ValueError(f"{key} missing or unreadable in the final metrics")
        if abs(flow_value - value) > AGREEMENT_NS:
            raise ValueError(f"{key} is {flow_value}, the corner report's worst {value}")


def read_figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    route_violations = read_route_violations((logs / "5_2_route.json").read_text())
    setup, hold = read_corner_slacks((reports / CORNER_REPORT).read_text())
    check_final_metrics((logs / "6_report.json").read_text(), setup, hold)
    return route_violations, setup, hold


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not hold the flow's Makefile")
    pdk_root = os.environ.get("PDK_ROOT", "")
    lib_dir = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for name in ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib"):
        if not pdk_root or not (lib_dir / name).is_file():
            raise RuntimeError(f"{name} not found under $PDK_ROOT")

    # Every run starts empty, so that a report is never left from an earlier one.
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    hook = work / "corner_slack.tcl"
    hook.write_text(CORNER_HOOK)

    # Yosys's abc can hang with a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"POST_FINAL_REPORT_TCL={hook}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise RuntimeError(f"the flow exited with {result.returncode}, see {work / 'flow.log'}:\n" + "\n".join(tail))


def main():
    work = work_folder()
    run_flow(work)
    route_violations, setup, hold = read_figures(work)
    print(f"route_violations = {route_violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
