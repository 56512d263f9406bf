"""Sequencer through the stock OpenROAD flow on ihp-sg13g2."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
CORNERS = ("slow", "fast")
# at least 5 % each way
DERATES = {"early": 0.95, "late": 1.05}
# OpenSTA gives 1e30 ns for a check with no constrained path
UNCONSTRAINED_NS = 1e6
TIMEOUT = 900


def corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack in ns over the corners of corner_slack.rpt."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) (setup|hold) (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*", line)
        if not match:
            raise ValueError(f"unreadable slack line {line!r}")
        key = (match.group(1), match.group(2))
        if key in slack:
            raise ValueError(f"{key[1]} slack of corner {key[0]} given twice")
        slack[key] = float(match.group(3))
        if not abs(slack[key]) < UNCONSTRAINED_NS:
            raise ValueError(f"{key[1]} slack of corner {key[0]} is {match.group(3)}: no constrained path")
    missing = [f"{check} at {corner}" for corner in corners for check in ("setup", "hold") if (corner, check) not in slack]
    if missing:
        raise ValueError("no slack for " + ", ".join(missing))
    return (min(slack[corner, "setup"] for corner in corners),
            min(slack[corner, "hold"] for corner in corners))


def route_violations(drc_report, route_log):
    """Violations left by the detailed router, from its DRC report, checked against its log."""
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ValueError("the route log gives no violation count")
    if int(counts[-1]) != listed:
        raise ValueError(f"the route log ends with {counts[-1]} violations and the DRC report lists {listed}")
    return listed


def antenna_violations(route_log):
    """Nets that break the antenna rule in the last check of the route log."""
    counts = re.findall(r"Found (\d+) net violations\.", route_log)
    if not counts:
        raise ValueError("the route log has no antenna check")
    return int(counts[-1])


def corner_power_uw(report, corners=CORNERS):
    """Total power at each corner in uW, from the last report_power section of the final report."""
    start = report.rfind("report_power")
    if start < 0:
        raise ValueError("the report has no report_power section")
    section = report[start:]
    power = {}
    for corner in corners:
        # timing paths in the same report also carry corner lines, so only this section counts
        match = re.search(rf"(?m)^Corner: {corner}\s*$(.*?)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", section, re.S)
        if not match or "Corner:" in match.group(1):
            raise ValueError(f"no power table for corner {corner}")
        try:
            power[corner] = float(match.group(5)) * 1e6
        except ValueError:
            raise ValueError(f"unreadable total power {match.group(5)!r} at {corner}") from None
    return power


def check_derates(sdc):
    """The final SDC derates early paths by DERATES['early'] or less and late ones by 'late' or more."""
    found = {}
    for kind, value in re.findall(r"(?m)^\s*set_timing_derate\s+-(early|late)\s+(\S+)", sdc):
        try:
            found[kind] = float(value)
        except ValueError:
            raise ValueError(f"unreadable {kind} derate {value!r}") from None
    missing = [kind for kind in DERATES if kind not in found]
    if missing:
        raise ValueError("the final SDC lacks the " + " and ".join(missing) + " derate")
    if found["early"] > DERATES["early"] or found["late"] < DERATES["late"]:
        raise ValueError(f"derates early {found['early']} and late {found['late']} are under 5 %")


def tool(name):
    path = shutil.which(name)
    if not path:
        raise SystemExit(f"{name} is not on the path")
    return path


def make(targets, log, *settings):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise SystemExit("FLOW_HOME does not hold the flow's Makefile")
    # make runs in the run folder, so the flow's stray files land there and not in FLOW_HOME
    command = ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={RUN}", "NUM_CORES=1", f"OPENROAD_EXE={tool('openroad')}",
               f"YOSYS_EXE={tool('yosys')}", f"OPENSTA_EXE={tool('sta')}", *settings, *targets]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=RUN, stdout=output, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-30:])
        raise SystemExit(f"make {' '.join(targets)} failed with exit status {result.returncode}, see {log}\n{tail}")


def read(path):
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    return path.read_text()


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(RUN / folder, ignore_errors=True)

    make(["finish"], RUN / "flow.log")
    # the flow's run target pipes through tee, so the report file is the proof that the script ran
    make(["run"], RUN / "corner_slack.log", f"RUN_SCRIPT={ROOT / 'flow/corner_slack.tcl'}",
         "RUN_LOG_NAME_STEM=7_corner_slack")

    design = Path("ihp-sg13g2/sequencer/base")
    reports, results, logs = RUN / "reports" / design, RUN / "results" / design, RUN / "logs" / design
    route_log = read(logs / "5_2_route.log")
    try:
        check_derates(read(results / "6_final.sdc"))
        routing = route_violations(read(reports / "5_route_drc.rpt"), route_log)
        antennas = antenna_violations(route_log)
        setup, hold = corner_slack(read(reports / "corner_slack.rpt"))
        power = corner_power_uw(read(reports / "6_finish.rpt"))
    except ValueError as error:
        raise SystemExit(f"flow reports: {error}")

    print(f"routing violations {routing}, antenna violations {antennas}")
    print(read(reports / "corner_slack.rpt").strip())
    for corner, value in power.items():
        print(f"power_{corner}_uw = {value:.2f}")
    print(f"violations = {routing + antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_uw = {max(power.values()):.2f}")


if __name__ == "__main__":
    sys.exit(main())
