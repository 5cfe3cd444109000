"""Stock OpenROAD flow for qdsm_cfg, with the routed design timed at the slow and fast corners."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
CORNERS = ("slow", "fast")
THREADS = 2

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
WARNING = re.compile(r"^(\[WARNING|Warning:)", re.MULTILINE)
DRC_KEYS = ("violation type:", "srcs:", "bbox", "comment:")


class FlowError(RuntimeError):
    pass


def read_slacks(text):
    """Worst setup and hold slack (ns) from report_worst_slack -max and -min."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"worst {kind} slack reported twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack is not a number: {value}") from None
        # OpenSTA reports INF where nothing is constrained
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"worst {kind} slack is {value}, so nothing was timed")
        found[kind] = slack
    missing = {"max", "min"} - set(found)
    if missing:
        raise FlowError(f"no worst {' or '.join(sorted(missing))} slack in the timing report")
    return found["max"], found["min"]


def worst_slacks(per_corner):
    """Least setup and least hold slack over {corner: (setup, hold)}."""
    if not per_corner:
        raise FlowError("no corner was timed")
    setup = min(slacks[0] for slacks in per_corner.values())
    hold = min(slacks[1] for slacks in per_corner.values())
    return setup, hold


def count_violations(text):
    """Violations in detailed routing's DRC report; an empty report is a clean route."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        entry = line.strip()
        if not entry:
            continue
        if not entry.startswith(DRC_KEYS):
            raise FlowError(f"DRC report line {number} is not a violation: {line!r}")
        if entry.startswith("violation type:"):
            count += 1
        elif count == 0:
            raise FlowError(f"DRC report line {number} comes before any violation: {line!r}")
    return count


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def check_log(text, strict=False):
    """Fails on an error in a tool's log and, with STRICT, on a warning too."""
    for line in text.splitlines():
        if line.startswith("[ERROR") or (strict and WARNING.match(line)):
            raise FlowError(line)


def run(command, log, env=None, strict=False):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    text = log.read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}\n{tail}")
    check_log(text, strict)
    return text


def flow_variable(name, flow_home):
    text = run(["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
                f"print-{name}"], WORK / f"print_{name}.log")
    match = re.search(rf"^{name}: (.+)$", text, re.MULTILINE)
    if not match or not match.group(1).split():
        raise FlowError(f"the flow gives no {name}")
    return match.group(1).split()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # FLOW
    # Every run starts from RTL, so the figures never come from an older netlist.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    start = time.monotonic()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         f"NUM_CORES={THREADS}"], WORK / "make.log")
    results = WORK / "results" / "ihp-sg13g2" / "qdsm_cfg" / "base"
    reports = WORK / "reports" / "ihp-sg13g2" / "qdsm_cfg" / "base"

    # TIMING
    # One corner a session, as sign-off times them. A warning there fails the run, such as an SDC
    # name that matches nothing or an endpoint that check_setup finds unconstrained.
    per_corner = {}
    for corner in CORNERS:
        liberty = flow_variable(f"{corner.upper()}_LIB_FILES", flow_home)
        env = dict(os.environ, RESULTS_DIR=str(results), LIBERTY=" ".join(liberty), SDC=str(SDC))
        log = WORK / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(TIMING)],
            log, env, strict=True)
        per_corner[corner] = read_slacks(log.read_text())
    setup, hold = worst_slacks(per_corner)

    violations = count_violations(read_file(reports / "5_route_drc.rpt"))

    print(f"flow and timing took {time.monotonic() - start:.0f} s", file=sys.stderr)
    for corner, (corner_setup, corner_hold) in per_corner.items():
        print(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns",
              file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
