#!/usr/bin/env python3
"""Stock OpenROAD flow of the sequencer on sky130hd, timed at its slow and fast corners."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW = LIBRARY / "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST = LIBRARY / "sky130_fd_sc_hd__ff_n40C_1v95.lib"


class FlowError(Exception):
    pass


def slacks(text):
    """Worst setup and hold slack over every corner and path group of the sta.tcl report."""
    worst = {"max": None, "min": None}
    corner = None
    tables = 0
    kind = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "corner":
            corner, tables = words[1], 0
        elif words == ["Group", "Slack"]:
            if corner is None:
                raise FlowError("slack table before any corner")
            kind = "max" if tables == 0 else "min"
            tables += 1
        elif kind and len(words) == 2 and re.fullmatch(r"-?\d+(\.\d+)?", words[1]):
            value = float(words[1])
            if worst[kind] is None or value < worst[kind]:
                worst[kind] = value
        elif kind and words and not set(line.strip()) <= {"-"}:
            kind = None
    if worst["max"] is None or worst["min"] is None:
        raise FlowError("no setup or hold slack in the timing report")
    return worst["max"], worst["min"]


def antenna_violations(text):
    found = re.findall(r"^antenna (\d+)$", text, re.M)
    if len(found) != 1:
        raise FlowError("no antenna count in the timing report")
    return int(found[0])


def route_violations(metrics):
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{key} missing from the route metrics")
    return int(metrics[key])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    for library in (SLOW, FAST):
        if not library.is_file():
            raise FlowError(f"{library}: missing")

    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"MAJLO_RTL={ROOT / 'rtl' / 'majlo_sequencer.sv'}", f"MAJLO_FLOW={ROOT / 'flow'}",
            f"WORK_HOME={work / 'orfs'}", "NUM_CORES=2", "finish"]
    with open(work / "flow.log", "w") as log:
        if subprocess.run(make, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise FlowError(f"the flow failed, see {work / 'flow.log'}")

    results = work / "orfs" / "results" / "sky130hd" / "majlo_sequencer" / "base"
    metrics = work / "orfs" / "logs" / "sky130hd" / "majlo_sequencer" / "base" / "5_2_route.json"
    environment = dict(os.environ, SLOW_LIB=str(SLOW), FAST_LIB=str(FAST), RESULTS=str(results),
                       SDC=str(ROOT / "flow" / "majlo_sequencer.sdc"))
    timing = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")],
                            env=environment, capture_output=True, text=True)
    (work / "sta.log").write_text(timing.stdout + timing.stderr)
    if timing.returncode:
        raise FlowError(f"the timing run failed, see {work / 'sta.log'}")

    setup, hold = slacks(timing.stdout)
    violations = route_violations(json.loads(metrics.read_text())) + antenna_violations(timing.stdout)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        sys.exit(f"flow: {error}")
