#!/usr/bin/env python3
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from nqc import flow_reports  # noqa: E402

STEP = os.path.join("sky130hd", "nqc_control", "base")


def read(path):
    if not os.path.isfile(path):
        raise flow_reports.ReportError(f"the flow wrote no {path}")
    with open(path) as handle:
        return handle.read()


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow_bench")
    work = os.path.join(folder, "orfs")
    os.makedirs(folder, exist_ok=True)

    log_path = os.path.join(folder, "flow.log")
    with open(log_path, "w") as log:
        completed = subprocess.run([os.path.join(ROOT, "flow", "run.sh"), work], cwd=ROOT,
                                   stdout=log, stderr=subprocess.STDOUT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    if completed.returncode != 0:
        print(f"flow bench error: flow/run.sh exited with {completed.returncode}, see {log_path}")
        sys.exit(1)

    reports = os.path.join(work, "reports", STEP)
    logs = os.path.join(work, "logs", STEP)
    try:
        found = flow_reports.figures(read(os.path.join(reports, "6_nqc_timing.rpt")),
                                     read(os.path.join(logs, "5_2_route.json")),
                                     read(os.path.join(reports, "6_drc.lyrdb")))
    except flow_reports.ReportError as error:
        print(f"flow bench error: {error}")
        sys.exit(1)

    print(f"detailed route: {found['route_drc_errors']} DRC errors, {found['antenna_nets']} antenna nets; "
          f"KLayout DRC: {found['klayout_drc_items']} markers")
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"derate_pct = {found['derate_pct']:.2f}")
    print(f"release_slack_ns = {found['release_slack_ns']:.4f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")


if __name__ == "__main__":
    main()
