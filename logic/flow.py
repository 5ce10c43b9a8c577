#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

LOGIC = Path(__file__).resolve().parent
ROOT = LOGIC.parent


def fail(message):
    print(f"seq_flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


# worst slack of every path group in one section of the final report; with two corners loaded,
# report_checks gives each group's worst path over slow and fast
def worst_slack(report, title):
    match = re.search(rf"^finish {re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", report, re.M | re.S)
    if not match:
        fail(f"no section '{title}' in 6_finish.rpt")
    slacks = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", match.group(1), re.M)
    if not slacks:
        fail(f"no slack in section '{title}' of 6_finish.rpt")
    return min(float(slack) for slack in slacks)


def last_count(log, pattern, what):
    counts = re.findall(pattern, log, re.M)
    if not counts:
        fail(f"no {what} count in 5_2_route.log")
    return int(counts[-1])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_flow").resolve()

    # a stale run would let make skip every step
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={LOGIC}/config.mk",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    # Yosys's abc can hang under a long TMPDIR when TERM is unset, as it is in CI
    env = dict(os.environ, TMPDIR="/tmp")
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        fail(f"the flow stopped with status {status} (log in {work / 'flow.log'})")

    reports = work / "reports" / "ihp-sg13g2" / "seq" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "seq" / "base"

    finish = read(reports / "6_finish.rpt")
    setup = worst_slack(finish, "report_checks -path_delay max")
    hold = worst_slack(finish, "report_checks -path_delay min")

    # the detailed router leaves its DRC report empty when it ends clean, so its log must agree
    drc = read(reports / "5_route_drc.rpt").count("violation type:")
    route_log = read(logs / "5_2_route.log")
    drc_logged = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "routing DRC")
    if drc != drc_logged:
        fail(f"5_route_drc.rpt lists {drc} violations, 5_2_route.log {drc_logged}")

    # check_antennas leaves its report empty when no net violates
    antenna_report = read(reports / "drt_antennas.log")
    antenna = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna")
    if (antenna == 0) != (antenna_report.strip() == ""):
        fail(f"5_2_route.log counts {antenna} antenna violations, drt_antennas.log disagrees")

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    main()
